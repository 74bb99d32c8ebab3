# Jervale 16 x 16 SRAM macro datasheet

Jervale is a 256-bit static memory, 16 words of 16 bits, on SKY130 at 1.8 V. It does one read or one write in every cycle of a 50 MHz clock and keeps its data with the clock stopped. The bit cell is an 8T cell with its own read port (two NMOS on a separate read bitline), so a read never disturbs the stored value. The macro is self-timed inside the clock's high phase: a write wordline pulse ends itself, and a replica column fires the sense amplifiers. The sense reference VREF is a DC level that the system supplies.

Every figure below says where it comes from: the extracted column (drawn and extracted with Magic, capacitance only) with the control block, decoder, wordline drivers, write drivers and replica column as schematics, the drawn tiles' extractions joined by the typed core level where a row says so, the schematic alone, or the timed model. Nothing here is measured on silicon.

## Block diagram

```
  CLK  WE  A[3:0]  D[15:0]                           VREF
   |    |     |       |                                |
 +-v----v-----v-------v--+       +---------------------v------------------+
 | control               |       | 16 x 16 array of 8T cells              |
 |  input latches        |------>|  row decoder and wordline drivers      |
 |  write pulse timer    |       |  16 columns: precharge, keeper,        |
 |  SAE latch            |<------|  StrongARM sense amplifier, Q latch    |
 +-----------------------+  SAE  |  replica column fires SAE              |
                                 |  write drivers gated by WDEN           |
                                 +---------------------+------------------+
                                                       |
                                                    Q[15:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock; low is precharge, the rising edge starts the access |
| WE | input | 1 writes D into word A, 0 reads word A; sampled at CLK rising |
| A[3:0] | input | word address, sampled at CLK rising |
| D[15:0] | input | write data, sampled at CLK rising in a write |
| Q[15:0] | output | read data, held until the next read; 10 fF load assumed |
| VREF | analog input | sense reference, 0.8 VDD; source impedance at most 5 kOhm; decoupled by 130 fF inside the macro |
| VDD, VSS | supply | 1.62 to 1.98 V |

VREF must come from a source of at most 5 kOhm. Above that, VREF has not recovered from the kick of one read when the next read 20 ns later fires its sense amplifiers. The macro was designed for VREF at 0.8 VDD and was also run at 0.75 and 0.85 VDD at every corner, at -40 and 105 C. At those two levels every read was right, the read of 1 stayed at least 253 mV above VREF and the read of 0 at least 794 mV below it when SAE fired (the read budget is 75 mV on each side), and the access time moved by at most 0.25 ns from its value at 0.8 VDD (Char, extracted). Levels outside 0.75 to 0.85 VDD were not run.

## Operation

CLK low is the precharge phase. The read bitlines are precharged, both write bitlines are held high, the sense amplifiers are reset and the input latches are transparent. CLK rising closes the latches. In a write (WE = 1) the write driver pulls one write bitline of each column low and the selected write wordline pulses for 2.8 to 4.4 ns, ended by an internal delay. In a read (WE = 0) the selected read wordline rises, the replica column times the bitline discharge, and SAE fires the 16 sense amplifiers against VREF once. Q changes only in a read and then holds its value. Precharge starts after CLK falls, once every wordline is low.

Note that the data latches open only in a precharge phase during which WE is high. A write that follows a read therefore needs WE well before CLK, longer than the WE setup of the table below (Setup and hold).

```
 cycle          |<--------- write word 3 -------->|<--------- read word 3 --------->|
                 ________________                  ________________
 CLK    ________|                |________________|                |______________
               tsu |  | th                      tsu |  | th
 WE     ==========X=======================1========X=================0===========X==
 A      ==========X=======================3========X=================3===========X==
 D      ==========X=====================data=======X============don't care========X==
                     ____                            ____
 WWL    ____________|    |____________________________________________________________
                                                     ______
 RWL    ____________________________________________|      |__________________________
                                                          ____________________________
 SAE    _________________________________________________|                   |________
 Q      ==============================old word=============X======word 3============
                                                 |<--tCQ-->|
