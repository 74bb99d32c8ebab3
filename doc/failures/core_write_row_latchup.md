# Core: the write drivers' NMOS out of reach of a substrate tap

| Symptom | Cause | Fix |
|---|---|---|
| Magic's full rules found LU.2 (N-diffusion within 15 um of a P-tap) 71 times along the write row's bottom, from about column 3 to column 12 (x 25.7 to 56.7 um, y 98.6 to 99.6 um in the core). KLayout's deck has no such rule, and the write column alone passed | The driver NMOS of each write column stood in a band of substrate between the top cell row's n-well, which runs to the stack's top edge, and the write column's own n-well. Both wells run unbroken across the row, and the tile's only substrate tap was above its n-well. Alone, that tap reached round the ends of the well | The write column now has a substrate tap strip under its bottom VSS rail. The assembly is clean in both tools |
