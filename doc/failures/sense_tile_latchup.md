# Substrate strip without a tap in a row of sense tiles

| Symptom | Cause | Fix |
|---|---|---|
| The redrawn sense tile passed DRC alone, in the column, beside one copy of itself and stacked on one, but a row of three abutted tiles gave Magic 11 errors of LU.2 (n-diffusion further than 15 um from a substrate tap), all in the output NMOS row of the middle tile | That row sits between two n-well bands, the hold PMOS row at the bottom and the band of the other PMOS rows, and both run edge to edge so that neighbouring tiles share them. Magic grows the reach of a substrate tap in steps that never cross n-well, so in a tile with neighbours on both sides the strip between the bands had no tap in reach. Alone, the reach went round the ends of the wells | The output NMOS row gets a substrate tap of its own, between the Q gate's stack and the output latch's, joined to VSS on the row's VSS level. The scratch assembly of three tiles a row, under the precharge tiles of both columns and over a second row straight below or one pitch aside, then gave zero errors in KLayout and Magic |

A seam check on a pair of tiles is not enough for this rule: it needs a tile with neighbours on both sides.
