# DOE: run time of the read deck and the solution sets

The read-delay deck holds 20 reading cells, each with 16 load cells on its own RBL, about 2,700 transistors. With the default sparse solver and a 21 ns transient it took 84 s of the 92 s that one trial needed. We switched that deck to KLU and shortened the transient to 11 ns (the slowest trial discharges RBL in well under 1 ns at ss, -40 C), which brought it to about 33 s. A full run of eight trials and the re-simulation now takes about 6 minutes on two cores.

The integer programs were slow as well. Each tolerance step re-enumerated all eight solution sets from scratch, and HiGHS needs about 30 ms a solve once the no-good cuts pile up, so one analysis took 15 s. Each equation now keeps its ranked assignments and only solves for more when the tolerance grows, which cut the unit tests from 41 s to 16 s.
