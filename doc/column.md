# Column, replica and sense path

A column stacks 16 bit cells and one dummy cell on a shared read bitline (RBL). RBL is precharged to VDD while PCHB is low and held there by a weak keeper. A read raises one RWL, and RBL falls only when the selected cell stores 0. When SAE rises, a StrongARM latch compares RBL with the DC reference VREF, and a small latch behind it holds Q until the next read. The replica column is built from the same cells, and two dummy cells discharge the replica RBL on every read. The replica inverter turns that fall into SAE_RAW, and the control block latches it as SAE.

## Ports

| Subcircuit | Ports, in order |
|---|---|
| jervale_column | WWL0..WWL15 RWL0..RWL15 WBL WBLB RBL PCHB SAE VREF Q VDD VSS |
| jervale_replica | RWL0..RWL15 RWLD PCHB SAE_RAW VDD VSS |
| jervale_rblpre | RBL PCHB VDD VSS |
| jervale_sense | RBL VREF SAE Q VDD VSS |
| jervale_repinv | RBLR SAE_RAW VDD VSS |

| Signal | Polarity and timing |
|---|---|
| PCHB | Low precharges RBL and the replica RBL. It must be high before any RWL or RWLD rises |
| SAE | Rising edge fires the sense amplifier. Low resets it, and Q keeps its value through the reset |
| Q | Not inverted: Q is 1 when the read cell stores 1. It changes only after SAE rises |
| SAE_RAW | Rises once the replica RBL falls below about 0.48 VDD at tt (0.42 VDD at ss, 0.56 VDD at ff) |
| VREF | DC at 0.8 VDD, fed through at most 5 kOhm and decoupled inside the macro |

The column's dummy cell has RWL tied to VSS and is held at QB low by its own write port (WWL and WBL at VDD, WBLB at VSS), so its read port only loads RBL. The 16 replica cells are held the same way. The replica's two discharging cells are held at QB high (WBL at VSS, WBLB at VDD), so their read ports conduct whenever RWLD is high and the replica RBL falls about twice as fast as a data RBL.

## Keeper

The keeper is a 0.42/2.0 PMOS whose gate comes from a small inverter on RBL, so it lets go once a read of 0 pulls RBL down. The two conditions are run in `benches/sizing/keeper_contention.sp` (`benches/sizing/run_keeper.sh`), with RBL held at VREF for the contention and the precharge off for the hold. Every cell stores 0, which is the worst case for both.

| Corner | Keeper (uA) | One cell (uA) | Ratio | RBL held with 17 leaking cells (V) |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | 2.61 | 80.3 | 31 | 1.620 |
| slow NMOS, fast PMOS (fs), -40 C, 1.62 V | 3.27 | 85.2 | 26 | 1.620 |
| tt, 27 C, 1.8 V | 3.96 | 121 | 31 | 1.800 |
| ff, 105 C, 1.98 V | 5.18 | 161 | 31 | 1.980 |
| fast NMOS, slow PMOS (sf), 105 C, 1.62 V | 2.33 | 101 | 43 | 1.619 |

With the PDK's mismatch on 30 copies of each (`benches/sizing/read_current_spread.sp`), a cell 3 sigma weak still beats a keeper 3 sigma strong by 25x at ss and 20x at fs, both at -40 C. The read current sigma is 4.8 % at ss and 6.9 % at fs, and the keeper's is about 1 %.

## Sense amplifier

The amplifier is a StrongARM latch with a 2.5/1.0 input pair, a 1.0/0.5 latch NMOS pair and 0.42/0.25 latch PMOS devices. One tail (0.42/0.5) turns on with SAE, so the input pair integrates for about 0.3 ns at tt before the latch regenerates. The reset PMOS devices return OUTL, OUTR, DL, DR and TAIL to VDD while SAE is low, which keeps the trip point free of the last read. TAIL is reset as well because, left floating near VDD less a threshold, it passed the fall of every bitline reading 0 through the pair into VREF before SAE (13 mV at tt in `vref_recovery`, schematic). With TAIL held, the same case gives 1.1 mV.

