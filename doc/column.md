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

Behind the latch, two NAND2 gates hold the result: QI = NAND(OUTL, QIB) and QIB = NAND(OUTR, QI). While SAE is low both OUT nodes are high and the pair holds its bit. A read of 1 pulls OUTL down and raises QI, a read of 0 pulls OUTR down and raises QIB, and Q is an inverter on QIB. The devices have a nominal threshold, because hvt PMOS devices in the old set and reset path turned on only late in the fall of OUTR at ss and at fast NMOS, slow PMOS, both at -40 C. Each PMOS that sits off with a low drain in standby is 0.25 or 0.5 um long, because at 0.15 um such devices took the 16 amplifiers to 2.7 uA at ff, 105 C. The NMOS driven by OUTL or OUTR sits at the foot of its stack, so that its gate load is the same whatever bit is stored.

| Node | Loads |
|---|---|
| OUTL, OUTR | the other side of the latch, one NAND2 of the output latch (0.8/0.25 PMOS, 0.5/0.15 NMOS) |
| QI, QIB | each other, and the Q inverter (1.5/0.25, 0.84/0.15) on QIB |
| Q | 10 fF in read_access |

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

Offset from `benches/sense_offset.sp` on the column's own RBL, 30 samples, schematic. The design before this change gave 5.26 mV at slow NMOS, fast PMOS on this bench. Only the tt row was run on the netlist as it stands. The other rows were run with the same StrongARM core and tail but an earlier sizing of the devices that load OUTL and OUTR (0.15 um PMOS of 1.0 or 0.6 um and NMOS of 0.84 or 0.5 um in the output latch, and a NAND gate on OUTL and OUTR that has since been removed), so they must be run again.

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

`benches/read_access.sp` reads row 15 of two columns at once, one storing 1 over fifteen 0s and one storing 0 over fifteen 1s, so leakage from the other cells never helps either read. The row driver, control block and dummy wordline are the real cells, started by one CLK edge with word 15 at the address inputs. Row 15's RWL also carries 14 more cells and their wire, and SAE carries 14 more sense amplifiers, so the loads match a full macro. Each Q drives 10 fF. The post-processor (`measure/read_access.py`) takes the access time from RWL15 at half swing to the last entry of Q into the 10 % band of its final rail, and fails if either column reads the wrong value.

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

`layout/jervale_column.py` places three tiles, drawn with `klayout.db`, one above the other: the sense amplifier (`layout/sense.py`) at the bottom, the precharge and keeper (`layout/precharge.py`) above it, and the stack of the dummy cell and cells 0 to 15 (`layout/jervale_bitcell.py`) on top. RBL, VDD and VSS run on met2 at the same x in every tile, so the tiles join by abutment. WBL and WBLB end at the top of the stack, the wordlines at its left edge, and PCHB, SAE, VREF and Q run on met1 across the periphery. Each tile's port labels are repeated in the top cell. `make layout` writes `build/gds/jervale_column.gds`, which is never committed.

| Item | Size |
|---|---|
| Bit cell | 3.60 x 2.89 um, 10.40 um2 |
| Cell stack, dummy and 16 cells | 3.60 x 49.13 um |
| Precharge and keeper | 3.60 x 6.30 um |
| Sense amplifier | 7.20 x 30.51 um |
| Column | 7.20 x 85.94 um, 619 um2 |

The bit cell sets the pitch of the array at 3.6 um, but the sense amplifier is two pitches wide, because its input pair is drawn as a 2 x 2 common-centroid quad (each device as two 1.25/1.0 fingers, DL-XMIL-TAIL-XMIR-DR over DR-XMIR-TAIL-XMIL-DL) with a shorted dummy at each end of both rows. In the macro, amplifiers of neighbouring columns would therefore sit in two rows. DL and DR, and OUTL and OUTR, run on met2 lines mirrored about the tile's centre line, with no other net between them, and VSS has a second line mirroring its first. The gate levels of the quad put a VSS line between the RBL and VREF stubs, and VREF's met2 line keeps to the side away from RBL (`doc/failures/vref_layout_coupling.md`).

`signoff/jervale_column.toml` checks the drawn column alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, its extraction, and the bench `column_read`, which reads a 1 and a 0 through the column's own precharge and sense amplifier with RWL, PCHB and SAE from sources. In `signoff/jervale.toml` the column has its layout, so every bench that uses it simulates the extracted netlist, and the wire-estimate capacitors have left `cells/jervale_column.spice`.

The extraction (`signoff extract` of the column at commit dd041bd, Magic, capacitance only) puts 15.5 fF of wiring on RBL, against the 10 fF that was estimated, and about 5 fF on each of DL, DR, OUTL, OUTR, QI and QIB. The replica column has no layout, so its bitline carries the same 15.5 fF, all taken to ground, and a sense amplifier held in reset as the input load that a data column's RBL sees.
