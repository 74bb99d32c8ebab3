# Column, replica and sense path

A column stacks 16 bit cells and one dummy cell on a shared read bitline (RBL). RBL is precharged to VDD while PCHB is low and held there by a weak keeper. A read raises one RWL, and RBL falls only when the selected cell stores 0. When SAE rises, a StrongARM latch compares RBL with the DC reference VREF, and a small latch behind it holds Q until the next read. The replica column is built from the same cells, and its dummy cell discharges the replica RBL on every read. The replica inverter turns that fall into SAE_RAW, and the control block latches it as SAE.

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
| SAE_RAW | Rises once the replica RBL falls below about 0.42 VDD (0.38 to 0.46 VDD over the corners) |
| VREF | DC at 0.8 VDD, fed through 10 kOhm and decoupled inside the macro |

The column's dummy cell has RWL tied to VSS and is held at QB low by its own write port (WWL and WBL at VDD, WBLB at VSS), so its read port only loads RBL. The 16 replica cells are held the same way. The replica's discharging cell is held at QB high (WBL at VSS, WBLB at VDD), so its read port conducts whenever RWLD is high.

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

The input pair is 8/0.5 and the latch devices 4/0.5, because the latch's mismatch dominated the offset with small devices. The tail is split in two. A weak 0.84/0.5 device turns on with SAE, so the input pair works at low overdrive and builds up a clear difference before the latch takes over. A 2.0/0.15 device joins about 100 ps later, through two inverters, and speeds up regeneration. With a single strong tail the pair ran at about 1 V overdrive and the offset sigma reached 18.7 mV at ff, and with the weak tail alone SAE to Q took about 1.2 ns at tt.

Behind the StrongARM outputs a small latch holds Q. OUTL falling raises SET, which pulls QIB low for a 1, and OUTR falling pulls QIB high through a PMOS for a 0. A weak inverter pair holds QIB while SAE is low, and Q is buffered from QIB.

The amplifier has a systematic offset, mostly from kickback through the input gates onto the lightly loaded RBL. The specification judges sigma, and the systematic part is small against the bitline margins below. A positive offset means RBL must sit that far above VREF to read as 1.

| Corner | Offset mean (mV) | Offset sigma (mV) |
|---|---|---|
| tt | 20.6 | 4.2 |
| ss | -4.8 | 3.6 |
| ff | 51.5 | 4.9 |
| fast NMOS, slow PMOS (sf) | 8.0 | 4.2 |
| slow NMOS, fast PMOS (fs) | 2.9 | 3.8 |

These come from `benches/sense_offset.sp` with 30 samples, and every corner is inside the 6 mV budget. Note that the estimates move by more than their sampling error when only the order of devices in the netlist changes (tt gave 2.6 mV before the file was reordered), because each instance then draws different mismatch. A 4/0.5 input pair gave 5.8 mV at tt and 6.5 mV at ff, so the pair stays at 8/0.5.

## Reference level and read margins

VREF is 0.8 VDD, which leaves a read of 1 about 360 mV above VREF when SAE fires. The replica inverter trips near 0.42 VDD, so by the time SAE rises the RBL of a column reading 0 has fallen far below VREF. To check a weak data cell against a strong replica cell, read_access prints `read0_weak_factor`: how many times slower than the replica a data cell could discharge and still be six offset sigmas (36 mV) below VREF when SAE reaches half swing. A cell 3 sigma weak against a replica 3 sigma strong discharges at most 1.5 times slower (from the spread above at fs), and the factor is above 4 at every corner run so far.

| Corner and temperature | Access, read 1 (ns) | Access, read 0 (ns) | RWL to SAE (ns) | Read 1 margin (mV) | Read 0 margin (mV) | read0_weak_factor |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.35 | 1.58 | 0.71 | 364 | 1385 | 5.16 |
| tt, 105 C | 1.49 | 1.66 | 0.76 | 369 | 1300 | 4.57 |
| ss, -40 C | 2.15 | 2.89 | 1.12 | 326 | 1254 | 4.26 |
| ss, 105 C | 2.22 | 2.62 | 1.15 | 329 | 1178 | 4.46 |
| slow NMOS, fast PMOS (fs), -40 C | 1.76 | 2.35 | 0.94 | 328 | 1232 | 4.22 |
| slow NMOS, fast PMOS (fs), 105 C | 1.91 | 2.30 | 0.99 | 330 | 1150 | 4.31 |

The margins are taken when SAE reaches half swing. Most of the read is spent after SAE: SAE to Q is about 0.6 to 0.9 ns at tt and up to 1.8 ns at ss, against a budget of 0.3 ns typical and 0.7 ns worst. A read of 0 is the slower one because the 16 amplifiers fire together and pull VREF down through their input gates (from 1.30 V to about 0.75 V at slow NMOS, fast PMOS and 105 C), which starves the VREF side of the pair just when it has to pull OUTR down. VREF then recovers through its 10 kOhm source with a time constant of several ns. Raising the replica inverter's trip point would fire SAE earlier and cut the RBL swing, and the factor above shows there is room for it.

## Read access testbench

`benches/read_access.sp` reads row 15 of two columns at once, one storing 1 over fifteen 0s and one storing 0 over fifteen 1s, so leakage from the other cells never helps either read. The row driver, control block and dummy wordline are the real cells, started by one CLK edge with word 15 at the address inputs. Row 15's RWL also carries 14 more cells and their wire, and SAE carries 14 more sense amplifiers, so the loads match a full macro. Each Q drives 10 fF. The post-processor (`measure/read_access.py`) takes the access time from RWL15 at half swing to the last entry of Q into the 10 % band of its final rail, and fails if either column reads the wrong value.

## Standby leakage

`benches/array_leakage.sp` holds two copies of the 16 columns and the replica, one with every cell at 1 and one with every cell at 0, in standby (PCHB, SAE and every wordline low, write bitlines held at VDD through 1 kOhm). Currents are averaged from 10 to 20 ns of a transient that starts from the stored states. The group split comes from one extra column built from its leaf cells with a supply for each group, scaled by 16. With the flavours chosen by the DOE, at ff, 105 C and 1.98 V:

| Group | All 1 (nA) | All 0 (nA) |
|---|---|---|
| Cells, including write bitline leakage | 37.1 | 20.6 |
| Precharge and keeper | 2.8 | 56.5 |
| Sense amplifiers | 8.1 | 8.1 |
| Replica | 1.4 | 1.4 |
| Whole array | 49.4 | 86.6 |

The worse state gives 0.34 nA a bit against the 3 nA limit. Most of the all-0 current is the lvt read access device (MRA) leaking RBL down while the precharge device holds it up.