```

Drive the inputs from flip-flops clocked by CLK: launched 0.3 ns after the edge, as in the whole-macro benches (`macro_rw` at every corner in CI), they meet the hold time and every bit is written and read right. Inputs that change later in the cycle are not covered (Setup and hold).

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock frequency, 50 % duty cycle | | 50 | see below | MHz |
| VREF | 0.75 VDD | 0.8 VDD | 0.85 VDD | V |
| VREF source impedance | | | 5 | kOhm |
| Load on each Q | | 10 | | fF |

Every figure of this datasheet is at 50 MHz unless it says otherwise. The highest clock frequency was searched only at ss, -40 C, 1.62 V, where it is 108 MHz. At ss and 105 C the read access time is 0.4 ns longer, so the limit there is lower, and it was not searched.

## Electrical characteristics

Minimum and maximum are over the five process corners of the table below, each at its own temperature and supply unless a condition says otherwise. A typical figure is at tt, 27 C, 1.8 V.

| Corner | Devices | Temperature | Supply |
|---|---|---|---|
| tt | typical NMOS and PMOS | 27 C | 1.80 V |
| ss | slow NMOS and PMOS | -40 C | 1.62 V |
| ff | fast NMOS and PMOS | 105 C | 1.98 V |
| sf | fast NMOS, slow PMOS (the kit's section sf) | 105 C | 1.62 V |
| fs | slow NMOS, fast PMOS (the kit's section fs) | -40 C | 1.62 V |

The Source column names the netlist and the run of each figure:

- CI: the whole CI run `.ci/run` on a clean clone of commit ed696e6, 2026-12-25; CI of 760ad67 and CI of 1a85eb5 are the whole CI runs on clean clones of those commits, 2026-12-26 and 2026-12-27.
- Char: the characterisation record `doc/characterisation.md` (`make datasheet`), whose every section names its command, date and commit.
- Extracted: the drawn and extracted column, with the control block, decoder, wordline drivers, write drivers and replica column as schematics.
- Schematic: schematic netlists only.

### Timing

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Read access time, read wordline at half swing to valid Q | every corner at -40 and 105 C | 1.401 | 2.16 | 3.481 | ns | CI, extracted (typical from Char) |
| Read access time, stretch goal of the specification (3.5 ns) | as above | | | 3.481 | ns | CI, extracted |
| CLK rising to Q at half swing | ss, -40 C, 1.62 V, 20 ns period | | | 4.02 | ns | Char, extracted |
| SAE to valid Q (the specification asks for at most 1.0 ns) | every corner at -40 and 105 C | 1.03 | | 2.662 | ns | CI, extracted |
| Write wordline pulse at half swing | every corner | 2.759 | | 4.41 | ns | CI, schematic |
| Shortest clock period, 50 % duty cycle | ss, -40 C, 1.62 V | 9.25 | | | ns | Char, extracted |
| Highest clock frequency | ss, -40 C, 1.62 V | | | 108 | MHz | Char, extracted |

The SAE to Q row misses the specification's 1.0 ns at every corner (1.03 ns at best), and it is listed as open. The read access time from the read wordline still meets the specification's 5 ns and the 3.5 ns stretch goal, because the replica fires SAE early in the cycle.

The shortest period was found by bisection on eight cycles that write opposite data to words 0 and 15 and read them back (0xA5C3 and its inverse). At 9.0 ns one of the four reads came back wrong (48 of 64 bits right), and at 8.0 ns two did. The read wordline enable is gated by CLK, so a high phase shorter than CLK to SAE ends a read before the sense amplifiers fire, and we expect that to be the limit here. The waveforms of the failing runs were not examined.

### Setup and hold

Times are from the input crossing half of VDD to CLK crossing half of VDD, on the schematic control block, decoder and drivers (Char). Setup is counted before CLK rising and hold after it, so a negative hold means the input may already change before the edge.

The table is from the characterisation made before the data latches moved into the write columns, and its WE setup does not hold for a write that follows a read: with WE at the table's setup such a write stores the previous data (failing) at tt and at ss, -40 C. It has not been run again on the current netlists.

| Parameter | Min (worst) | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| WE setup | 1.73 | 0.326 | 1.73 | 0.093 | 1.38 | 1.41 | ns |
| WE hold | -0.034 | -0.072 | -0.109 | -0.034 | -0.053 | -0.091 | ns |
| A setup | 0.178 | 0.092 | 0.178 | 0.064 | 0.121 | 0.091 | ns |
| A hold | -0.033 | -0.033 | -0.070 | -0.034 | -0.033 | -0.071 | ns |
| D setup | 0.207 | 0.121 | 0.207 | 0.093 | 0.150 | 0.120 | ns |
| D hold | -0.053 | -0.072 | -0.090 | -0.054 | -0.053 | -0.091 | ns |

The worst column is the largest setup and the largest hold over the corners. WE's setup is set by a write that follows a read: the data latches open only once WE is high, and D must then pass them before CLK rises. A read after a write, or a write after a write, needs far less. Each figure has a resolution of 0.03 ns.

### Supply current and energy

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply power, alternating reads and writes at 50 MHz | tt (the specification allows 250 uW), drawn tiles' extractions joined by the typed core level | | 247.4 | | uW | CI of 1a85eb5 |
| Supply power, alternating reads and writes at 50 MHz | tt, the array core as its own flat extraction (the core as drawn) | | over 250 (failing) | | uW | not run in CI |
| Supply power, alternating reads and writes at 50 MHz | every corner | 195.0 | 247.2 | 313.0 | uW | Char, extracted |
| Energy of a read | every corner, 50 MHz, earlier write drivers | 5.50 | 6.96 | 8.78 | pJ | Char, extracted |
| Energy of a write | every corner, 50 MHz, earlier write drivers | 2.30 | 2.93 | 3.74 | pJ | Char, extracted |
| Standby current of the macro, per bit | ff, 105 C, 1.98 V, clock stopped low, every input low | | | 0.331 | nA | CI, extracted |
| Standby leakage of the array, per bit | ff, 105 C, 1.98 V, bitlines precharged, wordlines low | | | 0.488 | nA | CI, extracted |

The energy of a cycle is the supply energy from one CLK rising edge to the next, so it includes the precharge that follows the access and 20 ns of standby current. It was taken over seven reads and seven writes with 16-bit LFSR data, each read returning the word just written. The two energy rows are from the write drivers before they kept the last data on the latched WE. With those drivers a read cost more than twice a write, because the 16 sense amplifiers fire and every column reading 0 discharges its read bitline most of the way to ground. Now a write's data reach the write bitlines in the precharge before it, inside the read's cycle, so part of a write's energy falls in the read's cycle; the split has not been run again. The 50 MHz power at tt from these runs (247.2 uW) equals the figure of the CI run of ed696e6 for the same schedule.

The 247.4 uW row joins the drawn tiles' extractions through the typed core level, whose wires between tiles are estimates; no CI bench runs the drawn core's flat extraction yet (`core_layout` in `signoff/pending`).

The highest mean power is at ff, 105 C, 1.98 V (313 uW). The specification's 250 uW limit applies at typical only.

### Standby current against temperature

The whole macro with the clock stopped low, every input low and a checkerboard stored draws the currents below from VDD, for all 256 bits (Char, extracted, macro_standby). VREF draws about 3 fA and is not included.

| Corner, supply | -40 C | 0 C | 27 C | 55 C | 85 C | 105 C | Unit |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | no result | 4.76 | 5.04 | 6.24 | 12.5 | 26.5 | nA |
| tt, 1.98 V | 5.72 | 5.76 | 5.93 | 7.39 | 14.3 | 29.1 | nA |
| ff, 1.8 V | no result | no result | 6.18 | 11.3 | 32.9 | 76.2 | nA |
| ff, 1.98 V | no result | no result | 7.14 | 12.8 | 37.5 | 84.8 | nA |

The worst case, ff at 105 C and 1.98 V, is 0.331 nA a bit against the specification's 3 nA (and the CI row gives the same figure). Other input states, such as the clock stopped low after a write with WE high and D at the last data, were not run. Below about 55 C the current hardly changes with temperature. The runs marked "no result" did not finish their operating point: ngspice was still in gmin stepping after 4 to 13 minutes, when they were stopped. They are the cold end at the fast corner and tt at -40 C, 1.8 V, where leakage is lowest, and they were not made again.

![Standby current of the macro against temperature](standby_current.png)

Standby current of the whole macro, from the standby runs of `python3 characterise/run.py` on 2026-12-25 (the record names the commit), extracted column with schematic periphery, drawn by `doc/plots.py`.

### Read access time against temperature

| Corner, supply | -40 C | 27 C | 105 C | Unit |
|---|---|---|---|---|
| tt, 1.8 V | 1.96 | 2.16 | 2.36 | ns |
| ss, 1.62 V | 3.07 | 3.28 | 3.48 | ns |
| ff, 1.98 V | 1.40 | 1.56 | 1.75 | ns |
| sf, 1.62 V | 2.57 | 2.67 | 2.79 | ns |
| fs, 1.62 V | 2.61 | 2.81 | 3.03 | ns |

The access time is the later of a read of 1 and a read of 0 of row 15, from the read wordline at half swing to valid Q (Char, extracted, read_access). Their extremes (1.40 and 3.48 ns) equal the CI row's (1.401 and 3.481 ns).

![Read access time against temperature at the five corners](access_time.png)

Read access time from the access runs of `python3 characterise/run.py` on 2026-12-25 (the record names the commit), extracted column with schematic periphery, drawn by `doc/plots.py`.

### Bit cell and sense amplifier

| Parameter | Condition | Min | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Hold SNM, mean minus three sigma of 30 samples | every corner at 1.62 V, -40 and 105 C | 466.8 | 634.5 | at least 200 | mV | CI, schematic cell |
| Write margin, write bitline voltage that flips the cell, mean minus three sigma of 30 samples | every corner at 1.62 and 1.98 V, -40 and 105 C | 560.5 | 1264.4 | at least 150 | mV | CI, schematic cell |
| Sense-amplifier input offset, sigma of 30 samples, no trim | every corner | 4.91 | 6.98 | at most 10 | mV | CI, extracted column alone |
| Sense-amplifier input offset, mean of 30 samples | every corner | -6.11 | 0.46 | -15 to 15 | mV | CI, extracted column alone |
| VREF away from its level at the second of two reads 20 ns apart, 5 kOhm source | every corner | 3.61 | 4.66 | at most 2 | mV | CI, extracted |
| One cell's read current over the keeper's, RBL at VREF, mean minus three sigma | every corner | 20.7 | 48.8 | at least 2 | | CI, extracted |

The VREF recovery misses its limit on the extracted column at every corner, because of coupling from RBL to VREF in the drawn sense amplifier tile (the attempts are recorded with the design's failure notes). Until it is mended, a second read 20 ns after the first sees VREF up to 4.7 mV low, which the 75 mV read margin absorbs, and every whole-macro read back in CI was right at every corner (512 of 512 bits). A metal ballast on one internal node of the tile centres the mean sense offset, which was -22 to -29 mV before it.

![Hold butterfly of 30 samples at the worst corner](hold_butterfly.png)

Hold butterflies of 30 mismatch samples of the schematic cell at fast NMOS, slow PMOS (kit sf), -40 C, 1.62 V, the worst corner of the hold SNM row, with the largest squares of the worst sample drawn. From the butterfly run of `python3 characterise/run.py` on 2026-12-25 (hold_snm), drawn by `doc/plots.py`.

![Sense-amplifier offset histogram at ff](sense_offset_histogram.png)

Input offset of 30 mismatch samples of the sense amplifier in the extracted column at ff, 105 C, 1.98 V, from `signoff sim characterise/jervale_characterise.toml sense_offset --corner ff --samples 30 -j 3` on 2026-12-25, on the work tree of commit 21aaa49 (after the ballast), drawn by `python3 doc/plots.py charts`, which takes the run's `values.csv` as `--offsets` and checks the samples' sigma against it.

### Output timing from the model

The timed SystemVerilog model (`doc/model.md`) composes CLK to Q from block runs at each corner, and its read access time agrees with the transistors' within 1.1 % at every corner. Its figures (Source: model, Icarus, parameters from the `model_check` runs of the CI run of ed696e6):

| Parameter | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| CLK rising to valid Q | 2.652 | 3.838 | 2.176 | 3.428 | 3.196 | ns |
| CLK rising to the first change of Q (output hold) | 2.413 | 3.527 | 1.937 | 3.090 | 2.928 | ns |
| Standby leakage per bit | 0.019 | 0.015 | 0.410 | 0.647 | 0.015 | nA |

At the temperature ends of the slow and fast corners the window is wider: `model_check` at ss, 105 C gives valid Q 4.194 ns after CLK, and at ff, -40 C the first change of Q 1.630 ns after CLK (`signoff sim signoff/jervale.toml model_check --corner ss --at temp=105` and `--corner ff --at temp=-40`, 2026-12-25, with the circuits of commit e64e370, which the CI run keeps). A register that samples Q must therefore do so at least 4.194 ns after CLK rising, and Q keeps its old value for at least 1.630 ns after CLK rising. The self-test bench and the flow's SDC use these two figures. The whole-macro transistor run at ss, -40 C, 1.62 V in the timing table (4.02 ns from CLK to the last Q at half swing) is 0.18 ns later than the model's 3.838 ns there. The model's block run now carries all 16 row drivers on the wordline enables, which closed about a third of the gap, and the rest is not yet traced, so a user should allow for the larger figure. The model's leakage per bit sums the blocks separately and is not the whole-macro figure of the standby table.

## Layout

| Item | Size |
|---|---|
| Bit cell | 3.60 x 2.89 um, 10.40 um2 |
| Column (16 cells, dummy cell, precharge and keeper, sense amplifier) | 7.20 x 85.94 um, 618.8 um2 |
| Sense amplifier tile | 7.20 x 30.51 um, two column pitches |

Only one column is drawn. The control block, decoder, wordline drivers, write drivers and replica column are not drawn yet, so the macro's area is not known. Because the sense amplifier is two column pitches wide, an array of columns will need its amplifiers in two rows.

![Drawn column](layout_column.png)

The drawn column from `build/gds/jervale_column.gds` (`make layout`), sense amplifier at the bottom, precharge and keeper above it, and the dummy cell and 16 cells on top, drawn by `doc/plots.py layout`.
