# Core: the whole-core bench too slow at a 10 ps step

| Symptom | Cause | Fix |
|---|---|---|
| The first `core_rw` at tt had not finished after 20 minutes on the extracted core (about 3,750 transistors and 14,400 capacitors), where the same deck with a 50 ps step finished in 6.8 minutes | `tran 10p 42n` caps ngspice's largest step at 10 ps, so the 42 ns run takes at least 4,200 steps on the whole extraction even where nothing moves | `tran 50p 42n`. The step still shrinks at every 0.1 ns edge, and every corner reads all 32 bits |

With `.options klu` the same bench at tt took 1.5 minutes, extraction included, so the deck now takes KLU as the whole-macro decks do.
