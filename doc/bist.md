# March C- self-test controller

jervale_bist (`rtl/jervale_bist.sv`) tests the macro with March C-, first on a solid background and then on a checkerboard, and reports the first failing address and bit. It sits next to the macro and drives its WE, A and D from flip-flops on the macro's own clock, so the macro sees an ordinary synchronous master that launches its inputs just after CLK rises. On sky130hd it synthesizes to 305 cells (2868 um2), 43 of them flip-flops.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro's CLK, 50 MHz |
| rst_n | input | 1 | asynchronous reset, active low; every flip-flop is reset |
| start | input | 1 | starts a test when the controller is not busy; a one-cycle pulse is enough |
| we | output | 1 | to the macro's WE |
| a | output | 4 | to the macro's A[3:0] |
| d | output | 16 | to the macro's D[15:0] |
| q | input | 16 | from the macro's Q[15:0] |
| busy | output | 1 | high from the clock edge that takes start until done rises |
| done | output | 1 | high once both backgrounds have run and the last read has been compared, until the next start |
| fail | output | 1 | at least one read differed from its expected value |
| fail_addr | output | 4 | word of the first failing read |
| fail_bit | output | 4 | lowest failing bit of that read |
| fail_checkerboard | output | 1 | 0 if the first failure came on the solid background, 1 on the checkerboard |

After reset every output is 0. While idle the controller keeps `we` low, so the macro reads word `a` every cycle, which changes nothing in a healthy array.

## The march

The six elements run over all 16 words, where "0" is the background word and "1" its inverse:

| Element | Order | Operations |
|---|---|---|
| 0 | up | w0 |
| 1 | up | r0, w1 |
| 2 | up | r1, w0 |
| 3 | down | r0, w1 |
| 4 | down | r1, w0 |
| 5 | up | r0 |

The solid background is 0x0000 in every word. The checkerboard is 0x5555 in even words and 0xAAAA in odd words, so adjacent bits of a word and the same bit of adjacent words always differ. A defect inside a word (two neighbouring bits bridged, for example) is invisible on the solid background, because every bit of a word is always written with the same value there, and the checkerboard is what catches it.

One operation is issued every cycle, 160 for each background, 320 in all. The controller's state at CLK edge k sets `we`, `a` and `d`, the macro takes them at edge k+1, and its Q is valid before edge k+2. A read therefore moves down a two-stage pipeline (issued, then taken) carrying its address, background and expected polarity, and the controller compares Q at edge k+2. The macro holds Q until its fastest CLK-to-Q change after edge k+2, so the sample at that edge still sees the read that edge k+1 took. The compare uses `!==`, so an unknown Q counts as a failure in simulation. With `start` sampled at edge S, the last operation is issued at S+320 and `done` rises at S+323.

Only the first failure is kept. The test always runs to the end, so `done` also marks a failing test.

## Testbench around the model (bist_bench)

`bist/tb_bench.sv` puts the controller and the timed model (`model/jervale_macro.sv`) together in Icarus, and `bist/run.py bench` runs it. For every fault in `bist/faults.txt` the bench does two runs on the same model:

1. A reference March C- written as behavioural tasks in the testbench. It drives the model's ports itself, gives the model one clock pulse for each operation, and reads Q 1 ns before the next edge. It shares only the order of operations with the controller, not its timing or its logic.
2. The controller, reset and started on the free-running 20 ns clock, until `done` or 400 cycles.

Between the two, the faults are cleared and injected again. March C- writes every word before reading it, so whatever the reference left in the array does not matter.

A run counts as a failure when the controller's verdict (pass, or first failing word, bit and background) differs from the reference's. It also counts when the reference disagrees with the fault list: a fault marked `detect` must fail at its victim word and bit, and a fault marked `escape` or the fault-free run must pass. The bench prints `failures = N`, lists each failing run, and exits non-zero if Icarus fails, a run times out, or the output cannot be read.

