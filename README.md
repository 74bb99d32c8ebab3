# Jervale

Jervale is a 256-bit SRAM macro, 16 words of 16 bits, built from 8T cells on SKY130 at 1.8 V. It is the packet and coefficient buffer of a low-power sub-GHz radio, where it replaces a bank of standard-cell flip-flops. The macro does one read or one write in each cycle of a 50 MHz clock. Its headline figure is read access time, and standby leakage comes next, because the buffer holds its data through every sleep interval.

The datasheet for users of the macro is `doc/datasheet.md`. Its figures outside CI come from `make datasheet` and are recorded in `doc/characterisation.md`.

The cell's separate read port (MRD under MRA) never disturbs the stored value, so the storage latch is sized for hold and write alone. Every length in the cell was fixed from leakage and write sweeps first (`doc/cell_sizing.md`). The threshold flavour of each of its six NMOS devices (nfet_01v8 or nfet_01v8_lvt) was then chosen by a statistical design of experiments solved by integer programming, after "Statistical DOE-ILP Based Power-Performance-Process (P3) Optimization of Nano-CMOS SRAM", sections 3 and 5 (`doe/`, report in `doc/threshold_assignment.md`).

```
 CLK WE A[3:0] D[15:0]               VREF (DC from the testbench)
  |   |    |      |                    |
  v   v    v      v                    |
 +-----------------+   WWLEN, RWLEN   +---------------------------------------------+
 | jervale_ctrl    |----------------->| decoder -> wldrv x16     WWL[15:0] -------> |
 | input latches,  |   PCHB, WDEN     | (2 x 2:4 NAND            RWL[15:0] -------> |
 | phase timing,   |----+             |  predecode)  dummywl -> WLOFF               |
 | SAE latch       |<-+ |             +---------------------------------------------+
 +-----------------+  | |    +------------+  +------------+       +-----------------+
   ^      ^ WLOFF     | +--->| column 0   |  | column 1   |  ...  | replica column  |
   |      +-----------|------| 16 cells   |  |            |       | 16 + 2 dummy    |
   | SAE_RAW          |      | dummy cell |  |            |       | RBL -> repinv   |
   +------------------|------| rblpre,    |  |            |       |  -> SAE_RAW     |
                      SAE    | sense      |  |            |       +-----------------+
                             +-----+------+  +-----+------+
                                   |  ^           |  ^
                           Q[0] <--+  +-- wdrv 0 (WBL, WBLB), gated by WDEN
```

## Results

The column (16 cells, the dummy cell, precharge and keeper, and the sense amplifier), the row tile (row select and both wordline drivers), the write column (data latch and write driver) and the replica column are drawn, and every bench that uses one of them simulates its extracted netlist (Magic, capacitance only). The typed core level (`cells/jervale_core.spice`) joins the tiles' extractions, so the wires between tiles are still estimates there, and the control block, the two predecoders and the dummy wordline are schematics with estimated wire loads and junction areas. signoff labels a figure "on the schematic" whenever any block of its bench is a schematic, so the whole-macro rows carry that label although their columns, row tiles, write columns and replica are extractions. The two sense-offset rows, marked without it, ran the extracted column alone. Rows of the bit cell alone (hold SNM, write margin) and of the keeper are schematic. The table is signoff's `spec/table.md` of the run named under it, typed into this page by `doc/update_readme.py`.

