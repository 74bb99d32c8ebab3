# Row tile: diffusion step beside a gate

| Symptom | Cause | Fix |
|---|---|---|
| Magic reported poly.7 (diffusion beyond a gate under 0.25 um) in both wordline NAND gates | The 0.7 um enable NMOS and the 0.75 um SEL finger share a diffusion, and the step between the two widths was drawn at the shared contact, 0.14 um from the wider gate. A step nearer the narrow gate would have broken poly.4 (0.075 um from poly to diffusion) instead | The contact region between the two gates was widened from 0.28 to 0.325 um, and the step now stands 0.25 um from the wider gate and 0.075 um from the narrower one. The tile grew from 12.4 to 12.5 um |
