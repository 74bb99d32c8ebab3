# Row tile: SEL and contact spacing in the first drawing

| Symptom | Cause | Fix |
|---|---|---|
| The first drawing failed li.3 (0.17 um) beside the select inverter's output and npc.2 (0.27 um) between the write driver and the read gate | SEL left the inverter along the poly contact row and turned down 0.26 um from the inverter's own output strap. The write driver's input contact and the read gate's enable contact are 0.56 um apart, and their npc squares 0.19 um | SEL leaves the inverter on li at its own line's height, so no strap runs beside the output. The two contacts share one npc box |
