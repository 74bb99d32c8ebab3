# Row 15's other cells stored whatever the solver chose

`benches/read_access.sp` loads row 15's read wordline with 14 more cells, and the read-path deck of `model_check` with 16, as the rest of the row in the macro. Those cells had no `.ic`, so each is a latch whose state the operating point picked. With the deck started from zero and gmin stepping, they all came out storing 1 at ss 105 C and storing 0 at tt and fs at -40 C (scratch copies of the signoff decks of the clean-clone CI run of b759eda, 2026-12-27). When `.nodeset` guesses for the control block were added, the same decks settled the other way at tt, and the transistor access time of `model_check` moved by 6.4 ps with no change to any circuit.

The stored value matters because a cell storing 0 has its read pull-down on. With all 14 cells storing 1, RWL15 to SAE is 3.2 to 5.9 ps longer and the access time 3.7 to 6.4 ps longer than with all storing 0; `read0_weak_factor` is 4.8 to 8.0 % higher (3.10 against 2.96 at ss 105 C, 3.72 against 3.44 at tt -40 C, 3.30 against 3.12 at fs -40 C). Both states are above the 1.7 of the row `read0_weak_cell`.

Fix: both decks set every one of these cells to store 1 with `.ic`, the state with the longer access time, which is the headline row. The row `read0_weak_cell` is therefore read in its kinder state; the figures above for the other state come from scratch runs and are not run in CI.