The whole fault list runs with three model parameter files, at the two ends of the model's CLK-to-Q window and in between:

| Set | File | VDD | Q changes after CLK | Q valid after CLK |
|---|---|---|---|---|
| fastest | tests/cases/bist_model_fastest.params | 1.98 V, -40 C | 1.630 ns | 1.811 ns |
| typical | tests/cases/model_typical.params | 1.80 V, 27 C | 2.413 ns | 2.652 ns |
| slowest | tests/cases/bist_model_slowest.params | 1.62 V, 105 C | 3.803 ns | 4.194 ns |

The three files hold the parameters that `signoff sim signoff/jervale.toml model_check` wrote on 2026-12-25 at ff and -40 C (`--corner ff --at temp=-40`), at tt, and at ss and 105 C (`--corner ss --at temp=105`): the temperature ends of the fast and slow corners, where Q changes earliest and becomes valid latest. The Results section of "Timed model of the macro" gives the five corners at their own temperatures. In `signoff sim signoff/jervale.toml bist_bench --corner tt` (2026-12-25, work tree over commit 66007ff) every set ran the whole fault list with 0 failures, in about 2 seconds.

### Fault list

| Fault | Injected at (victim word, bit; aggressor word) | Expected |
|---|---|---|
| none | | pass |
| stuck-at 0 | (0, 0), (15, 15), (6, 9) | fail at the victim |
| stuck-at 1 | (0, 15), (15, 0), (9, 4) | fail at the victim |
| transition up (a 0 cannot be written to 1) | (0, 0), (15, 15), (5, 8) | fail at the victim |
| transition down | (15, 0), (0, 15), (10, 3) | fail at the victim |
| read-destructive (the read returns the flipped value and the cell flips) | (0, 0), (15, 15), (6, 7) | fail at the victim |
| deceptive read-destructive (the read returns the stored value, then the cell flips) | (0, 15), (15, 0), (3, 5) | pass, a known escape |
| inversion coupling | (1, 0; 0), (0, 15; 1), (15, 15; 14), (14, 0; 15), (8, 3; 7), (7, 12; 8) | fail at the victim |
| idempotent coupling, aggressor rising forces 0 | (1, 2; 0), (14, 13; 15) | fail at the victim |
| idempotent coupling, aggressor rising forces 1 | (15, 0; 14), (0, 15; 1) | fail at the victim |
| idempotent coupling, aggressor falling forces 0 | (5, 6; 4), (10, 9; 11) | fail at the victim |
| idempotent coupling, aggressor falling forces 1 | (12, 11; 11), (3, 1; 4) | fail at the victim |

Each coupling form has its aggressor both below and above the victim. In the model, a coupling fault acts on the same bit of the victim as the aggressor bit that switched. With a single faulty cell only the victim's reads can go wrong, so the first failing address is the victim's. The reference confirms that for every fault, and every detected fault here is first seen on the solid background.

The deceptive read-destructive fault is a known escape of March C-. Every read in elements 1 to 4 is followed at once by a write to the same word, and the read of element 5 is the last operation on that word, so the flipped cell is never read back. The bench injects it with the expected verdict "pass" and prints it as a known escape. Catching it would take a march with two reads in a row of the same word, such as March SS.

## Reset test (bist_reset)

`bist/tb_reset.sv` simulates the controller alone with Q unknown, as it is before the macro's first read. It checks every output bit three times: while reset is held from power-up with the clock running, four cycles after reset is released, and 1 ns after a reset asserted between clock edges in the middle of a test. `bist/run.py reset` prints `unknown_outputs = N`, the number of output bits that were X or Z at any of the three checks. It printed 0 in `signoff sim signoff/jervale.toml bist_reset --corner tt` on the same tree.

## Flow (bist_flow)