Behind the latch, two NAND2 gates hold the result: QI = NAND(OUTL, QIB) and QIB = NAND(OUTR, QI). While SAE is low both OUT nodes are high and the pair holds its bit. Q comes from a third NAND2 with the same inputs as QI's, so it follows QI while the 10 fF output load stays off the latch. A read of 1 pulls OUTL down and raises Q through that one gate. A read of 0 pulls OUTR down, raises QIB, and QIB pulls Q down. OUTR carries two MOS capacitors the size of the Q gate's OUTL devices (1.0/0.25 PMOS, 1.0/0.15 NMOS), so both sides of the latch see the same gate load. A full idle copy of the Q gate did the same but drew crowbar current through its stack on every read of 0 while OUTR fell, 2.8 uW over the macro. The devices have a nominal threshold, because hvt PMOS devices in the old set and reset path turned on only late in the fall of OUTR at ss and at fast NMOS, slow PMOS, both at -40 C. Each PMOS that sits off with a low drain in standby is 0.25 or 0.5 um long, because at 0.15 um such devices took the 16 amplifiers to 2.7 uA at ff, 105 C. The NMOS driven by OUTL or OUTR sits at the foot of its stack, so that its gate load is the same whatever bit is stored.

| Node | Loads |
|---|---|
| OUTL, OUTR | the other side of the latch, one NAND2 of the output latch (1.0/0.25 PMOS, 0.5/0.15 NMOS), and the Q gate or the two capacitors (1.0/0.25 PMOS, 1.0/0.15 NMOS) |
| QI, QIB | each other; QIB also the Q gate (0.42/0.5 PMOS, 1.0/0.15 NMOS) |
| Q | 10 fF in read_access |

### Stage delays

