# Sense amplifier offset failures

| Symptom | Cause | Fix |
|---|---|---|
| Bisection vectors were empty after the second `tran` | Vectors made with `let` after an analysis live in that analysis's plot and are lost with it | Every search vector is made before the first analysis, in the const plot, and only updated afterwards |
| About +42 mV mean offset with a 1 um2 input pair | Kickback through the input gates: RBL has 20 fF against VREF's 130 fF, so RBL dips more when the tail falls. With equal loads the mean was -1.7 mV | Accepted as a systematic shift, since the row judges sigma. VREF sits far enough from both bitline levels to absorb it |
| Sigma 14 to 21 mV at tt with a 1 um2 pair and 1/0.15 latch devices | Latch mismatch dominated, not the input pair | Latch devices raised to 4/0.5 and the pair to 8/0.5 (6 mV at tt) |
| Sigma 18.7 mV at ff, 105 C | A 2/0.15 tail put the input pair at about 1 V overdrive, so it gave almost no gain before the latch engaged | Tail cut to 0.84/0.5, which gave 3.7 to 7.0 mV over the corners |
| No decision within 2 ns at ss and sf with a 0.42/1 tail | The tail was too weak to pull the outputs apart in time | Tail set to 0.84/0.5. The search checks full resolution only at its two end points and follows the sign of the split inside |
| SAE to Q about 1.2 ns at tt with the weak tail, four times its budget | The weak tail pulled the outputs apart slowly, and the NAND output latch fought its own pull-downs | A second, strong tail joins about 100 ps after SAE, and the NAND latch became set and reset devices over a weak hold loop. Sigma fell to 3.6 to 4.9 mV over the corners and SAE to Q to about 0.7 ns at tt |
| Sigma at tt went from 2.6 mV to 4.2 mV with no change of circuit | Reordering the devices in the netlist changed each instance's mismatch draw, and 30 samples leave the estimate that loose | The table quotes the run of the file as committed, and the budget is judged with that spread in mind |