`bist/run.py flow` runs the stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) on the controller alone, with `bist/flow/config.mk` and `bist/flow/jervale_bist.sdc`. The work folder is `bist_flow/orfs` under `$SIGNOFF_DIR`, or under `build/bist/` when the script runs outside signoff. It reads the figures from the finished design and prints where each came from.

| Setting | Value |
|---|---|
| Clock | 20 ns on `clk`, uncertainty 0.1 ns |
| Derate | 0.95 early, 1.05 late, in the SDC |
| Corners | slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_100C_1v95 |
| Synthesis | Yosys with read_slang, typical library |
| Floorplan | 30 % core utilization, placement density 0.6 |
| Repair | after CTS, in `bist/flow/post_cts.tcl`: SDC read again, repair_timing with 0.2 ns setup and hold margins, detailed_placement (SKIP_CTS_REPAIR_TIMING = 1) |

These are the kit's nearest libraries to the macro's own ss corner (1.62 V, -40 C) and ff corner (1.98 V, 105 C).

The macro has no Liberty, so its interface is timed through the SDC against the ideal clock at the `clk` port, since the macro takes CLK straight from the clock source:

| Constraint | Ports | Value | Source |
|---|---|---|---|
| output delay, max (macro setup) | we / a / d | 1.731 / 0.178 / 0.207 ns | worst of five corners (ss), setup and hold characterisation |
| output delay, min (macro hold, negated) | we / a / d | 0.034 / 0.033 / 0.052 ns | hold is negative at every corner, the largest is taken |
| input delay, max (latest valid Q) | q | 4.194 ns | model_check at ss, 105 C |
| input delay, min (earliest change of Q) | q | 1.630 ns | model_check at ff, -40 C |
| input and output delay | start, rst_n, status outputs | 4.0 ns (20 % of the period) | system budget |

The setup and hold times come from `characterise/setup_hold.py --corners ss,tt,ff,sf,fs --steps 8` on the schematic periphery (2026-12-25), and CLK-to-Q from the model_check runs named above. WE needs the longest setup because the data latches only open in a precharge phase during which WE is high. The macro's hold times are all negative, so no delay cells are needed on A, D and WE, and the 8 hold buffers the flow adds sit on paths inside the controller.

After the flow, `bist/flow/figures.tcl` opens `6_final.odb` with both corners, reads the project's SDC and the flow's extracted `6_final.spef`, and reports the worst slack of each path group at each corner. `route_violations` is the number of entries in the detailed router's `5_route_drc.rpt`, which must equal the router's last reported count. A missing report or a line that cannot be read stops the script with a non-zero exit.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 10.906 (slow corner, Q into the failure registers; 14.537 at the fast corner) |
| hold_slack_ns | 0.207 (fast corner, between two controller registers; 0.882 at the slow corner) |
| Run time | 1.8 minutes on 2 cores |

Run: `signoff sim signoff/jervale.toml bist_flow --corner tt`, 2026-12-25, on the work tree over commit 5a0c3bd with the macro's CLK-to-Q window of 1.630 to 4.194 ns in the SDC. The figures come from the routed controller with its own extracted wiring. The macro is not in this run, so they hold only as far as the SDC's macro timing does.

## Planted faults

| Patch | Bug | Caught by |
|---|---|---|
| tests/faults/bist_element4_ascending.patch | element 4 runs up from word 0 instead of down from word 15 | bist_bench, 6 failures (two idempotent coupling faults first seen on the checkerboard, at each of the three parameter sets) |
| tests/faults/bist_we_not_reset.patch | `we` is left out of the reset | bist_reset, 1 unknown output, in the unit tests |

The first is the configuration's fault entry for bist_bench. The unit tests (`tests/test_bist.py`) apply both to a copy of the RTL, and they also check the controller against an ideal memory: the exact 320 operations and the 323 cycles of a fault-free test, stuck bits at words 0, 9 and 15, the lowest bit and the first word when two cells fail (in both orders), a bridge inside a word that only the checkerboard finds, and an unknown read bit counted as a failure.
