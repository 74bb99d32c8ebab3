# Row tile: implants of neighbouring stages too close

| Symptom | Cause | Fix |
|---|---|---|
| The first drawing of the row tile failed KLayout's nsdm.1 and psdm.1 (0.38 um) in nine places, at every gap between two stages | Each diffusion strip got its own implant box, 0.125 um around it, and stages stand 0.27 um apart, so neighbouring boxes of one type were 0.02 um apart | The implants are collected and merged by a closing of 0.19 um (half the spacing), and any box within 0.19 um of the top or bottom edge is carried to the edge, where it meets the mirrored neighbour's |
