# Replica column

The replica column (`jervale_replica`) times SAE. It sits right of column 15 and is the core's full height, 3.60 um by 106.05 um: the sense rows (2 x 21.37 um), the precharge row (6.30 um), the 17 rows of the cell stack (49.13 um) and the write row (7.88 um). The write row's height comes from `layout/wcol.py` and the precharge and stack heights from their own scripts. The sense rows' height is a parameter of `replica()` in `layout/replica.py`, 21.37 um by default, the sense tile's height, and everything below the precharge row is placed from the precharge row down.

## Circuit

Its bitline RBLR carries 16 load cells, one in each word's row, and two firing cells. A load cell stores QB low (WWL and WBL tied to VDD, WBLB to VSS), so its read port only loads RBLR, exactly as a data cell storing 1 does. A firing cell stores QB high (WBL tied to VSS, WBLB and WWL to VDD) and reads on RWLD, which rises with the selected RWL in every read. Two firing cells discharge RBLR twice as fast as one data cell discharges its RBL, so SAE fires while a column reading 0 is still well above ground. RBLR has the same precharge and keeper as a data column (`jervale_rblpre`), and the inverter `jervale_repinv` (PMOS 3.0/0.25, NMOS 0.42/1.0) raises SAE_RAW once RBLR falls past about half of VDD.

A data column's RBL also carries the input gate of its sense amplifier. The schematic used to hang a whole `jervale_sense` in reset on RBLR for that, but the amplifier is two pitches wide and cannot be drawn here. What RBL sees of it in reset is the gate of XMIL (2.5/1.0 um) with drain (DL) and source (TAIL) both held at VDD, so the replica carries exactly that device, XMLOAD. The wire-estimate capacitors have left the schematic, since the extraction now brings the wires.

## Drawing

`layout/replica.py` places the tiles bottom up.

| Height (um) | Contents |
|---|---|
| 0 to 42.74, beside the sense rows | the SAE_RAW inverter and XMLOAD just below the precharge row, and met2 lines down to the pins; the left 0.5 um is empty |
| 42.74 to 49.04 | `jervale_rblpre`, as in every column, so PCHB joins the row's line |
| 49.04 to 98.17, stack rows 0 to 16 | a firing cell in the dummy row, load cells in the rows of words 0 to 15 |
| 98.17 to 101.06, in the write row | the second firing cell, mirrored as the stack's next row would be |
| 101.06 to 106.05 | the write row's upper VSS rail, carried from the left edge to the VSS line |

The cells are the bit cell of `layout/jervale_bitcell.py` with their write port tied on met1 and no write bitlines on met2.

| Variant | Rows | Changes from the bit cell |
|---|---|---|
| `jervale_repcell_load` | words 0 to 15 | WWL stops 0.14 um short of the left edge; a met1 strap at x 0.14 to 0.44 ties WBL, WWL and the VDD rail; WBLB joins the VSS strap of the NMOS row |
| `jervale_repcell_fire` | dummy row | RWL, WWL and the VDD rail stop 0.14 um short of the left edge; RWL takes RWLD through a via at x 3.32; WBL joins the VSS strap; a strap at x 3.32 ties WBLB, WWL and the VDD rail |
| `jervale_repcell_fire_top` | above the stack | as the firing cell, with its n-well 0.16 um short of the left edge |

RWLD runs on met2 at x 3.32, where a column's WBLB runs, from the bottom edge up to the top firing cell. RBLR, VDD and VSS keep the stack's met2 lines (x 0.95, 1.80, 2.42) down through the precharge tile to the inverter. The load cells' VDD rails join the rows' rails, which carry VDDA, and the replica has one supply net, so in the macro its precharge, keeper and inverter run from VDDA too.

## Pins