`benches/sizing/sense_stages.sp` fires 16 amplifiers on one SAE edge, all on one VREF fed through 5 kOhm and 130 fF. RBL sits at VDD for a read of 1 and at 0.2 VDD for a read of 0, and Q starts at the opposite value with 10 fF on it. `benches/sizing/run_stages.sh` runs it at ss, 105 C, 1.62 V on the schematic, or on a netlist given as its argument. The extracted rows use the tile extracted alone (`signoff extract` of a scratch configuration that lists the tile's GDS, Magic, capacitance only). Times are from SAE at half swing to each node at half swing, and to Q within 10 % of its rail, which is how read_access takes it. For a read of 0 the falling nodes are DR and OUTR, and QIB rises. In read_access at ss a column reading 0 is at 0.35 to 0.45 VDD when SAE rises, so this bench's read of 0 is a little quicker than the macro's. The energy is the charge that one amplifier draws from VDD over one SAE cycle, times VDD, averaged over a read of 1 and a read of 0. The runs were made on 2026-12-26 between 01:30 and 02:24 UTC.

| Design | Netlist | Read | TAIL (ns) | DL or DR (ns) | OUTL or OUTR (ns) | QIB (ns) | Q half (ns) | Q valid (ns) |
|---|---|---|---|---|---|---|---|---|
| Before, 7.20 x 30.51 um tile | schematic | 1 | 0.15 | 0.44 | 0.94 | | 1.61 | 1.74 |
| | | 0 | 0.13 | 0.56 | 0.97 | 1.39 | 1.54 | 1.61 |
| | extracted | 1 | 0.26 | 0.73 | 1.35 | | 2.51 | 2.66 |
| | | 0 | 0.24 | 0.91 | 1.52 | 2.22 | 2.43 | 2.52 |
| Q gate, 7.20 x 21.37 um tile | schematic | 1 | 0.15 | 0.44 | 0.98 | | 1.58 | 1.81 |
| | | 0 | 0.13 | 0.56 | 1.05 | 1.45 | 1.61 | 1.70 |
| | extracted | 1 | 0.24 | 0.68 | 1.41 | | 2.14 | 2.50 |
| | | 0 | 0.22 | 0.84 | 1.55 | 2.18 | 2.40 | 2.51 |

| Design | Read energy, extracted (fJ) | Offset sigma at ss, 30 samples (mV) | Offset mean at ss (mV) |
|---|---|---|---|
| Before | 173 | 4.91 | -5.62 |
| Q gate | 180 | 5.18 | -3.73 |

The offsets come from `signoff sim signoff/jervale.toml sense_offset --corner ss --samples 30 -j 2`, which simulates the extracted column, because `signoff/jervale.toml` gives the column its layout. The design before was run the same way at 02:25 UTC from a scratch copy of the configuration that points at its column and schematic. The other corners are in the offset table below.

On the schematic the Q gate buys nothing: OUTL and OUTR carry its gates and the matching capacitors, and a read of 1 is 0.07 ns slower. In the drawn tile the shorter DL and DR lines make up for it, and the later read at ss, 105 C goes from 2.66 to 2.51 ns on this bench. `read_access` on the extracted column agrees: 2.517 ns against 2.66 ns at ss, 105 C. Against the budget lines this is far from the 1.0 ns of `sae_to_q`. Most of the time is the fall of OUTL or OUTR from half swing to low, 1.5 ns, which all runs through the 0.42/0.5 tail, so a faster output stage cannot win much. Read access, with 3.0 ns as the goal, is 3.092 ns at ss, 105 C against 3.234 ns with the tile before on the same tree (SAE to valid Q: attempts at 1.0 ns, attempt 11). The read energy of the amplifier rises by 7 fJ. The macro draws 248.6 uW at tt in `macro_power`, against 249.2 uW with the tile before, so the supply power row keeps its margin.

### Timing

The tables in this section and the next were taken before TAIL got its reset and before the column was drawn. The figures of the design as it stands, on the extracted column, are in the README's results table, and the attempts at a faster path are in `doc/sae_to_q_attempts.md`.

`t_sae_to_q_ns` of read_access is the time from SAE at half swing to the later of QA and QB within 10 % of its rail. The new figures are from `signoff sim` of read_access on the schematic, the old ones from the same bench on the design before this change.

| Corner | SAE to Q, old, -40 C (ns) | Old, 105 C (ns) | New, -40 C (ns) | New, 105 C (ns) | Access, new, -40 C (ns) | Access, new, 105 C (ns) |
|---|---|---|---|---|---|---|
| ss | 2.32 | 2.23 | 1.42 | 1.67 | 2.08 | 2.36 |
| slow NMOS, fast PMOS (fs) | 1.63 | 1.88 | 1.19 | 1.45 | 1.75 | 2.05 |
| fast NMOS, slow PMOS (sf) | 2.06 | 1.77 | 1.23 | 1.37 | 1.74 | 1.89 |
| tt | 1.18 | 1.42 | 0.92 | 1.15 | 1.34 | 1.61 |
| ff | 0.76 | 1.01 | 0.65 | 0.85 | 0.96 | 1.20 |

The 0.7 ns goal for the schematic is met only at ff, -40 C. Most of what is left is the integration on a tail that is kept weak for offset (a 0.42/0.15 tail gave 0.76 to 0.95 ns at ss, -40 C in a scratch bench, with more offset), and three gate stages for a read of 1.

### Offset

The design as it stands, on the extracted column: `signoff sim signoff/jervale.toml sense_offset --corner X --samples 30 -j 2`, run on 2026-12-26 between 02:08 and 02:16 UTC with the 7.20 x 21.37 um tile. The rows `sense_offset` (sigma, at most 10 mV, 7 mV budgeted) and `sense_offset_mean` (at most 15 mV either way) are met at every corner.

| Corner | Offset mean (mV) | Offset sigma (mV) |
|---|---|---|
| ss | -3.73 | 5.18 |
| slow NMOS, fast PMOS (fs) | -4.18 | 5.19 |
| fast NMOS, slow PMOS (sf) | 0.71 | 5.69 |
| tt | 0.23 | 5.54 |
| ff | 5.77 | 6.03 |

The tile before gave 4.9 to 7.0 mV of sigma. With a full idle copy of the Q gate on OUTR instead of the two capacitors, the same runs (01:33 to 01:43 UTC) gave 3.1 to 4.7 mV, but that copy cost 2.8 uW. The mean is centred by the DL ballast described under Drawn column.

The tables below are older. Offset from `benches/sense_offset.sp` on the column's own RBL, 30 samples, schematic. The design before this change gave 5.26 mV at slow NMOS, fast PMOS on this bench. Only the tt row was run on the netlist as it stands. The other rows were run with the same StrongARM core and tail but an earlier sizing of the devices that load OUTL and OUTR (0.15 um PMOS of 1.0 or 0.6 um and NMOS of 0.84 or 0.5 um in the output latch, and a NAND gate on OUTL and OUTR that has since been removed), so they must be run again.

| Corner | Offset mean (mV) | Offset sigma (mV) |
|---|---|---|
| ss | -11.7 | 5.44 |
| slow NMOS, fast PMOS (fs) | -10.7 | 5.50 |
| fast NMOS, slow PMOS (sf) | -8.9 | 6.35 |
| tt | -13.7 | 6.19 |
| ff | -7.7 | 6.95 |

Every corner is inside the 10 mV limit, but above the 5 mV goal and, at tt and ff, above the 6 mV that the weak-cell read margin assumes. In the earlier sizing the 0.42/0.5 tail gave 7.28 mV at tt and a 0.42/1.0 tail 6.61 mV.

### Power and standby

With this amplifier the macro draws 204.1 uW at tt for alternating reads and writes at 50 MHz (macro_power, schematic, 212.7 uW before). In standby the 16 amplifiers leak 3.19 nA at ff, 105 C, 1.98 V, and the array 0.332 nA a bit (array_leakage, schematic).

### VREF kickback

This section describes the amplifier before the TAIL reset and the 5 kOhm source. The back-to-back case is now the bench `vref_recovery` (see the README and `doc/failures/vref_layout_coupling.md`).

When the amplifiers fire, TAIL and DR fall to ground and XMIR forms its full channel, whose charge comes from VREF. This is about 13 fC an amplifier at ss, -40 C and 16 fC at tt, and with 16 amplifiers it pulls VREF down by 300 to 400 mV. At the reset XMIR returns the charge, so the error at the next read is what is left of the two steps after they decay through the 10 kOhm source.

A compensation device was built and measured, and is not in the design because the supply power has no room for it. It is a copy of XMIR (2.5/1.0) on VREF with its source and drain on a node KC that is low in reset, rises after the decision and falls with SAE. Its channel charge then goes back to VREF as XMIR draws its own. KC must not rise before the decision is complete: with KC two gate delays after SAE, VREF rose 437 mV during the decision and a 1 was read as 0, and with KC one gate after a NAND of OUTL and OUTR the offset sigma reached 13.8 mV. KC therefore followed that NAND through a slow stage (a 0.42/4.0 pull-down), and TAIL was reset to VDD so that XMIR lost its channel at once at the reset. The figures below come from a scratch bench with 16 amplifiers on VREF through 10 kOhm and 130 fF (SAE high for 10 ns of a 20 ns cycle, 8 reading 1 and 8 reading 0) and one more amplifier of each read on an ideal reference through an ammeter (schematic).

| Corner | Charge into XMIR per read, no compensation (fC) | Full copy (fC) | 70 % copy (fC) | VREF at the next read, no compensation (mV) | Full copy (mV) | 70 % copy (mV) |
|---|---|---|---|---|---|---|
| ss, -40 C | 13.0 | -0.3 | 3.7 | +9.8 | +0.5 | +14.8 |
| ss, 105 C | 14.4 | -0.2 | 4.2 | +11.6 | +0.5 | +16.5 |
| tt, -40 C | 15.9 | -0.3 | 4.6 | +9.7 | -0.1 | +17.0 |
| tt, 105 C | 17.3 | -0.2 | 5.1 | +11.5 | +0.3 | +18.9 |

The full copy brings the next read within 1 mV of its level. With it and its delay stage the macro drew 253.2 uW at tt, against the 250 uW limit and 204.1 uW without them (macro_power, schematic). The copy itself takes about 24 fC a read from VDD, which is about 17 uW over the 16 columns, so most of the difference is in the delay stage, whose slow ramp holds the next inverter half on. A delay stage without that ramp is the next thing to try. A copy cut to 70 % left VREF further from its level at the next read than none at all, because at the reset XMIR returns all of its charge while the copy takes back only 70 % of it. Part compensation is therefore no use. The other way is a VREF source below 10 kOhm, which the design now takes (5 kOhm at most), together with the TAIL reset.

## Read energy

The column draws its read energy mostly from the StrongARM nodes (OUTL, OUTR, DL, DR and the tail, charged back to VDD at every reset) and from the RBL of a column reading 0. Both scale with gate area, so the sizes were kept as small as the offset allows. The replica now times SAE earlier, which cuts the RBL swing of a column reading 0. The figures below are the supply power of the 16 columns in the whole macro at tt, for alternating reads and writes at 50 MHz, from a deck that gives each block group its own supply (`benches/power_split.py`, schematic). Other blocks changed between the runs, so only the column figure is compared.

| Step | Columns (uW) |
|---|---|
| First cut: 8/0.5 pair, 4/0.5 latch, weak and strong tails, one replica cell tripping near 0.42 VDD | 189.2 |
| 4/1.0 pair, 1/0.5 and 0.42/0.5 latch, DL and DR reset removed, 1/0.15 strong tail with a longer delay, two replica cells, replica inverter 2/0.15 over 0.42/1.0 tripping near 0.56 VDD | 119.0 |
| As above with the strong tail and its delay chain removed | 104.4 |
| Pair cut to 3/1.0 | 92.0 |
| DL and DR reset restored (memory effect above) | 95.9 |
| Tail cut to 0.42/1.0 and pair to 2.5/1.0 | 85.7 |
| Replica inverter PMOS from 2/0.15 to 3/0.25 for its leakage (trip 0.48 VDD at tt), the design as it stands | 86.3 |

In a standalone bench of the sense amplifier at tt (RBL at VDD or 0.3 V, VREF at 0.8 VDD, one SAE cycle), the charge drawn from VDD went from 215 fC to 81 fC for a read of 1 and from 146 fC to 44 fC for a read of 0. Offset on the way, 30 samples at tt unless stated: the 1/0.5 latch with the 8/0.5 pair and both tails gave 6.5 mV, and the 4/1.0 pair with that latch and a 1/0.15 strong tail gave 5.2 mV (5.6 mV at ff). With the strong tail removed and DL and DR reset, a 3/1.0 pair gave 6.3 mV at ff. Weakening the single tail from 0.84/0.5 to 0.42/1.0 brought that to 4.0 mV at ff, which paid for the smaller pair.

## Reference level and read margins

VREF is 0.8 VDD, which leaves a read of 1 about 330 mV above VREF when SAE fires. The replica inverter trips near 0.48 VDD at tt, and its two cells discharge the replica RBL twice as fast as one data cell discharges its RBL, so SAE rises well before a column reading 0 reaches ground. To check a weak data cell against a strong replica cell, read_access prints `read0_weak_factor`: how many times slower than the replica pair a data cell could discharge and still be 75 mV below VREF when SAE reaches half swing. The 75 mV is six offset sigmas at the specification's 10 mV limit plus the 15 mV that the row `sense_offset_mean` allows the mean offset. The table below is from the landed design with a 36 mV margin. A cell 3 sigma weak against a replica 3 sigma strong discharges at most 1.5 times slower (from the spread above at fs), and the factor is at least 2.91 at every corner.

| Corner and temperature | Access, read 1 (ns) | Access, read 0 (ns) | RWL to SAE (ns) | Read 1 margin (mV) | Read 0 margin (mV) | read0_weak_factor |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.45 | 1.62 | 0.43 | 364 | 1222 | 3.20 |
| tt, 105 C | 1.85 | 1.89 | 0.47 | 370 | 1072 | 3.12 |
| ss, -40 C | 2.34 | 3.01 | 0.69 | 325 | 1132 | 3.02 |
| ss, 105 C | 2.76 | 2.93 | 0.70 | 330 | 962 | 3.00 |
| ff, -40 C | 1.03 | 1.08 | 0.32 | 403 | 1360 | 3.61 |
| ff, 105 C | 1.37 | 1.34 | 0.36 | 410 | 1229 | 3.48 |
| fast NMOS, slow PMOS (sf), -40 C | 1.93 | 2.59 | 0.53 | 328 | 1211 | 3.54 |
| fast NMOS, slow PMOS (sf), 105 C | 2.20 | 2.30 | 0.53 | 335 | 1089 | 3.44 |
| slow NMOS, fast PMOS (fs), -40 C | 1.93 | 2.20 | 0.57 | 328 | 1058 | 2.97 |
| slow NMOS, fast PMOS (fs), 105 C | 2.39 | 2.48 | 0.60 | 331 | 904 | 2.91 |

The margins are taken when SAE reaches half swing (schematic, `benches/read_access.sp`). Most of the read is spent after SAE, because the weak tail integrates for about 0.5 ns at tt and longer at ss. A read of 0 is the slower one because the 16 amplifiers fire together and pull VREF down through their input gates, which starves the VREF side of the pair just when it has to pull OUTR down. VREF then recovers through its source resistance. The pin table now allows at most 5 kOhm, and every bench drives VREF through that. The RBL of a column reading 0 still falls most of the way to ground after SAE, because RWL ends only after the SAE latch and the row driver have switched. Ending RWL sooner after SAE would be the next cut in bitline energy.

## Read access testbench

`benches/read_access.sp` reads row 15 of two columns at once, one storing 1 over fifteen 0s and one storing 0 over fifteen 1s, so leakage from the other cells never helps either read. The row driver, control block and dummy wordline are the real cells, started by one CLK edge with word 15 at the address inputs. Row 15's RWL also carries 14 more cells and their wire, and SAE carries 14 more sense amplifiers, so the loads match a full macro. Those 14 cells start storing 1 (a `.ic` on each), with their read pull-downs off: in scratch copies of the signoff decks at ss 105 C, tt -40 C and fs -40 C this gave a 3.7 to 6.4 ps longer access time than with all 14 storing 0, and a `read0_weak_factor` 4.8 to 8.0 % higher (3.10 against 2.96 at ss 105 C, 3.72 against 3.44 at tt -40 C, 3.30 against 3.12 at fs -40 C), so the row `read0_weak_cell` is read in the state that is kinder to it, with both states well above its 1.7. Each Q drives 10 fF. The post-processor (`measure/read_access.py`) takes the access time from RWL15 at half swing to the last entry of Q into the 10 % band of its final rail, and fails if either column reads the wrong value.

## Standby leakage

`benches/array_leakage.sp` holds two copies of the 16 columns and the replica, one with every cell at 1 and one with every cell at 0, in standby (PCHB, SAE and every wordline low, write bitlines held at VDD through 1 kOhm). Currents are averaged from 10 to 20 ns of a transient that starts from the stored states. The group split comes from one extra column built from its leaf cells with a supply for each group, scaled by 16. With the flavours chosen by the DOE, at ff, 105 C and 1.98 V:

| Group | All 1 (nA) | All 0 (nA) |
|---|---|---|
| Cells, including write bitline leakage | 37.1 | 20.6 |
| Precharge and keeper | 2.8 | 56.5 |
| Sense amplifiers | 3.3 | 3.3 |
| Replica | 1.6 | 1.6 |
| Whole array | 44.9 | 82.1 |

The worse state gives 0.32 nA a bit against the 3 nA limit (schematic). Most of the all-0 current is the lvt read access device (MRA) leaking RBL down while the precharge device holds it up.

## Drawn column

`layout/jervale_column.py` places three tiles, drawn with `klayout.db`, one above the other: the sense amplifier (`layout/sense.py`) at the bottom, the precharge and keeper (`layout/precharge.py`) above it, and the stack of the dummy cell and cells 0 to 15 (`layout/jervale_bitcell.py`) on top. RBL, VDD and VSS run on met2 at the same x in every tile, so the tiles join by abutment. WBL and WBLB end at the top of the stack, the wordlines at its left edge, PCHB, SAE, VREF, VDD and VSS run on met1 across the periphery, and Q leaves the sense tile at its bottom edge on met2. Each tile's port labels are repeated in the top cell. `make layout` writes `build/gds/jervale_column.gds`, which is never committed, and `$PYTHON_EXE layout/jervale_column.py --picture` and `layout/sense.py --picture` draw the small pictures of the column and the sense tile.

| Item | Size |
|---|---|
| Bit cell | 3.60 x 2.89 um, 10.40 um2 |
| Cell stack, dummy and 16 cells | 3.60 x 49.13 um |
| Precharge and keeper | 3.60 x 6.30 um |
| Sense amplifier | 7.20 x 21.37 um, 153.9 um2 |
| Column | 7.20 x 76.80 um, 553 um2 |

### Sense amplifier tile

The bit cell sets the pitch of the array at 3.6 um, but the sense amplifier is two pitches wide, because its input pair is drawn as a 2 x 2 common-centroid quad (each device as two 1.25/1.0 fingers, DR-XMIR-TAIL-XMIL-DL in the lower row and DL-XMIL-TAIL-XMIR-DR in the upper one) with a shorted dummy at each end of both rows. In the macro, amplifiers of neighbouring columns therefore sit in two rows of tiles, even columns in one and odd columns in the other.

The tile is seven rows of transistors. Each row is a few diffusion strips with the gate contacts on met1 levels below it and the source and drain contacts on met1 levels above it, and each net that joins rows has one vertical met2 line. `layout/sense.py` reads every W and L from `cells/jervale_sense.spice`, and it stops if a device of the schematic is not drawn, a drawn device is not in the schematic, or a size cannot be read. From the bottom up:

| Row | Devices |
|---|---|
| 1 | hold PMOS of the output latch and of the Q gate (0.42/0.5), gates contacted above the row |
| 2 | output NMOS: the Q gate's stack, a substrate tap, the output latch's two stacks, the NMOS capacitor on OUTR |
| 3 | output PMOS (1.0/0.25): the Q gate's, the output latch's, the PMOS capacitor on OUTR |
| 4 | latch PMOS and the reset PMOS of OUTL, OUTR, DL, DR and TAIL in one strip; the latch gates contacted above the row |
| 5 | latch NMOS and the tail |
| 6 | lower quad row; its XMIR fingers contacted above the row |
| 7 | upper quad row |

DL and DR, OUTL and OUTR, and QI and QIB run on met2 lines mirrored about the centre line, and the first two pairs lie between a VSS line at 2.42 um and its mirror at 4.78 um. Where the stubs of such a pair cross, the pair takes two met1 levels with another net between them, and the next row takes them the other way round. A gate contacted above its row joins a level of the row above, which saves that row's own levels (the hold PMOS row has none below it, and the latch PMOS row keeps only its SAE level).

RBL enters at the top on met2 at the column's x (0.95 um) and reaches only the gate levels under the two quad rows, each with a VSS level between it and the VREF level below. VREF's met2 line runs at 6.9 um, so the VSS line at 4.78 um lies between it and DL and DR (3.3 and 3.9 um), and RBL is on the far side. Neither input's stub passes the other's gate contact, because the lower row's XMIR fingers join the upper row's VREF level from below. The tile couples 0.113 fF from RBL to VREF against 0.153 fF in the tile it replaced, and the row `vref_recovery` is met (VREF pulled down by the drawn sense tile, section Redrawn tile).

DL carries a met2 ballast, 6 um of line below its lowest via, about 1 fF. The circuit itself leans toward reading 1 by about 10 mV (nominal offset of the tile without the ballast, -6.5 to -10.9 mV), and the ballast brings the mean offset within 5 mV at every corner (Offset, above).

### Edges of the tile

A row of tiles joins by abutment, and two rows stack, straight or one pitch aside. Nothing is drawn above met2, so the other row's RBL and Q can pass over on met3.

| Net | Edge | Where |
|---|---|---|
| VDD | both sides | met1, 0.26 um wide, centred at y = 7.36 um |
| SAE | both sides | met1, 0.26 um wide, y = 7.78 um |
| VSS | both sides | met1, 0.26 um wide, y = 13.52 um |
| VREF | both sides | met1, 0.26 um wide, y = 13.92 um |
| RBL | top | met2, x = 0.95 um |
| VDD, VSS | top | met2, x = 1.80 and 2.42 um, which feed the precharge tile above |
| Q | bottom | met2, x = 1.40 um, clear of the RBL, VDD and VSS lines of a tile below in either stacking |

The seams were checked on a scratch assembly: three tiles side by side under the precharge tiles of both their columns, a second row one pitch aside below them, and another block with the second row straight below, through the kit's KLayout deck on one thread and Magic's full rules. It is clean. Its first run found one thing that a tile alone, or two tiles, do not show: the output NMOS row lies between two n-well bands that run edge to edge, and in a row of tiles its substrate strip had no tap within 15 um (Magic's LU.2). The row now has its own tap (failure note "Substrate strip without a tap in a row of sense tiles").

### Checks and extraction

`signoff/jervale_column.toml` checks the drawn column alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, its extraction, and the bench `column_read`, which reads a 1 and a 0 through the column's own precharge and sense amplifier with RWL, PCHB and SAE from sources. In `signoff/jervale.toml` the column has its layout, so every bench that uses it simulates the extracted netlist, and the wire-estimate capacitors have left `cells/jervale_column.spice`.

Wiring on the amplifier's inner nets, from Magic (capacitance only) on each tile extracted alone, total capacitance of each net to all others:

| Net | Tile before, 30.51 um (fF) | Tile now, 21.37 um (fF) |
|---|---|---|
| DL | 6.79, with its 2 fF ballast | 5.73, with its 1 fF ballast |
| DR | 5.00 | 4.71 |
| OUTL | 5.22 | 6.48 |
| OUTR | 5.18 | 6.02 |
| QI | 4.55 | 5.25 |
| QIB | 5.68 | 4.76 |
| RBL to VREF | 0.153 | 0.113 |

DL and DR carry less. OUTL and OUTR carry more, although their met2 lines are shorter (10.9 um against 12.2 um): each now has stubs to the gates of the Q gate or the OUTR capacitors as well as the output latch, and the rows are packed closer, so the stubs cross more lines. The column's extraction puts 14.8 fF of wiring on RBL.
