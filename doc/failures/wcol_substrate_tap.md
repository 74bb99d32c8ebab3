# Write column: no substrate tap between the two n-wells

| Symptom | Cause | Fix |
|---|---|---|
| Magic's LU.2 (n diffusion more than 15 um from a p-tap) along the write row's driver NMOS in an assembled core, 73 times in a scratch assembly of 16 columns and the replica; the tile alone and a three-column assembly were clean | The driver NMOS stands in a band of substrate between the top cell row's n-well, which reaches the stack's top edge, and the tile's own n-well. Both run unbroken across the row, and the tile's only substrate tap was above its n-well, at the latch NMOS row, which a short assembly reaches round the well's ends | A p-tap strip (x 0.995 to 2.865 um, y 0.125 to 0.415 um) under the lower VSS rail, on one li strip with both VSS ends of the driver diffusion. The driver rows moved up by 0.235 um, paid for by a tighter latch (the PREDB pads 0.45 um above the PRED jog instead of 0.54 um, and the upper VSS rail over the latch NMOS row), and the tile went from 8.00 um to 7.88 um |

The tap's p implant has to meet the top cell's p implant at the seam, since the two may only abut or stand 0.38 um apart. Started at x 0.61 um, where the cell's own begins, Magic reported one n-well sliver 0.005 um tall at the seam ending at x 0.84 um, and started at x 0.84 um one sliver of 0.005 um square. From x 0.87 um on there is none, and KLayout finds nothing at any of the three.
