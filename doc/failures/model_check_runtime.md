# model_check over its time-out in a loaded run

`model_check` runs five ngspice decks one after another at each corner, under a 15-minute time-out (`signoff/jervale.toml`). With the drawn row tiles, write columns and replica extracted into the read-path decks, one run at tt took 9.9 minutes on an idle core (`signoff sim signoff/jervale.toml model_check --corner tt`, 2026-12-27, work tree over commit 2ff30cb). In a clean-clone CI run on another machine, the planted SAE buffer fault reran it at every corner, and the run at fs had not finished after 15 minutes, so the fault check failed and with it CI.

Cause: ngspice's default sparse solver. In the read-path deck (8,668 circuit equations) direct iteration and dynamic gmin stepping fail at the transient operating point and true gmin stepping takes about 1,380 iterations, at about 170 ms each against 12 ms for an iteration of the transient itself. That operating point took about 250 s of the deck's 357 s of analysis (ngspice's `rusage` on a scratch copy of the tt deck), and the read-access deck on transistors behaves the same way.

Fix: every `model_check` deck and `benches/read_access.sp` run with `.options klu`, as the whole-macro decks already do. With KLU, dynamic gmin stepping finds the read-path deck's operating point in about 300 iterations, and the read-access deck's is found by direct iteration. A scratch copy of the tt read-path deck, with signoff's start-up settings, took 92 s instead of 363 s on one core, and the whole bench at tt took 3.2 CPU minutes (`signoff sim signoff/jervale.toml model_check --corner tt`, 2026-12-27, with the circuits of commit 2ff30cb). Against the sparse solver's run its figures moved by at most 0.7 ps (clock to RWL) and 0.01 points of access error, and the leakage parameters by less than 0.01 %.