| Pin | Layer | Where |
|---|---|---|
| RWL0 to RWL15 | met1 | left edge, on each word row's RWL line |
| PCHB | met1 | left edge, y 49.35 (the precharge row's line) |
| RWLD | met2 | x 3.32, bottom edge |
| SAE_RAW | met2 | x 2.90, bottom edge |
| VDD | met2 | x 1.80, bottom edge |
| VSS | met2 | x 2.42, bottom edge |
| VSS | met1 | left edge, y 106.67, on the write row's upper VSS rail |

Met3 and above are empty. The assembly routes RWLD and SAE_RAW on met3 from the bottom edge.

## Seams

On its left the replica meets column 15: the precharge tile joins on PCHB, and each word row joins on RWL and the VDD rail, while WWL, and in the firing rows RWL and the rail too, end 0.14 um before the edge. In the write row the firing cell faces the write column, whose lower VSS rail reaches that edge and whose driver NMOS ends 0.18 um from it, so the cell's VDD rail stops short and its n-well stays 0.34 um from that n diffusion. Higher up, the write column's upper VSS rail runs on into the replica and meets its VSS line, so the replica's VSS joins the row's by abutment; its VDD, PRED and PREDB lines end at the edge against nothing. The scratch assembly described under Seams in "Write column" (16 columns and this replica at the core's heights) is clean in KLayout's deck and in Magic's full rules. Beside the sense rows nothing is drawn in the left 0.5 um, and that seam was not checked, because the sense tiles are being redrawn.

## Verification

`signoff/jervale_replica.toml` checks the replica alone: DRC in KLayout and Magic, LVS, extraction, and `benches/replica_fire.sp` at every corner. The bench precharges RBLR until 2 ns and raises RWLD at 3 ns, both through 1 kOhm with 0.1 ns edges, and loads SAE_RAW with the gates of the SAE latch's set input (XMBP1 and XMBN1 of `jervale_ctrl`). It prints the time from RWLD at half swing to SAE_RAW at half swing, or -1, which fails the row, if SAE_RAW was already high before RWLD rose.

| Corner | RWLD to SAE_RAW (ns) |
|---|---|
| tt | 0.305 |
| ss | 0.463 |
| ff | 0.224 |
| fast NMOS, slow PMOS (sf) | 0.343 |
| slow NMOS, fast PMOS (fs) | 0.405 |

These are from `signoff run signoff/jervale_replica.toml` (SIGNOFF PASS) on the extracted replica, against the row `replica_fires` (0.1 to 1.6 ns). The extraction (`signoff extract`, capacitance only) puts 12.8 fF of wiring on RBLR, where the schematic assumed the drawn column's 15.5 fF, 14.9 fF on RWLD, which runs the column's height, and 7.6 fF on SAE_RAW.

## In the macro's read timing

`read_access` was run with a scratch copy of `signoff/jervale.toml` that lists `jervale_replica` with its layout, so the bench simulates the extracted replica, and with the configuration as it stands, which simulates the schematic replica. All twelve runs were made within ten minutes of each other on the same working tree.

| Corner and temperature | Replica | RWL to SAE (ns) | Access (ns) | read0_weak_factor |
|---|---|---|---|---|
| slow NMOS, fast PMOS (fs), -40 C | schematic | 0.472 | 2.390 | 2.038 |
| | drawn | 0.795 | 2.709 | 3.401 |
| | drawn, no RWLD estimate in the control block | 0.709 | 2.621 | 3.029 |
| slow NMOS, fast PMOS (fs), 105 C | schematic | 0.500 | 2.762 | 1.957 |
| | drawn | 0.796 | 3.050 | 2.957 |
| | drawn, no RWLD estimate in the control block | 0.724 | 2.976 | 2.688 |
| ss, -40 C | schematic | 0.548 | 2.672 | 1.974 |
| | drawn | 0.975 | 3.118 | 3.472 |
| | drawn, no RWLD estimate in the control block | 0.846 | 2.986 | 3.007 |
| ss, 105 C | schematic | 0.575 | 3.092 | 1.972 |
| | drawn | 0.944 | 3.462 | 3.208 |
| | drawn, no RWLD estimate in the control block | 0.849 | 3.367 | 2.883 |

Both rows still hold with the drawn replica: `read0_weak_cell` (at least 1.7) and `access_time` (at most 5 ns). The figures are `signoff sim ... read_access --corner fs` and `--corner ss`, each at -40 C and 105 C, with the column, the row tile and the replica extracted, and the control block, the dummy wordline and the extra loads on their schematics.

The replica alone is as fast as the schematic it replaces: `replica_fire` gives 0.463 ns at ss on the extracted replica and 0.467 ns on the former schematic with its wire estimates and whole sense amplifier. In the macro SAE comes 0.30 to 0.43 ns later, because RWLD now carries the extracted wire up the column's full height to the top firing cell (14.9 fF) on top of the control block's own estimate for it (8.5 fF). Probing an earlier pair of ss 105 C runs, RWLD reached half swing 0.10 ns later against RWL15, and its slower edge let RBLR take 0.35 ns instead of 0.20 ns from RWLD to half swing. The control block's estimate counts that wire twice now, and a run without it (the rows marked so above, with a scratch copy of the control block) takes back about 0.1 ns. The later SAE gives a weak data cell longer to discharge, so `read0_weak_factor` rises by a half or more, while access time grows by 0.29 to 0.45 ns (0.21 to 0.31 ns without the double count), to 3.462 ns at worst, just under the 3.5 ns stretch goal.
