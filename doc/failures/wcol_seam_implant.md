# Write column: implant gap at the seam with the cell stack

The tile alone was clean in both decks, but the first scratch assembly of columns and the replica showed nsdm.1 in KLayout along the bottom edge. The top cell of the stack carries n implant up to its top edge at its right side (x 3.01 um to 3.60 um), while the tile's n implant began 0.325 um above its bottom edge, around the driver NMOS, which left a 0.325 um gap between two nsdm shapes (0.38 um).

The driver's n implant was first taken down to the bottom edge. Since the substrate tap strip went under the lower VSS rail (failure note "Write column: no substrate tap between the two n-wells"), the driver NMOS starts 0.685 um up and its n implant 0.56 um up, clear of the cell's, and the tap's p implant meets the cell's own p implant at the seam instead.