<!-- results begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read back by the whole macro, 512 bit reads | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Checkerboard and inverse written and read back by the whole macro, every corner | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Read access time, read wordline at half swing to valid sense output | at most 5 | 3.434 | ns | ss temp=105 | 1.391 | 3.434 | met on the schematic |
| Read access time, stretch goal | at most 3.5 | 3.434 | ns | ss temp=105 | 1.391 | 3.434 | met on the schematic (stretch) |
| Hold static noise margin at 1.62 V, mean minus three sigma, schematic cell | at least 200 | 466.81 | mV | sf temp=-40 vdd=1.62, 3sigma of 30 samples | 466.81 | 634.5 | met on the schematic |
| Write margin, write-bitline voltage that flips the cell, mean minus three sigma, schematic cell | at least 150 | 560.48 | mV | fs temp=-40 vdd=1.62, 3sigma of 30 samples | 560.48 | 1264.4 | met on the schematic |
| Sense-amplifier input offset sigma, no trim, extracted column | at most 10 | 6.0294 | mV | ff, sigma of 30 samples | 5.1819 | 6.0294 | met |
| Standby leakage of the array per bit, bitlines precharged, wordlines low | at most 3 | 0.49856 | nA | ff | 0.49856 | 0.49856 | met on the schematic |
| Standby leakage of the array per bit, stretch goal | at most 1.5 | 0.49856 | nA | ff | 0.49856 | 0.49856 | met on the schematic (stretch) |
| Supply power, alternating reads and writes at 50 MHz | at most 250 | 247.42 | uW | tt | 247.42 | 247.42 | met on the schematic |
| Model access time against the transistors' at the same corner | at most 10 | 0.84582 | % | tt | 0.01149 | 0.84582 | met on the schematic |
| March C- controller, self-checking testbench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd, routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack over the slow and fast corners, 5 % derate | at least 0 | 10.906 | ns | tt | 10.906 | 10.906 | met |
| Worst hold slack over the slow and fast corners, 5 % derate | at least 0 | 0.207 | ns | tt | 0.207 | 0.207 | met |
| Every wordline below 10 % of VDD before a write bitline rises or a latch output moves | at least 0 | 8.436 | ns | ss | 8.436 | 8.857 | met on the schematic |
| SAE rises exactly once in a read cycle | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| Self-timed write wordline pulse at half swing, inside the high phase | at most 5 | 4.433 | ns | sf | 2.768 | 4.433 | met on the schematic |
| The four cells written through the control block and drivers hold their data | at least 4 | 4 | cells | tt | 4 | 4 | met on the schematic |
| How many times slower than the replica a data cell may discharge and still lie 75 mV (six sigmas at the 10 mV limit and 15 mV of mean offset) below VREF at SAE | at least 1.7 | 3.035 | x | fs temp=105 | 3.035 | 4.227 | met on the schematic |
| SAE at half swing to the later of a read of 1 and a read of 0 valid at Q | at most 1 | 2.519 | ns | ss temp=105 | 0.9619 | 2.519 | missed on the schematic |
| Sense-amplifier input offset, mean of 30 samples, on the column's own RBL | at least -15, at most 15 | 5.7729 | mV | ff, mean of 30 samples | -4.1827 | 5.7729 | met |
| VREF away from its settled level as the second of two reads 20 ns apart fires SAE, worse of an all-0 and an all-1 first word | at most 2 | 2.232 | mV | ff | 1.571 | 2.232 | missed on the schematic |
| Both words of each back-to-back pair read right, 64 bit reads | at least 64 | 64 | bits | tt | 64 | 64 | met on the schematic |
| Standby current of the whole macro per bit, clock stopped, checkerboard stored | at most 3 | 0.30764 | nA | ff | 0.30764 | 0.30764 | met on the schematic |
| Standby leakage per bit in the timed model, summed from the block runs at the corner | at most 3 | 0.50371 | nA | sf | 0.015581 | 0.50371 | met on the schematic |
| One selected cell's read current over the keeper's, RBL at VREF, every sample | at least 5 | 22.358 | x | fs sample 22 | 22.358 | 46.896 | met on the schematic |
| One selected cell's read current over the keeper's, RBL at VREF, mean minus three sigma | at least 2 | 20.657 | x | fs, 3sigma of 30 samples | 20.657 | 48.838 | met on the schematic |
| RBL held by the keeper against 17 cells storing 0, precharge off, above VREF plus the 75 mV sense margin, every sample | at least 0 | 248.16 | mV | sf sample 10 | 248.16 | 320.8 | met on the schematic |
| Supply power, alternating reads and writes at 50 MHz, goal for the drawn macro | at most 200 | 247.42 | uW | tt | 247.42 | 247.42 | missed on the schematic (stretch) |
| Read access time, goal for the drawn macro | at most 3 | 3.434 | ns | ss temp=105 | 1.391 | 3.434 | missed on the schematic (stretch) |

Run: whole CI (.ci/run) on a clean clone of commit 7fb5ecc with an empty HOME, 2026-12-27, 8 cores, 61.9 minutes, SIGNOFF PASS for the five tile and core configurations and SIGNOFF OPEN for signoff/jervale.toml.
<!-- results end -->

