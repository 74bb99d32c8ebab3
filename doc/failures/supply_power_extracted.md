# Supply power on the extracted column

| Symptom | Cause | Fix |
|---|---|---|
| `macro_power` at tt gave 258.7 uW against the 250 uW limit once the drawn column's extracted netlist replaced the schematic, against 218.9 uW for the same circuit on the schematic | Each read charges DL, DR, TAIL and one OUT node of 16 amplifiers back to VDD, and the drawn tile adds about 5 fF of wiring on each of them, with 15.5 fF on every RBL against a 10 fF estimate. The 0.84/0.5 tail and 2.0/0.5 latch pair, chosen for a faster sense path, added to the same nodes | Tail back to 0.42/0.5 (251.7 uW with the 0.84 tail) and latch pair back to 1.0/0.5: 245.8 uW on the extracted column. The margin is 4.2 uW |
