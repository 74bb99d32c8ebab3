# Write column: PMOS and n-tap too close to the side edges

The first drawing ran both PMOS rows from 0.30 um to 3.45 um and had a butted n-tap at the left end of the latch PMOS row, 0.16 um from the edge. In the array the n-wells of neighbouring tiles join, but Magic checks the tile alone, where the well ends at the tile edge, and flagged diff/tap.8 and diff/tap.10 (n-well overlap of p diffusion and of n-tap under 0.18 um).

Every PMOS diffusion now lies between 0.18 um and 3.42 um of the tile's width. The latch rows moved 0.045 um left, and XMIP's gate, shared with XMIN below, moved 0.03 um left with the whole driver NMOS row. The n-tap left the row end for the pocket above the hold pair, between the two PMOS rows, on the VDD rail's li. The substrate tap stays butted at the left end of the latch NMOS row, where there is no well rule, but its contact had to sit 0.17 um from the end contact of the row (licon.2), which set the first gate at 0.72 um, and the tap is only as tall as the row, since a tap reaching above it broke psd.5a at the butted corner.
