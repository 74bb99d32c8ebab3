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
| VREF | DC at 0.8 VDD, fed through 10 kOhm and decoupled inside the macro |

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

The input pair is 2.5/1.0 and the latch NMOS pair 1.0/0.5, with minimum 0.42/0.5 latch PMOS devices. A single weak tail (0.42/1.0) turns on with SAE, so the input pair integrates at low overdrive for about half a nanosecond before the latch regenerates. That long integration divides the latch mismatch down far enough that the small latch costs little offset, and it is what allowed the latch to shrink from 4/0.5. The reset PMOS devices return OUTL, OUTR, DL and DR to VDD while SAE is low.

Behind the StrongARM outputs a small latch holds Q. OUTL falling raises SET, which pulls QIB low for a 1, and OUTR falling pulls QIB high through a PMOS for a 0. A weak inverter pair holds QIB while SAE is low, and Q is buffered from QIB.

The amplifier has a systematic offset, mostly from kickback through the input gates onto the lightly loaded RBL. The specification judges sigma, and the systematic part is small against the bitline margins below. A positive offset means RBL must sit that far above VREF to read as 1.

| Corner | Offset mean (mV) | Offset sigma (mV) |
|---|---|---|
| tt | -7.5 | 4.23 |
| ss | -10.1 | 4.14 |
| ff | -2.7 | 4.47 |
| fast NMOS, slow PMOS (sf) | -7.7 | 4.23 |
| slow NMOS, fast PMOS (fs) | -10.0 | 4.16 |

These come from `benches/sense_offset.sp` with 30 samples (schematic), and every corner is inside the 6 mV budget. Note that the estimates move by more than their sampling error when only the order of devices in the netlist changes, because each instance then draws different mismatch.

The sense amplifier must not remember the last read. With DL and DR left to charge through the latch NMOS devices, they settle near VDD less a threshold at a level that depends on the last decision, and after a read of 0 the trip point moved by more than 40 mV. With DL and DR reset to VDD, both histories read 0 at 20 mV below VREF and 1 at 10 mV below it (`benches/sizing/run_history.sh`: two SAE cycles at tt, the first at RBL 0.3 V or VDD and the second near VREF, no mismatch).

## Read energy

The column draws its read energy mostly from the StrongARM nodes (OUTL, OUTR, DL, DR and the tail, charged back to VDD at every reset) and from the RBL of a column reading 0. Both scale with gate area, so the sizes above are the smallest that keep the offset sigma near 4.5 mV at every corner. The replica now times SAE earlier, which cuts the RBL swing of a column reading 0. The figures below are the supply power of the 16 columns in the whole macro at tt, for alternating reads and writes at 50 MHz, from a deck that gives each block group its own supply (`benches/power_split.py`, schematic). Other blocks changed between the runs, so only the column figure is compared.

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

VREF is 0.8 VDD, which leaves a read of 1 about 330 mV above VREF when SAE fires. The replica inverter trips near 0.48 VDD at tt, and its two cells discharge the replica RBL twice as fast as one data cell discharges its RBL, so SAE rises well before a column reading 0 reaches ground. To check a weak data cell against a strong replica cell, read_access prints `read0_weak_factor`: how many times slower than the replica pair a data cell could discharge and still be six offset sigmas (36 mV) below VREF when SAE reaches half swing. A cell 3 sigma weak against a replica 3 sigma strong discharges at most 1.5 times slower (from the spread above at fs), and the factor is at least 2.91 at every corner.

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

The margins are taken when SAE reaches half swing (schematic, `benches/read_access.sp`). Most of the read is spent after SAE, because the weak tail integrates for about 0.5 ns at tt and longer at ss. A read of 0 is the slower one because the 16 amplifiers fire together and pull VREF down through their input gates, which starves the VREF side of the pair just when it has to pull OUTR down. VREF then recovers through its 10 kOhm source with a time constant of several ns. The RBL of a column reading 0 still falls most of the way to ground after SAE, because RWL ends only after the SAE latch and the row driver have switched. Ending RWL sooner after SAE would be the next cut in bitline energy.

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
