# Write column: diffusion steps too close to a gate

The first drawing of `jervale_wcol` had the driver's 1.0 um fingers and the 0.42 um XMIN in one diffusion, and the latch PMOS stepping from 0.42 um (keeper) to 0.84 um (output inverter) between two gates 0.28 um apart. Magic's full rules flagged poly.7: where a diffusion changes width beside a gate, the wide part must still run 0.25 um beyond that gate, and here it ran 0.205 um. KLayout's deck does not check this.

A longer region was not possible, since both rows already span the tile from 0.12 um to 3.42 um. XMIN was widened to 1.0 um, the height of the fingers beside it, and the keeper's XMDFP1 to 0.84 um, the width of XMDOP beside it, so neither diffusion steps next to those gates. XMIN only drives the gate of XMAN1, and XMDFP1 sits in series with the 0.42 um XMDFP2, so neither change moves the write or the latch noticeably (wcol_write passes at every corner). Each reason is written beside the device in its schematic.
