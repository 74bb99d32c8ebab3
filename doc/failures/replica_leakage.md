# Replica inverter leakage

| Symptom | Cause | Fix |
|---|---|---|
| Standby leakage rose from 0.34 to 1.08 nA a bit at ff, 105 C and 1.98 V, with 195 nA in the replica | The replica inverter PMOS had been widened and shortened to 2/0.15 to lift the trip point to 0.56 VDD. It is off in standby, and at this length it leaked about 190 nA at ff and 105 C, against 0.006 nA for the old 1.26/0.35 device | The PMOS is 3/0.25 over a 0.42/1.0 NMOS. It leaks about 0.01 nA and still trips at 0.48 VDD at tt (0.42 at ss, 0.56 at ff) |

The trip and leakage of each candidate came from a DC sweep of the inverter alone at tt, ss (-40 C, 1.62 V) and ff (105 C, 1.98 V), with leakage taken at the input at VDD.
