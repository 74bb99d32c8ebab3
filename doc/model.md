# Timed model of the macro

`model/jervale_macro.sv` is a real-number SystemVerilog model of the whole macro for Icarus Verilog (`iverilog -g2012`). It has the ports of the SPICE `jervale_macro`, stores 16 words of 16 bits, and does one read or one write at each CLK rising edge. Its read timing is composed from block delays, and its standby leakage is a sum over the leaking blocks. Every figure comes from a parameter file, and the `model_check` bench makes that file at each corner from short block runs before it compares the model's read access time with the transistors'. The model is for simulation only and is not meant to be synthesised.

## Ports

| Port | Type | Function |
|---|---|---|
| CLK | wire | WE, A and D are sampled at its rising edge, like the macro's input latches |
| WE | wire | 1 writes D into word A, 0 reads word A |
| A[3:0] | wire | word address |
| D[15:0] | wire | write data |
| Q[15:0] | logic | read data, held until the next read |
| VREF | real | sense reference in volts |
| VDD, VSS | real | supply in volts |

The parameter file is named by the plusarg `+jervale_params=FILE`. It holds one `name = value` a line, and `#` starts a comment. A missing plusarg or file, a line that does not parse, a name given twice, an unknown name or a missing one stops the simulation with `$fatal`, so `vvp` exits non-zero.

## Read and write

A read at CLK rising keeps Q until `t_q_hold_ns`, sets it to X, and drives the word at the CLK to valid Q time. The delay from CLK is built like this, with `I_cell` for `i_cell_read_ua`, `I_keeper` for `i_keeper_ua` and VDD taken from the port:

```
t_replica     = c_rblr_ff * (VDD - v_rep_trip_v) / (2 * I_cell - I_keeper)
t_rwl_to_sae  = t_replica + t_rep_to_sae_ns
t_access      = t_rwl_to_sae + t_sae_to_q_ns          (RWL at half swing to valid Q)
t_clk_to_q    = t_clk_to_rwl_ns + t_access
```

Capacitance in fF times volts over current in uA gives ns. The replica bitline has two discharging cells against one keeper, which explains the factor 2. At tt, for example, 37.3 fF x (1.80 - 0.861) V / (2 x 119.5 - 4.0) uA = 0.149 ns, and with 0.393 ns to SAE and 1.632 ns to Q the access time is 2.174 ns.

A column reading 0 must be `v_sense_margin_v` below VREF when SAE fires. The model checks this with the column's own discharge:

```
t_rbl0 = c_rbl_ff * (VDD - VREF + v_sense_margin_v) / (I_cell - I_keeper)
```

If `t_rbl0` is not shorter than `t_rwl_to_sae`, every bit that stores 0 reads X. A bit that stores 1 reads X when VDD - VREF is less than `v_sense_margin_v`. Together these two rules are the model's VREF window. A read while VDD - VSS is outside 1.62 to 1.98 V gives X in every bit.

A write changes the stored word and leaves Q as it was. A write while the supply is outside its range sets the word to X. Internal signals `rwl` and `sae` rise at their model times in a read and fall at CLK falling, so a testbench can time the model against them. The derived figures can be read by hierarchical name too (`t_access_ns`, `t_clk_to_q_ns`, `t_q_hold_ns`, `leak_na`, `leak_na_per_bit`).

## Leakage

The standby current is summed over the instances that leak. Each data cell is taken at its worse stored value, and the other cells at the value their wiring holds.

