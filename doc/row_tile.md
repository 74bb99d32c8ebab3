# Row tile

The row tile holds everything one word line pair needs: the row-select NAND2 of one A1:A0 predecode line (PL) and one A3:A2 line (PH) with its inverter, and the write and read wordline drivers of `jervale_wldrv`. Sixteen tiles stand in a column left of column 0, one beside each word's cell row, and each drives its row's WWL and RWL straight into the cells by abutment. The select gate moved here from the decoder, so the control corner keeps only the two 2-to-4 predecoders, whose eight lines run up the tiles.

The tile is 12.50 x 2.89 um (36.1 um2), the cell row's pitch in height and 1.0 um under the 13.5 um budget in width. `layout/rowtile.py` draws it into `build/gds/jervale_rowtile.gds` (`make layout`), and `doc/layout_rowtile.png` is a picture of it.

## Ports

The schematic is `cells/jervale_rowtile.spice`, with the ports `jervale_rowtile PL PH WWLEN RWLEN WWL RWL VDD VSS`. Coordinates are in the tile's own frame, x from the left edge and y from the bottom edge.

| Port | Layer | Where | Function |
|---|---|---|---|
| PL | met1, 0.26 wide | y = 1.325, x from 0 to 2.75 | A1:A0 predecode line of this row |
| PH | met1, 0.26 wide | y = 0.600, x from 0 to 2.75 | A3:A2 predecode line of this row |
| WWLEN | met2, 0.14 wide | x = 3.350, bottom to top edge | write wordline enable, shared by all rows |
| RWLEN | met2, 0.14 wide | x = 7.395, bottom to top edge | read wordline enable, shared by all rows |
| VSS | met2, 0.14 wide | x = 5.775, bottom to top edge | ground |
| VDD | met2, 0.14 wide | x = 6.835, bottom to top edge | periphery supply, never the stack's |
| WWL | met1, 0.23 wide | y = 1.915 at the right edge | write wordline, joins the cell's WWL |
| RWL | met1, 0.23 wide | y = 0.915 at the right edge | read wordline, joins the cell's RWL |

A row is selected while PL and PH are both high. SEL then settles during precharge, while both enables are low, and WWL or RWL follows its enable through one NAND2 and one inverter.

## Circuit

The drivers are `jervale_wldrv` unchanged, so the dummy wordline still uses the same subcircuit and the rows keep the strength the control block was timed with. Three select devices were resized to fit the tile's rows, since SEL is static through a cycle and sets no edge.

| Device | Schematic before | Drawn | Why |
|---|---|---|---|
| XMSN1, XMSN2 (NAND2 NMOS, series) | 0.84/0.15 | 0.75/0.15 | one finger in the 0.75 um NMOS row |
| XMSIP (select inverter PMOS) | 1.2/0.15 | 1.0/0.15 | one finger in the 1.0 um PMOS row |

