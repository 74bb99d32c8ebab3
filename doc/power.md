# Supply power by block

The limit is 250 uW at tt for alternating reads and writes at 50 MHz (`macro_power`), and we aim at 200 uW. Drawing costs power, because every tile that is drawn swaps its wire estimates for its real wiring, so each lever below was measured before the tiles that need the margin were listed.

Every figure on this page comes from `python3 benches/power_split.py OUTDIR NETLIST ...` at tt, outside CI. It runs the whole macro on the macro_power stimulus with each block group on its own supply and averages over the same 14 cycles as `macro_power`. The drawn column is always its extraction (`signoff extract signoff/jervale_column.toml jervale_column`), the row tiles are their extraction where the table says so, and every other block is its schematic with wire estimates. One lever was measured a run, against the netlists named in its row.

## Where the power goes

Netlists of commit 281ad10 (before the tiles were moved), drawn column extracted:

| Group | uW |
|---|---|
| Columns (cells, precharge, sense amplifiers, outputs into 10 fF) | 110.2 |
| Control | 78.9 |
| Write drivers | 30.7 |
| Dummy wordline | 10.6 |
| Wordline drivers | 7.6 |
| Decoder | 4.7 |
| Replica | 4.7 |
| Total | 247.2 |

The control block was split further by putting each of its sections on a supply of its own (a scratch copy of the deck, not kept). Each section is charged for the loads it drives, so the SAE buffer carries the clock inputs of 16 sense amplifiers.

| Control section | Drives | uW |
|---|---|---|
| SAE buffer | 16 sense amplifier clocks | 19.9 |
| Input latches | WE, A0..A3 and the 16 data latches with their 64 um DL lines | 10.0 |
| Latch clocks | PRE0, PREB every cycle, PRED, PREDB on writes | 9.0 |
| Write pulse delay chain and WWLEN | two slow stages, 17 row drivers | 8.3 |
| Write enable (WE_P) | 16 driver feet, 32 hold-high gates | 7.7 |
| Precharge (PCHB) | 17 precharge gates | 7.3 |
| Phase clock | CLK copies, PH | 6.8 |
| Read wordline enable | 17 row drivers | 4.6 |
| Replica wordline driver | RWLD | 1.9 |
| Write pulse start | S | 1.8 |
| SAE latch | | 1.6 |
| Total | | 78.9 |

## Levers

| Lever | Change | Netlists | Total (uW) | Worth (uW) | Taken |
|---|---|---|---|---|---|
| End RWL sooner after SAE | RWLEN's end path twice as strong (RWLENB pull-up 2.0 um, RWLEN pull-down 3.0 um, each row's RWLEN PMOS 0.84 um) | 281ad10 | 248.1 | +0.9 (columns -0.6, control +0.8) | no |
| SAE buffer tapered down | last two stages 6/3 and 2.4/1.2 um instead of 10/5 and 4/2 | tiles moved, schematic row tiles | 247.4 against 249.1 | -1.7 | no |
| Write bitlines left at the last data | hold-high PMOS removed, feet still on WE_P | 281ad10 | 237.6 | -9.6 (write drivers -8.5) | no |
| Write bitlines left at the last data, feet on the latched WE | as above, and the feet on WDEN, the latched WE | tiles moved, row tiles extracted | 237.5 against 252.9 | -15.4 (write column -13.2, control -2.0) | yes |
| Data latches into the write row, row selects into the row tiles | the floorplan of the drawn core | schematic row tiles | 249.1 against 247.2 | +1.9 | yes, for the floorplan |
| The row tiles drawn | extraction in place of the schematic, predecode lines 47 um | tiles moved | 252.9 against 249.1 | +3.8 | yes |

Ending RWL sooner buys little, because a column reading 0 is already near ground by the time SAE rises. At tt and 105 C, RBL of a 0 read is at 0.41 V when SAE crosses half swing and at 0.07 V when RWL falls 0.38 ns later (`read_access` at tt), so ending RWL at SAE could save only the last 0.34 V, and the stronger enable path costs more than that in the control block.

The smaller SAE buffer saved 1.7 uW but slowed SAE, and read access at ss and 105 C went from 3.481 to 3.542 ns, over the 3.5 ns stretch goal. Read access is the headline figure, so the buffer stays.

Leaving the write bitlines at the last data saves the restore of one bitline in every write whose data does not change. With the feet still on WE_P, the bitline that the new data wants high rises inside the write cycle, after the cross-coupled PMOS sees its partner pulled low, and the row `wordlines_low_first` missed by 3.5 to 4.7 ns at fs, ss and sf (`ctrl_timing`). The fix is to give the feet the latched WE instead (WDEN). The data latches and the WE latch open together in the precharge phase before a write, once WLOFF reports every wordline low, so the drivers take the new data there and nothing moves in the write cycle itself. In a read cycle WDEN is low and the bitlines stay where the last write left them. `ctrl_timing` then meets all its rows at every corner, with `wordlines_low_first` at 8.37 ns at worst (ss), against 5.40 ns before.

Moving the data latches into the write row removed 16 DL lines of 64 um, but PRED, PREDB and the write driver enable now climb the core to the write row and run along it, about 165 um each, and the sum came out 1.9 uW worse.

## Standing

| Netlists | Total (uW) |
|---|---|
| 281ad10 | 247.2 |
| Tiles moved, row tiles extracted, before the levers | 252.9 |
| The same with the feet on WDEN | 237.5 |
| Write column and replica column drawn and listed, RWLD driver twice a row driver | 252.4 |
| Wire estimates between the control block and the drawn tiles counted once (PRED, PREDB and WDEN lost the run along the write row, WWLEN and RWLEN the run up the rows), SAE_RAW's run added, sense tile redrawn (commit acf79b5) | 246.8 |
| Write column's left-edge diffusion and tap 0.125 um from the edge and its tap strip 0.13 um from the bottom edge (commit 1a85eb5, `macro_power` in its CI run) | 247.4 |

Drawing the write column and the replica cost about 9 uW on their own, the extraction penalty that the plan's review warned about, and the estimates in the control block had counted the runs along the write row and up the row tiles a second time. `macro_power` at tt on the same tree gave 246.78 uW (`signoff sim signoff/jervale.toml macro_power --corner tt`, 02:36 UTC), the same as the split.

At commit acf79b5, every tile but the control block, predecoders and dummy wordline extracted:

| Group | uW |
|---|---|
| Columns | 114.5 |
| Control | 76.3 |
| Write columns | 25.7 |
| Dummy wordline | 10.6 |
| Row tiles | 9.2 |
| Replica | 6.1 |
| Decoder | 4.4 |
| Total | 246.8 |

The 200 uW goal is not met, and on the netlists of commit 1a85eb5, with wire estimates between the tiles, the margin under the 250 uW limit is 2.6 uW (247.42 uW in its CI run); the split above is of commit acf79b5, and the drawn core's flat extraction is in neither (`core_layout` in `signoff/pending`). The columns (115 uW) and the SAE buffer (about 20 uW) are most of what is left, and both are set by the sense amplifier. The next lever is SAE itself: with the drawn replica a read of 0 keeps a weak-cell factor of 3.0 at worst (3.035 at fs, 105 C, in the CI run of 760ad67) against the 1.7 it needs, so SAE, and with it the end of RWL, could come about a third sooner, which would shorten the swing of every RBL reading 0.
