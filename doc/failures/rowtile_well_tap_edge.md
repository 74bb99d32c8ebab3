# Row tile: well tap at the shared edge

| Symptom | Cause | Fix |
|---|---|---|
| Magic reported diff/tap.10 (n-well overlap of an n-tap under 0.18 um) on the tile alone | The n-well tap was drawn against the top edge, so that it would merge with the mirrored neighbour's, and the tile's own well ended at the same edge | The tap stands 0.18 um inside the top edge, above the write gate's 0.42 um PMOS and 0.27 um from its diffusion |
