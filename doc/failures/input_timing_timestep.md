# Setup and hold runs stopped by the time step

| Symptom | Cause | Fix |
|---|---|---|
| The first setup and hold search (`characterise/setup_hold.py`) aborted with "timestep too small" at every corner, so no corner gave a figure | ngspice's step collapsed at an input edge of the deck, on the schematic control block (2026-12-25). Why that edge and not others was not traced | `characterise/input_timing.sp` sets a 20 ps step ceiling. The search then ran at all five corners with no aborted run (`doc/characterisation.md`), and a run that still aborts is made once more with every offset moved by 4 ps, which is recorded |
