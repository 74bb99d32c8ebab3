# Array core

The array core is the drawn part of the macro that holds the bits and everything that works on one row or one column: the 16 row tiles, the write row, the 16 cell stacks, the precharge row, two rows of sense amplifiers and the replica column. `layout/jervale_core.py` places the tiles by abutment into the cell `jervale_core` and draws the few straps between them. Every position comes from the tile scripts' own constants and port labels, so a tile that changes moves the assembly with it. `make layout` writes `build/gds/jervale_core.gds`, and `doc/layout_core.png` is a picture of it (met3 is not shown).

## Floorplan

From top to bottom, with x and y in um from the core's lower left corner:

| Row | y | Contents |
|---|---|---|
| write row | 98.17 to 106.05 | one write column a column, data latch and write driver |
| cell stacks | 49.04 to 98.17 | 16 stacks side by side at 3.60 um pitch, dummy row at the bottom, word r in stack row r + 1 |
| precharge row | 42.74 to 49.04 | one precharge and keeper tile under each stack |
| upper sense row | 21.37 to 42.74 | amplifiers of the even columns, one tile a column pair |
| lower sense row | 0 to 21.37 | amplifiers of the odd columns, at the same x |

Column c starts at x = 12.5 + 3.6 c. The 16 row tiles stand in x = 0 to 12.5, each beside its word's cell row and in that row's orientation (odd stack rows are mirrored about x). The replica column stands at x = 70.1 to 73.7 and runs the core's full height. Left of column 0, below the row tiles, the core holds nothing but the assembly's straps and the pins at their lower ends.

| Tile | Size (um) | Script |
|---|---|---|
| Row tile | 12.50 x 2.89 | `layout/rowtile.py` |
| Write column | 3.60 x 7.88 | `layout/wcol.py` |
| Cell stack | 3.60 x 49.13 | `layout/jervale_bitcell.py` |
| Precharge and keeper | 3.60 x 6.30 | `layout/precharge.py` |
| Sense amplifier | 7.20 x 21.37 | `layout/sense.py` |
| Replica column | 3.60 x 106.05 | `layout/replica.py` |
| Core | 73.70 x 106.05, 7,816 um2 (30.5 um2 a bit) | `layout/jervale_core.py` |

The sizes are those of the tiles at the time of the signoff run below. The replica column types the sense tile's height (21.37 um) as its own constant, so it must follow by hand if the sense tile changes height, and the core's layout test then fails.

Each sense tile keeps its common-centroid quad at two pitches. The upper tile of a pair meets the even column's precharge tile on RBL, VDD and VSS by abutment. The odd column's RBL and the even column's Q must pass the other sense row, and they do so on met3, which no tile uses.

## Pins

Every pin is a label on metal in the top cell.

