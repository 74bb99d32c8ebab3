# Bit cell: first layout over the area goal

The first drawn bit cell was 3.6 um by 3.075 um, 11.07 um2 against the goal of 10 um2, although it was clean in both DRC decks and matched in LVS. The gap between the read row and the NMOS row was 0.75 um. RWL had its poly contact in that gap, and the contact's pad had to stay 0.21 um from the endcaps of MAL and MNL above it and 0.19 um from the read row below.

RWL now leaves MRA upwards and runs left as a 0.15 um poly wire, 0.21 um under the NMOS row's endcaps, to a contact beside the RBL end of the read row. The gap shrinks to 0.565 um and the cell to 3.6 um by 2.89 um, 10.40 um2. The read row is drawn 0.07 um further right than MNL's gate, so that the low-threshold boxes of MRA and MNL join with a 0.42 um wide neck (lvtn width and spacing are both 0.38 um), and a poly filler joins MRD's gate to MNL's.

The cell is still 4 % over the goal. Its width is set by the NMOS row of five contacts and four gates, where neighbouring gates alternate in threshold and so stand 0.415 um apart, and its height by the poly contact spacings (0.19 um to n diffusion, 0.235 um to p diffusion) and by the poly endcaps at the shared row edges.