Every drawn tile passes its own configuration, with zero DRC errors in KLayout and Magic, an LVS match and one row at every corner: the column (`signoff/jervale_column.toml`, a 1 and a 0 read through its own precharge and sense amplifier, with its layout fault caught), the row tile (`jervale_rowtile.toml`, four wordline cases, with its layout fault caught), the write column (`jervale_wcol.toml`, a 1 and a 0 written through its latch) and the replica column (`jervale_replica.toml`, RWLD to SAE_RAW within 0.1 to 1.6 ns). Signoff's decks leave out three of the kit's rules, implant enclosure of diffusion and tap (nsd.5a, psd.5a) and p+ tap to n-well space (diff/tap.11); `make implants` finds none of them broken in these tiles or the core in the CI run below. The array core assembled from the tiles (`jervale_core.toml`, 73.70 x 106.05 um) passes DRC, LVS and a write and read of two words with opposite data at every corner, but the whole-macro rows do not simulate its flat extraction yet (`signoff/pending`, `core_layout`). In `signoff/jervale.toml` the timed model agrees with the transistors' access time within 1.0 % at every corner (`doc/model.md`), the March C- self-test controller passes its testbench around the model, its reset test and the stock OpenROAD flow (`doc/bist.md`), and the three planted faults are caught. Supply power is 247.4 uW at tt on the drawn tiles' extractions joined by the typed core level in the CI run below, under the 250 uW limit and over the 200 uW goal (`doc/power.md`); on the drawn core's flat extraction supply power at tt is over the 250 uW limit (failing), and no bench of CI runs that netlist yet (`core_layout`). Two rows are still missed, `sae_to_q` (2.52 ns at ss 105 C) and `vref_recovery` (2.23 mV at ff, 2.12 mV at fs), after the attempts recorded in `doc/sae_to_q_attempts.md` and `doc/failures/vref_layout_coupling.md`. They stand in `signoff/pending`, so the run ends SIGNOFF OPEN and nothing is signed off yet. Design findings that fail no row are listed under Known limitations below.

## Known limitations

These findings fail no row and are not mended yet.

- A column reading 0 still discharges RBL most of the way to ground before RWL ends. Ending RWL sooner was measured and bought nothing (`doc/power.md`), because RBL is already near 0.4 V when SAE rises. Firing SAE sooner would help both energy and access: with the drawn replica a read of 0 keeps a weak-cell factor of 3.0 at worst (3.035 at fs, 105 C, in the CI run of 760ad67) against the 1.7 it needs.
- The sense amplifier tile is two column pitches wide (7.2 um), so the core holds its amplifiers in two rows, even and odd columns.
- The model's CLK to valid Q at ss, -40 C is 3.838 ns against 4.02 ns from the whole macro on transistors (`doc/characterisation.md`). Carrying all 16 row drivers on the enables closed a third of the gap, and the rest is not traced. The row `model_agreement` judges access from RWL, which agrees within 1.0 % (run below). The CLK to Q figures are from the netlists before the periphery tiles were drawn.
- `read_access` and `model_check` run the other cells of row 15 storing 1, the state with the longer access time. With them storing 0, `read0_weak_factor` is 4.6 to 7.5 % lower (2.96 against 3.10 at ss 105 C, in scratch copies of the signoff decks), still above the row's 1.7; CI does not run that state (`doc/failures/read_access_load_state.md`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock; low is precharge, rising edge starts the access |
| WE | input | 1 writes D into word A, 0 reads word A; sampled at CLK rising |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read; 10 fF load assumed |
| VREF | analog input | sense reference, 0.8 VDD; source impedance at most 5 kOhm, decoupled by 130 fF inside the macro |
| VDD, VSS | supply | 1.62 to 1.98 V |

Inputs may change 0.3 ns after CLK rises, as a flip-flop clocked by CLK launches them. The 5 kOhm limit on VREF's source comes from the back-to-back read case (`vref_recovery`): above it, VREF has not returned from the previous read's kick when the next read fires.

## Layout