| Term | Instances |
|---|---|
| `leak_cell_na` | 256 data cells |
| `leak_cell_tied_na` | 16 column dummy cells and 16 replica load cells (QB low) |
| `leak_cell_replica_na` | 2 replica discharging cells (QB high, RWLD low) |
| `leak_rblpre_na` | 17 precharge and keeper sets |
| `leak_sense_na` | 17 sense amplifiers in reset (16 columns and the replica's input load) |
| `leak_repinv_na` | 1 replica inverter |
| `leak_periphery_na` | control, decoder, 16 row drivers, dummy wordline and 16 write drivers |

The replica netlist holds 18 cells (16 load cells and 2 discharging cells), so the model counts 290 cells. `leak_na_per_bit` is the sum over 256.

## Parameters

| Name | Unit | Meaning | Block run in model_check |
|---|---|---|---|
| `t_clk_to_rwl_ns` | ns | CLK at half swing to RWL15 at half swing | read path |
| `c_rblr_ff` | fF | replica bitline capacitance from VDD to the trip point | bitline charge |
| `c_rbl_ff` | fF | RBL capacitance of the extracted data column over the same range | bitline charge |
| `i_cell_read_ua` | uA | read current of one cell storing 0, harmonic mean from VDD to the trip point | cell read |
| `i_keeper_ua` | uA | keeper current, mean over the same range | cell read |
| `v_rep_trip_v` | V | replica bitline level at which the replica inverter's output is at half swing | cell read |
| `t_rep_to_sae_ns` | ns | replica bitline at the trip point to SAE at half swing | read path |
| `t_sae_to_q_ns` | ns | SAE at half swing to the later of a 1 and a 0 within 10 % of its rail at Q | read path |
| `t_q_hold_ns` | ns | CLK at half swing to the first Q leaving its old rail by 10 % of VDD | read path |
| `v_sense_margin_v` | V | read margin below VREF, six sigmas at the 10 mV offset limit and 15 mV of mean offset | fixed at 0.075 |
| `leak_cell_na`, `leak_cell_tied_na`, `leak_cell_replica_na` | nA | one cell in each wiring, bitlines at VDD | leakage |
| `leak_rblpre_na`, `leak_sense_na`, `leak_repinv_na`, `leak_periphery_na` | nA | one instance of each block, periphery as a whole | leakage |

## How model_check gets them

`benches/model_check/run.py` is a command bench. At each corner it writes its decks into the run folder, each including the corner's header, the bench's netlist (the column, row tile, write column and replica extracted from their layouts, every other block its schematic) and the replica level by absolute path. It then runs them one at a time in ngspice, each with the KLU solver (`.options klu`). The read-path deck and the `read_access` deck also give the precharge state of the control block and the replica as `.nodeset` guesses; in the clean-clone CI run of 7fb5ecc both decks found their transient operating point by direct iteration at tt, ss, ff and fs and by dynamic gmin stepping at sf, where without the guesses they had taken gmin stepping at most corners and true gmin stepping at fs:

1. Cell read (DC). RBL is swept from 0 to VDD against a cell storing 0 with its read wordline high, against a precharge and keeper set, and into the replica inverter. The harmonic mean of the cell current over the replica swing is the current that gives the right discharge time on a fixed capacitance.
2. Bitline charge (transient). A 0.5 ns ramp from VDD to the trip point and back drives the extracted column's RBL port and the replica's inner RBL. Half the difference of the two charges over the swing is the capacitance, and the keeper's share cancels.
3. Read path (transient). This is the circuit of the `read_access` bench with the other 15 row drivers added on the wordline enables, as in the macro, where each of the two extracted columns has every row off. Column 0's selected cell is replaced by a sink of `i_cell_read_ua` that switches on as RWL15 passes half swing, so the sense amplifier sees the discharge that the model assumes. Column 1 stays at VDD. The other cells of row 15 store 1, as in `read_access`.
4. Leakage (transient, 60 ns). Each block has a supply of its own, and the current is averaged over the last 10 ns.

The bench writes the parameter file, runs `benches/model_check/model_tb.sv` with the model (a write of 00FF and FF00, then reads of both words, so every bit moves), and runs the `read_access` circuit on transistors. It prints `access_error_pct` (the difference between the model's and the transistors' access times over the transistors' access time), the model's access, CLK to Q, Q hold and leakage figures, the transistors' access time, and every parameter as `param_NAME`. Any failed simulation, a missing figure or a model run that stops makes the command exit non-zero.

## Results

Each row is the `model_check` run at one corner in the whole CI run (`.ci/run` on a clean clone of commit ed696e6, 2026-12-25). The model figures come from the model in Icarus. The transistor figure is the read path with the two extracted columns and the schematic periphery, at the corner's own temperature and supply. Run minutes are from the run's log.

| Corner | Model access (ns) | Transistor access (ns) | Error (%) | Model CLK to Q (ns) | Model Q hold (ns) | Model leakage (nA/bit) | Run (min) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 2.174 | 2.163 | 0.53 | 2.652 | 2.413 | 0.019 | 2.6 |
| ss, 1.62 V, -40 C | 3.089 | 3.069 | 0.64 | 3.838 | 3.527 | 0.015 | 1.5 |
| ff, 1.98 V, 105 C | 1.764 | 1.747 | 0.97 | 2.176 | 1.937 | 0.410 | 2.7 |
| sf (fast NMOS, slow PMOS), 1.62 V, 105 C | 2.819 | 2.789 | 1.07 | 3.428 | 3.090 | 0.647 | 2.6 |
| fs (slow NMOS, fast PMOS), 1.62 V, -40 C | 2.624 | 2.612 | 0.44 | 3.196 | 2.928 | 0.015 | 3.9 |

The leakage sum is highest at sf and 105 C, where the fast NMOS leak most, and it stays under the 3 nA limit of the row `model_leakage`. CI runs each corner at its own temperature only. At the other temperature ends, `signoff sim signoff/jervale.toml model_check --corner ss --at temp=105` gives valid Q 4.194 ns after CLK (access error 0.19 %), and `--corner ff --at temp=-40` gives the first change of Q 1.630 ns after CLK (access error 1.25 %), both on 2026-12-25 with the circuits of this run. Those two runs set the window that the self-test bench and the flow's SDC use.

The parameters of the tt run above are typed into `tests/cases/model_typical.params`.

## Tests

`tests/test_model.py` runs the model in Icarus with a parameter file whose access time is worked out by hand (1.2 ns), moves one parameter at a time and checks the size and sign of the change, checks the leakage count of every term, the read failures of a slow column, a high VREF and a low supply, every parameter file error, and every fault kind. `tests/test_model_check.py` checks the post-processing of each block run on waveforms with known answers and fails on garbled and missing input.

## Faults for the self-test bench

A testbench can plant one fault at a time with `dut.inject_fault(kind, word, bit, aggressor_word)` and remove it with `dut.clear_faults()`. `word` is the victim.

| Kind | Behaviour |
|---|---|
| `sa0`, `sa1` | the victim bit is stuck at 0 or 1 |
| `tf_up`, `tf_down` | the victim bit cannot go from 0 to 1, or from 1 to 0 |
| `rdf` | every read of the victim returns the flipped bit, and the cell flips |
| `drdf` | a read returns the stored bit, and the cell flips after it |
| `cfin` | a write that changes the aggressor's bit inverts the victim's same bit |
| `cfid_up0`, `cfid_up1` | the aggressor's bit rising forces the victim's bit to 0 or 1 |
| `cfid_down0`, `cfid_down1` | the aggressor's bit falling forces the victim's bit to 0 or 1 |

An unknown kind stops the simulation.

## Planted circuit fault

`tests/faults/ctrl_sae_buffer_nominal.patch` types the last PMOS of the SAE buffer in the control block (10/0.15 um) as pfet_01v8 instead of pfet_01v8_hvt, the flavour of every other PMOS there. SAE is low in standby, so the device is off with the whole supply across it. In a copy of the tree with the patch applied, `signoff sim signoff/jervale.toml model_check --corner ff` on 2026-12-26 gave a periphery standby current of 942 nA and a model leakage of 4.00 nA a bit, so the row `model_leakage` fails, while the access error stayed at 1.78 %. The fault planted here before, the write driver's shared foot with its gate typed VDD, drew 1.42 mA through the driver's hold-high PMOS. The write drivers no longer hold their bitlines high (Supply power by block), so that slip now draws no current and moves no figure. Typing both cell pull-ups with L = 0.15 does not serve either: the drawn column keeps L = 0.5, so the patched schematic no longer matches the layout and the column's extraction stops before any figure is made.