Wide driver devices are folded. MWDP (3.0/0.25) is three fingers of 1.0 um and MRDP (2.5/0.25) three of 0.835 um (2.505 um, within LVS's 1 %). MWDN, MWN1 and MRN1 (1.5 um) are two fingers of 0.75 um, MRDN (1.2 um) two of 0.6 um, and MWP1 and MRP1 (0.84 um) two of 0.42 um.

## Floorplan

The tile is drawn like a standard-cell row. NMOS sits in a row from y = 0.30 to 1.05, PMOS from y = 1.645 up, and every gate input is contacted on one poly contact row at y = 1.325 between them. VSS is a met1 half rail along the bottom edge and VDD one along the top edge, each 0.295 um wide, so two mirrored tiles share a 0.59 um rail. Left to right the stages are:

| Stage | x (um) | Contents |
|---|---|---|
| select | 0.45 to 2.90 | NAND2 of PL and PH, inverter to SEL, wired on li alone under the predecode strip |
| write gate | 3.21 to 4.83 | NAND2 of SEL and WWLEN (WWLB) |
| write driver | 5.10 to 6.98 | inverter, WWLB to WWL |
| read gate | 7.25 to 8.88 | NAND2 of SEL and RWLEN (RWLB) |
| read driver | 9.15 to 11.03 | inverter, RWLB to RWL |
| seam | 11.03 to 12.50 | substrate tap, WWL and RWL only |

SEL runs on met1 at y = 0.575 under both gates. WWLB and RWLB run at y = 1.93 to the input of their driver, which is taken at the driver's right end. WWL leaves the write driver at y = 2.30, passes over the read half of the tile and steps down to y = 1.915 before the seam. The n-well is one band over the PMOS row, tied by a tap above the write gate. The substrate tap sits in the well-free corner at the right.

## Predecode strip

The left 2.75 um of the tile is the predecode strip. The assembly draws eight met2 lines over it, the full height of the core, at the x positions that `layout/rowtile.py` exports as `PREDECODE_X`:

| Line | PL0 | PL1 | PL2 | PL3 | PH0 | PH1 | PH2 | PH3 |
|---|---|---|---|---|---|---|---|---|
| x (um) | 0.20 | 0.54 | 0.88 | 1.22 | 1.56 | 1.90 | 2.24 | 2.58 |

In the strip the tile has no met2, and its only met1 is the two input lines PL and PH. They cross all eight x positions with room for a via1 (0.15 um cut, met2 pad 0.26 x 0.32 um) anywhere along them. The pitch of 0.34 um is the least that leaves 0.14 um of met2 between a via pad and the next line. The select gate and its wiring on poly and li sit under the strip.

Word r (in stack row r + 1) takes PL(r mod 4) and PH(r div 4), because PL decodes A1:A0 and PH decodes A3:A2. The assembly drops a via1 at (PREDECODE_X[PLi], 1.325) and at (PREDECODE_X[PHj], 0.600), in the tile's frame, which odd stack rows mirror about x. Word 6, for example, is in stack row 7, which is mirrored, and gets its vias on PL2 at x = 0.88 and on PH1 at x = 1.90.

## Seams

A tile is placed with the orientation of its cell row, so word r has the orientation of stack row r + 1 (odd rows mirrored about x). Two neighbouring tiles share the bottom edge, with its VSS rail, or the top edge, with its VDD rail and its n-well. Every shape that comes within half its spacing of the top or bottom edge runs to the edge, where it meets the same shape of the mirrored neighbour. The rail mcons stand 0.095 um in from the edge, half the mcon spacing.

The right edge meets column 0 of the cell stack. Only WWL and RWL come within 0.4 um of it, on met1 at the cell's y and width, so they join the cell's wordlines and nothing else does. The tile's VDD cannot reach the cells' supply, which becomes VDDA. The cell's VDD rail at y = 2.445 ends 0.4 um from every met1 of the tile but WWL and RWL, no met2 of the tile is within 4.9 um of the stack, and the tile's n-well stops 1.295 um short of the edge, more than the 1.27 um well spacing, so it never meets the cell's well band.

The seams were checked on a scratch assembly of 16 tiles beside two cell stacks, with the eight predecode lines and every row's two vias drawn as the assembly will draw them. It has both tile orientations, both shared edges and the seam to column 0. KLayout's deck on one thread and Magic's full rules found no error in it. The first version of the tile failed there, and only there, on the rail mcons (see the failure notes). A connectivity pass of KLayout over the same GDS, through diffusion, taps, well, poly, li, met1 and met2, found the tiles' VDD to be one net through all 16 tiles and apart from the stack's VDD, and each tile's WWL and RWL on the same net as its row's.

The edges left open are the top edge of word 0, which faces stack row 0 (the dummy row), and the top edge of word 15, which faces the write row. Whatever is placed there must keep to the same rules as a mirrored tile, with VDD and n-well at the shared edge.

## Verification

`signoff run signoff/jervale_rowtile.toml` checks the tile alone: zero DRC errors in KLayout and Magic, an LVS match, extraction, and the row `rowtile_drives` at the five corners of the specification. The planted fault `tests/faults/rowtile_rwl_open.patch` leaves the read driver's drains off the RWL strap, and LVS catches it. `tests/test_rowtile_layout.py` checks the outline, the seam to the cells, the well gap, the met2 lines and the strip.

`benches/rowtile_drive.sp` drives the extracted tile with PL, PH, WWLEN and RWLEN from sources through 1 kOhm with 100 ps edges. WWL goes into the gates of 16 cells and RWL into 17, the last being the replica column's cell. Each line carries the row's wire as a ladder of 17 segments of 3.6 um (61 um of met1). The wire is an estimate of 0.2 fF/um and 0.125 Ohm/sq at 0.23 um, so 12.2 fF and 33 Ohm a line. Four cases are run: a WWLEN pulse on the selected row (WWL above 90 % of VDD and RWL below 10 % at the row's far end), an RWLEN pulse (the reverse), and both enables pulsing with PL low and then with PH low (both lines below 10 %). `rows_ok` counts the cases that hold, and `t_rwlen_rwl_ps` is RWLEN at half swing to the far end of RWL at half swing.

Results on the extracted tile, from `signoff run signoff/jervale_rowtile.toml` (SIGNOFF PASS, fault caught):

| Corner | rows_ok | WWL, write case (V) | RWL, read case (V) | Highest idle line (mV) | t_rwlen_rwl_ps |
|---|---|---|---|---|---|
| tt | 4 | 1.800 | 1.800 | 1.25 | 219.6 |
| ss, -40 C | 4 | 1.619 | 1.620 | 0.98 | 364.5 |
| ff, 105 C | 4 | 1.980 | 1.980 | 1.92 | 162.6 |
| fast NMOS, slow PMOS (sf), 105 C | 4 | 1.620 | 1.620 | 1.17 | 281.7 |
| slow NMOS, fast PMOS (fs), -40 C | 4 | 1.620 | 1.620 | 1.34 | 259.6 |

The schematic gives 201.7 ps at tt (`signoff sim signoff/jervale_rowtile.toml rowtile_drive --corner tt --schematic`), so the drawn tile adds 18 ps to RWLEN to RWL. Magic extracts 13.7 fF of wiring in the tile (`jervale_rowtile.wiring_fF`).

The selected wordline overshoots VDD by about 40 mV at tt as its enable falls, because WWLB and RWLB rise fast and couple through the driver's gate-drain capacitance. The write and read cases therefore take the held level 0.1 ns before the enable falls, not the maximum.
