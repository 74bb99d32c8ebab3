# model_check over its time-out in a loaded run

`model_check` runs five ngspice decks one after another at each corner, under a 15-minute time-out (`signoff/jervale.toml`). With the drawn row tiles, write columns and replica extracted into the read-path decks, one run at tt took 9.9 minutes on an idle core (`signoff sim signoff/jervale.toml model_check --corner tt`, 2026-12-27, work tree over commit 2ff30cb). In a clean-clone CI run on another machine, the planted SAE buffer fault reran it at every corner, and the run at fs had not finished after 15 minutes, so the fault check failed and with it CI.

Cause: ngspice's default sparse solver. In the read-path deck (8,668 circuit equations) direct iteration and dynamic gmin stepping fail at the transient operating point and true gmin stepping takes about 1,380 iterations, at about 170 ms each against 12 ms for an iteration of the transient itself. That operating point took about 250 s of the deck's 357 s of analysis (ngspice's `rusage` on a scratch copy of the tt deck), and the read-access deck on transistors behaves the same way.

Fix: every `model_check` deck and `benches/read_access.sp` run with `.options klu`, as the whole-macro decks already do, and the read-path deck and `read_access.sp` give `.nodeset` guesses for the precharge state of the control block and the replica (PH, PCHB, DOFF, DOFFB, WLOFF, WLOFFB, the SAE latch and buffer, SAE_RAW, the replica bitline, RWLD and the wordline enables), which is the only DC solution with CLK low. With KLU alone a scratch copy of the tt read-path deck took 92 s instead of 363 s on one core, but at fs the operating point still took true gmin stepping (about 2,000 iterations) and the whole bench 6.0 minutes in the clean-clone CI run of b759eda. With the guesses as well, the fs operating points of the read-path and read-access decks converged by direct iteration in 167 iterations (scratch copies of the signoff decks), and the whole bench at tt took 3.1 minutes (`signoff sim signoff/jervale.toml model_check --corner tt`, 2026-12-27). Against the sparse solver, KLU moved the tt figures by at most 0.7 ps (clock to RWL) and 0.01 points of access error. With the same stored value in the other cells of row 15 (`doc/failures/read_access_load_state.md`), the figures with and without the guesses agreed to the last printed digit (`model_check` at tt; `read_access` at tt and fs, -40 C).
