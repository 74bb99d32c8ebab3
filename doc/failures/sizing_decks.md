# Sizing deck failures

| Symptom | Cause | Fix |
|---|---|---|
| The write sweep stopped with "Undefined parameter [swx_nrds]" | Our subcircuit parameters were named `lp`, `wn` and `ln`, which the PDK's device subcircuits also use, so ngspice substituted ours into the models | Parameters renamed to `lpu`, `wpd`, `lpd`, `wacc` and `lacc` |
| Every hold SNM came out as 0 mV | The rotated-axis search only looked at u > 0 and took the smaller of the two signed gaps, which is always 0 there | The search takes the largest absolute gap on one side, since both inverters are the same |
| Doc claimed 80 uA for the minimum read stack before it was run | The first run was at 0.84 um width | The deck now runs the 0.42 um stack and the doc quotes it |