| Item | Size |
|---|---|
| Bit cell | 3.60 x 2.89 um, 10.40 um2 |
| Column pitch of the array | 3.60 um (the bit cell's width) |
| Sense amplifier tile | 7.20 x 21.37 um, 153.9 um2, two column pitches |
| Drawn column (cell stack, precharge, sense amplifier) | 7.20 x 76.80 um, 553.0 um2 (signoff's `jervale_column.area_um2`) |
| Row tile (row select, WWL and RWL drivers) | 12.50 x 2.89 um, 36.1 um2 |
| Write column (data latch, write driver) | 3.60 x 7.88 um, 28.4 um2 |
| Replica column | 3.60 x 106.05 um, 381.8 um2 |
| Array core (row tiles, write row, 16 columns with the sense tiles in two rows, replica) | 73.70 x 106.05 um, 7,815.9 um2 (signoff's `jervale_core.area_um2`), 30.5 um2 a bit |

`make layout` writes every tile's GDS under `build/gds/` from the `klayout.db` scripts in `layout/`, one script a tile. Small pictures are `doc/layout_bitcell.png`, `doc/layout_sense.png`, `doc/layout_column.png`, `doc/layout_rowtile.png`, `doc/layout_wcol.png`, `doc/layout_replica.png` and `doc/layout_core.png`, and `doc/column.md`, `doc/row_tile.md`, `doc/write_column.md`, `doc/replica_column.md` and `doc/core.md` describe the drawings.

## Design in brief

| Item | Choice |
|---|---|
| Cell | pull-ups pfet_01v8 0.42/0.5, pull-downs 0.42/0.5, write access 0.42/0.25, read stack 0.42/0.15 (W/L in um) |
| Flavours from the DOE | MNL lvt, MNR nfet_01v8, MAL nfet_01v8, MAR lvt, MRD nfet_01v8, MRA lvt |
| Reference | VREF = 0.8 VDD from the testbench through 5 kOhm, decoupled by 130 fF of gate oxide in the macro |
| Sense amplifier | StrongARM, 2.5/1.0 input pair drawn as a common-centroid quad, 0.42/0.5 tail, TAIL reset to VDD, NAND2 output latch, Q driven by a copy of the output NAND2 on OUTL, VREF shielded from RBL by VSS |
| Replica | two discharging cells, inverter tripping near 0.48 VDD at tt, RWLD from a driver twice a row driver's size |
| Write drivers | feet on the latched WE (WDEN), so the bitlines take a write's data in the precharge before it and keep the last data through reads |
| Write pulse | self-timed, 2.8 to 4.4 ns over the corners |

The cycle, the interlocks and the block ports are described in `doc/periphery.md` and `doc/column.md`.

## Running it

Two commands set up and check the project on a fresh machine with the tools below:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` regenerates the typed-out netlists and stimuli and checks that they equal the committed ones, runs the unit tests of the DOE flow and of every measurement (`tests/`, `doe/tests/`), draws every tile, checks the three implant and tap rules that signoff's decks leave out (`make implants`), prints the open items in `signoff/pending`, and then runs `signoff run` whole on each drawn tile's configuration and the core's (`signoff/jervale_column.toml`, `jervale_rowtile.toml`, `jervale_wcol.toml`, `jervale_replica.toml`, `jervale_core.toml`) and on `signoff/jervale.toml`. CI (`.ci/run`) installs what is missing and calls `make test`.

| Target | What it does |
|---|---|
| `make sim` | the whole macro's march at typical, printing the bits read back right |
| `make test` | everything CI runs |
| `make test-unit` | the Python tests alone |
| `make layout` | every drawn tile, under `build/gds/` |
| `make implants` | the kit's nsd.5a, psd.5a and diff/tap.11 on every drawn tile and the core (`layout/implant_check.py`), which neither of signoff's decks holds; fails on any violation |
| `make crossings` | each block's shortest bench at the corner crossings that CI leaves out, recorded in `doc/crossings.md` (outside CI) |
| `make doe` | the DOE-ILP flow on the sized cell, then applies its choice to `cells/jervale_bitcell.spice` (6.5 minutes with its default of two ngspice processes; not timed with more) |
| `make bist` | the March C- controller against the timed model with every planted memory fault, and its reset test, in Icarus |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, work folder under `build/bist/` |
| `make factorial` | all 64 flavour assignments at typical against the L8 prediction, recorded in `doc/threshold_assignment.md` (outside CI, 14 minutes on 3 cores) |
| `make datasheet` | the characterisation runs for `doc/datasheet.md` (setup and hold, fastest clock, energy, standby and access against temperature, VREF window), recorded in `doc/characterisation.md`, and the plots (outside CI, about 75 minutes of runs on 3 cores) |

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the sky130hd platform), Python 3.11 with numpy, scipy and pytest, and make. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file; `jervale_macro.spice`, `jervale_core.spice` and `jervale_array.spice` are typed out by `cells/gen_macro.py` |
| `layout/` | `klayout.db` scripts of the drawn tiles (the bit cell and cell stack, the precharge and keeper, the sense amplifier, the column, the row tile, the write column and the replica column) and the core's assembly, and `implant_check.py`, the implant and tap rules that signoff's decks leave out |
| `benches/` | plain ngspice testbenches, one a figure of the specification; the stimuli `*_stimulus.inc` are typed out by `measure/march.py`, and `vref_recovery.sp` and `macro_standby.sp` by `benches/gen_decks.py`; `benches/sizing/` holds the cell sizing runs, `benches/power_split.py` splits the supply power of the whole macro by block group, and `benches/crossings.py` runs the crossings outside CI |
| `measure/` | post-processors that turn a bench's waveforms into figures |
| `model/` | the timed real-number SystemVerilog model of the macro (`doc/model.md`); `benches/model_check/` gives it its parameters at each corner and compares it with the transistors |
| `rtl/` | the March C- self-test controller in SystemVerilog (`doc/bist.md`) |
| `bist/` | the controller's testbench around the model, its reset test, and its OpenROAD flow script with the SDC |
| `characterise/` | the characterisation configuration, decks and scripts behind the datasheet, run by `signoff sim` outside CI, with their results in `characterise/results/` |
| `doe/` | the threshold-assignment flow and its tests |
| `signoff/` | the sign-off configurations of the macro and of each drawn tile, the locked limits and the open items |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes and the design review table; `doc/failures/` holds one note for each design failure |

## CI budget

CI runs on 8 cores and aims at 45 minutes. The whole-macro transients are the long pole: in the run below `macro_rw` took 20.9 to 23.1 minutes at each of the five corners, run side by side, on the extracted columns, row tiles, write columns and replica. The table gives each bench's runs and their minutes, from the start and end of each run's log. A deck's run is one single-threaded ngspice process and `model_check` runs its simulations one after another, so these are minutes of one core as long as signoff ran no more runs than cores; `bist_flow` runs OpenROAD on two threads, and `bist_bench` and `bist_reset` take seconds in Icarus. The last two lines are the wall clock of the two checks that simulate. The planted faults rerun their rows: the decoder fault reruns `macro_rw` at tt (20.2 minutes), the SAE buffer fault reruns `model_check` at every corner (12.6 minutes), and the self-test fault reruns `bist_bench` (seconds). The tiles' and the core's configurations took 13.4 run minutes, the core's bench 11.5 of them. All runs together come to about 300 run minutes, over the 180 that would let a 2-core machine finish inside CI's 120 minutes with room to spare (at 300 it needs about 150 minutes of runs). `model_check` and `read_access` now run with KLU and start from the precharge state (`doc/failures/model_check_runtime.md`): they took 13.5 and 14.6 run minutes here, against 52.9 and 27.9 in the clean-clone run of commit 1a85eb5. In that run every bench took 1.6 to 2.4 times as long as in the run of commit c04b9bc on 2026-12-26, `hold_snm` on the bit cell alone and `bist_flow` in OpenROAD as much as the rest, so what slowed it lay outside the decks; it was not measured further. At most six whole-macro runs went side by side (the five `macro_rw` runs and `macro_power`), with `array_leakage` and `model_check` beside them, and the machine's used memory, read from `free` every 10 s through the whole run, peaked at 21.3 GB of 23.5 GB, over CI's 18 GB budget (`ci_memory` in `signoff/pending`). The whole of `.ci/run` took 61.9 minutes, over the 45 that CI aims at.

<!-- budget begin -->
| Bench | Runs | Run minutes |
|---|---|---|
| macro_rw | 5 | 109.8 |
| ctrl_timing | 5 | 31.9 |
| sense_offset | 150 | 29.7 |
| vref_recovery | 5 | 22.8 |
| read_access | 10 | 14.6 |
| model_check | 5 | 13.5 |
| write_margin | 600 | 6.8 |
| keeper_contention | 150 | 6.1 |
| macro_power | 1 | 5.6 |
| macro_standby | 1 | 5.4 |
| bist_flow | 1 | 4.1 |
| hold_snm | 300 | 3.4 |
| array_leakage | 1 | 2.3 |
| bist_bench | 1 | 0.0 |
| bist_reset | 1 | 0.0 |
| all benches | 1236 | 256.1 |
| check spec, wall clock | | 35.0 |
| check faults, wall clock | | 20.4 |

Run: whole CI (.ci/run) on a clean clone of commit 7fb5ecc with an empty HOME, 2026-12-27, 8 cores, 61.9 minutes, SIGNOFF PASS for the five tile and core configurations and SIGNOFF OPEN for signoff/jervale.toml.
<!-- budget end -->
