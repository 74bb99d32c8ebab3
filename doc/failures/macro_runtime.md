# Whole-macro transient too slow for CI

The first run of `macro_rw` at tt (64 cycles, about 3,600 transistors and 19,500 circuit equations) was stopped after 50 CPU minutes without finishing. Two things made it slow. The deck forced a 50 ps output step, which in ngspice is also the ceiling on the internal time step, so the long quiet stretches of each cycle were cut into 50 ps slices. And ngspice's default sparse solver spent most of each time point factoring the matrix.

Trial runs of the first four cycles on one core gave 126 s of analysis with the sparse solver and a 50 ps step, 53 s with KLU and a 0.5 ns step, and about the same waveform at the sampling points. The decks now use `.options klu` and a 0.5 ns step. `macro_rw` interpolates its output (`.options interp`) because only the flat Q levels are sampled. `macro_power` does not interpolate, because its average must see every supply current spike. The whole march at tt then took 11 CPU minutes.

Note that a scratch copy of a deck run outside signoff must get the same start-up settings (`set num_threads=1`, `set ngbehavior=hsa`). Without them one scratch run on one core was several times slower again, because ngspice's model threads fought over that core.
