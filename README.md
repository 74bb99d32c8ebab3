# Jervale

Jervale is a 256-bit SRAM macro, 16 words of 16 bits, built from 8T cells on SKY130 at 1.8 V. It is the packet and coefficient buffer of a low-power sub-GHz radio, where it replaces a bank of standard-cell flip-flops. The macro does one read or one write in each cycle of a 50 MHz clock. Its headline figure is read access time, and standby leakage comes next, because the buffer holds its data through every sleep interval.

The cell's separate read port (MRD under MRA) never disturbs the stored value, so the storage latch is sized for hold and write alone. Every length in the cell was fixed from leakage and write sweeps first (`doc/cell_sizing.md`). The threshold flavour of each of its six NMOS devices (nfet_01v8 or nfet_01v8_lvt) was then chosen by a statistical design of experiments solved by integer programming, after "Statistical DOE-ILP Based Power-Performance-Process (P3) Optimization of Nano-CMOS SRAM", sections 3 and 5 (`doe/`, report in `doc/threshold_assignment.md`).

```
 CLK WE A[3:0] D[15:0]               VREF (DC from the testbench)
  |   |    |      |                    |
  v   v    v      v                    |
 +-----------------+   WWLEN, RWLEN   +---------------------------------------------+
 | jervale_ctrl    |----------------->| decoder -> wldrv x16     WWL[15:0] -------> |
 | input latches,  |   PCHB, WE_P     | (2 x 2:4 NAND            RWL[15:0] -------> |
 | phase timing,   |----+             |  predecode)  dummywl -> WLOFF               |
 | SAE latch       |<-+ |             +---------------------------------------------+
 +-----------------+  | |    +------------+  +------------+       +-----------------+
   ^      ^ WLOFF     | +--->| column 0   |  | column 1   |  ...  | replica column  |
   |      +-----------|------| 16 cells   |  |            |       | 16 cells + dummy|
   | SAE_RAW          |      | dummy cell |  |            |       | RBL -> repinv   |
   +------------------|------| rblpre,    |  |            |       |  -> SAE_RAW     |
                      SAE    | sense      |  |            |       +-----------------+
                             +-----+------+  +-----+------+
                                   |  ^           |  ^
                           Q[0] <--+  +-- wdrv 0 (WBL, WBLB), gated by WE_P
```

## Results

RESULTS_TABLE

## Running it

Two commands set up and check the project on a fresh machine with the tools below:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` regenerates the typed-out netlists and stimuli and checks that they equal the committed ones, runs the unit tests of the DOE flow and of every measurement (`tests/`, `doe/tests/`), prints the open items in `signoff/pending`, and then runs `signoff run signoff/jervale.toml` whole. CI (`.ci/run`) installs what is missing and calls `make test`.

| Target | What it does |
|---|---|
| `make sim` | the whole macro's march at typical, printing the bits read back right |
| `make test` | everything CI runs |
| `make test-unit` | the Python tests alone |
| `make doe` | the DOE-ILP flow on the sized cell, then applies its choice to `cells/jervale_bitcell.spice` |

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest, and make. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a file; `jervale_macro.spice` is typed out by `cells/gen_macro.py` |
| `benches/` | plain ngspice testbenches, one a figure of the specification; the stimuli `*_stimulus.inc` are typed out by `measure/march.py`; `benches/sizing/` holds the cell sizing runs |
| `measure/` | post-processors that turn a bench's waveforms into figures |
| `doe/` | the threshold-assignment flow and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and one note for each design failure |

## CI budget

CI_BUDGET
