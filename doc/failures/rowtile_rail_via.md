# Row tile: supply vias at the rails

| Symptom | Cause | Fix |
|---|---|---|
| The tile's outline grew past its boundary (area figure 36.9 um2 for a 36.1 um2 tile), and once the via pads were cut at the edge, KLayout reported m2.5 (0.085 um enclosure of via1 on two opposite sides) | The VDD and VSS via1 sat on the rail centre lines, 0.13 um from the edge, so their 0.32 um pads reached 0.03 um past it | Each via sits 0.16 um from the edge, with met1 and met2 pads of 0.32 um that run to the edge and merge with the mirrored neighbour's |
