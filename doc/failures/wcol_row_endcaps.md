# Write column: poly endcaps of two PMOS rows meeting

In the first drawing the driver PMOS row ended at y 4.09 um and the latch PMOS row began at 4.36 um, 0.27 um apart, which is the diffusion spacing. XMIP's gate and XMDOP's gate stand at nearly the same x, and their endcaps (0.13 um each) came within 0.01 um of each other (poly.2, 0.21 um).

The latch was moved up by 0.20 um, so that the endcaps stand 0.21 um apart, and the tile grew from 7.80 um to 8.00 um, the budget of the write row. The VDD rail stays between the two rows. The tile is 7.88 um tall now, after the substrate tap strip went in and the latch was tightened.