| Pin | Layer | Where |
|---|---|---|
| PL0..PL3, PH0..PH3 | met2 | bottom edge, x = 0.20 to 2.58 (the row tile's predecode strip) |
| WWLEN, RWLEN | met2 | bottom edge, x = 3.35 and 7.395 |
| VSS, VDD | met2 | bottom edge, x = 5.775 and 6.835 |
| SAE, VREF | met2 | bottom edge, x = 11.5 and 12.0 |
| Q(2k) | met3 | bottom edge, x = 12.8 + 7.2 k |
| Q(2k+1) | met2 | bottom edge, on the lower sense tile's Q line, x = 13.9 + 7.2 k |
| D0..D15 | met2 | top edge, on each write column's D line |
| WDEN0, WDEN1 | met1 | write driver enable line of columns 0 and 8 |
| PRED, PREDB | met1 | left end of the write row's latch clock lines |
| PCHB | met1 | left end of the precharge row's line |
| RWLD, SAE_RAW | met2 | bottom edge of the replica column |

The x positions of the Q pins are those of the current sense tile, whose Q line stands 1.4 um from its left edge.

## Straps

The assembly draws these and nothing else:

- Predecode lines: eight met2 lines over the row tiles' strip, at the row tile's `PREDECODE_X`, from the bottom edge to the top of word 15's tile, with one via1 onto each row's PL and PH input. Word r takes PL(r mod 4) and PH(r div 4).
- Row tile lines: WWLEN, RWLEN, VDD and VSS of the row tiles run on down to the bottom edge. VDD also runs up past word 15 to the write row, whose VDD rail is carried left to it on met1, because the write row's VDD meets no other VDD of the core.
- Sense rows: the met1 lines of SAE, VREF, VDD and VSS of both rows are carried left of column 0 to four met2 verticals (SAE, VREF and the row tiles' VDD and VSS), one via1 on each.
- Write driver enable: the write columns' WDEN line stops 0.07 um short of both side edges. A met1 bridge joins it across each seam within a byte (columns 0 to 7 and 8 to 15), and the seam between columns 7 and 8 keeps its 0.14 um gap.
- Odd RBL: a via2 near the bottom of the odd column's precharge tile, met3 down over the upper amplifier's VSS shield line (away from its latch lines), then across to a via2 0.3 um below the row seam on the lower amplifier's RBL line.
- Even Q: a via2 0.5 um above the row seam on the upper amplifier's Q line, then met3 0.3 um from the pair's left edge down to the bottom edge, clear of every RBL via.
- Replica VSS: a met3 strap at half the precharge row's height from the replica's VSS line to the row tiles' VSS line. The replica's VSS line meets no other VSS metal, and without the strap the two were joined only through the substrate.

The met3 rules (width and spacing 0.3 um, via2 0.2 um with 0.04 and 0.085 um of met2 and 0.065 um of met3 around it) are in `layout/tech.py`, from the kit's KLayout deck and Magic's tech file.

## Supplies

The cell stacks' supply (VDDA in the architecture) is not separated yet, because the schematic has no VDDA port. The stacks' VDD joins VDD wherever their met2 VDD line meets the precharge tile, which carries it on to the upper sense row, and where the stack's VDD rails meet the replica's. When VDDA is cut, the seams to change are the stack's bottom edge (its VDD line into the precharge tile) and the replica's stack rows. The row tiles' VDD never reaches the cells, and the write row's VDD reaches the rest only through the strap from the row tiles, so neither needs a cut.

## Seams

KLayout's deck (one thread) and Magic's full rules find no error in the assembly, and netgen matches it to `cells/jervale_core.spice` with the tiles' own schematics. Neither deck holds the kit's implant enclosure of diffusion and tap (nsd.5a, psd.5a) or its p+ tap to n-well space (diff/tap.11); `make implants` checks those three on the core and on each tile with `layout/implant_check.py`, which judges every outer edge of merged diffusion and tap, so a butted tap's seam is exempt. The seam findings along the way are in the failure notes: met3 bends that lost their corners, the replica's VSS reached only through the substrate, and the write drivers' NMOS out of reach of a substrate tap (mended in the write column). The same DRC can be run on a scratch GDS with the command lines that signoff writes under `build/signoff/jervale_core/drc/`, for example

```
cd build/signoff/jervale_core/drc && klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
  -rd input=checked.gds -rd report=main.lyrdb -rd top_cell=checked -rd topcell=checked -rd thr=1 -rd threads=1 \
  -rd feol=1 -rd beol=1 -rd offgrid=1
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl
```

The odd columns' RBL is heavier than the even ones', because its met3 pass-through crosses the upper sense row. In the extraction RBL1 carries 18.7 fF against 14.9 fF on RBL0, and 0.6 fF of RBL1 goes to the even amplifier's DL, DR, OUTL and OUTR, unequally (OUTR 0.20 fF, OUTL 0.07 fF, DR 0.11 fF, DL 0.06 fF).

RBL also couples to VREF more in the core than in a tile alone (0.113 fF, from the failure note "VREF pulled down by the drawn sense tile"):

| Columns | RBL to VREF (fF) |
|---|---|
| 0 | 0.11 |
| 2 to 14 (even) | 0.24 |
| 3 to 15 (odd) | 0.35 to 0.36 |
| 1 | 0.45 |
| all 16 | 4.76 |

A scratch copy of the core with the pass-through of column 1 cut at the row seam puts 0.10 fF of column 1's figure on the met3 over the upper tile. The rest of the rise comes from the neighbouring tiles, since column 0, with no sense tile to its left, keeps the tile's own figure. The row `vref_recovery` was met with 0.113 fF a column, so it must be run again on the core's extraction. These figures are from `signoff sim signoff/jervale_core.toml core_rw --corner ss` at 02:25 UTC (sense tile 7.20 x 21.37 um).

## Verification

`signoff run signoff/jervale_core.toml` checks the core: DRC in KLayout and Magic, LVS, extraction, and the row `core_reads` on the whole extraction at the five corners of the specification.

`benches/core_rw.sp` runs four 10 ns cycles on the extracted core: it writes 0x5A5A into word 3 and 0xA5A5 into word 12, then reads word 3 and word 12. Both words start with the inverse of what is written. Every control input comes from a source through 1 kOhm with 0.1 ns edges, in the order that the control block gives them (address, data, the data latch clocks and WDEN in precharge, then PCHB and WWLEN, or PCHB, RWLEN with RWLD and then SAE). WDEN, the latched WE, rises in the precharge before the first write and falls in the precharge before the first read. SAE comes 1.5 ns after RWLEN, later than SAE_RAW at every corner, so that the reads do not rest on the replica's timing. The replica's own delay is printed as `t_rwld_sae_raw_ns`. Each Q drives 10 fF, and VREF comes through 5 kOhm with 130 fF. `bits_ok` counts the 32 bits read right against 0.9 and 0.1 of VDD.

| Corner | bits_ok | t_rwld_sae_raw_ns |
|---|---|---|
| tt | 32 | 0.316 |
| ss | 32 | 0.483 |
| ff | 32 | 0.234 |
| fast NMOS, slow PMOS (sf) | 32 | 0.357 |
| slow NMOS, fast PMOS (fs) | 32 | 0.421 |

These are from `signoff run signoff/jervale_core.toml -j 2` at 03:00 UTC, which ended SIGNOFF PASS with zero DRC errors in both tools and an LVS match.

## Run times

Magic's extraction of the core (about 3,750 transistors and 14,400 capacitors) takes 10 s (`signoff extract signoff/jervale_core.toml jervale_core`). The bench runs on the extracted core in one ngspice thread, with KLU as its matrix solver:

| Run | tt |
|---|---|
| `signoff sim signoff/jervale_core.toml core_rw --corner tt`, extraction and bench, KLU (03:25 UTC) | 1.5 min |
| the same without KLU (03:00 UTC, inside `signoff run -j 2`) | 5.8 min |

Without KLU the other corners took 5.6 min (ss), 5.9 min (ff), 7.0 min (sf) and 5.6 min (fs), about 30 minutes of runs for the five corners. A first version with a 10 ps time step had not finished after 20 minutes at tt. With 50 ps the step still follows the 0.1 ns edges.

The core's flat extraction is the reason it is not yet listed in `signoff/jervale.toml`. With KLU the 42 ns of `core_rw` take about 80 s, about 1.9 s a simulated nanosecond, while `macro_rw` on the tiles' extractions took 15 to 20 minutes a corner today (about 0.7 to 0.9 s a nanosecond), so its 1,330 ns would take about 45 minutes a corner on the core's extraction, over CI's budget.
