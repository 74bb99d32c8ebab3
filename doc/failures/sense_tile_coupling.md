# Unequal wiring on the two halves of the drawn sense amplifier

| Symptom | Cause | Fix |
|---|---|---|
| In the first extraction of the drawn tile (Magic, capacitance only, with the kick-compensation stage still in the schematic), DR coupled 1.73 fF to KC and DL 0.03 fF, and DL had 2.66 fF to VSS against 1.41 fF on DR. The totals were 6.30 fF on DL and 6.66 fF on DR, 6.68 fF on OUTL and 7.25 fF on OUTR | The vertical met2 line of each net took the free track nearest its contacts, so KC ran beside DR for 31 um, the fixed VSS line at x = 2.42 had no counterpart beside DR, and the stubs of nets with one line on the right crossed only the right half | The DL, DR, OUTL and OUTR lines sit in a band about the centre line that no other net may enter, VSS gets a second line at x = 4.78 mirroring the fixed one, SAE, DONE, TAIL and VREF get a line on each side, RBL a second one over the pair, and a crossing pair of stubs gets a quiet net between them. The next extraction of the same placement (a few lengths had moved in the schematic meanwhile) gave 5.59 fF on DL and 5.71 fF on DR, 6.80 fF on OUTL and 7.05 fF on OUTR |
