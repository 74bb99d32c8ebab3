# Mean offset of the redrawn sense tile

| Symptom | Cause | Fix |
|---|---|---|
| The first redrawn tile (7 rows, 22.76 um tall) gave a nominal offset of -29.3 mV at tt and -24.3 mV at ss on the extracted column (`sense_offset --samples 0`) | Where the stubs of a mirrored pair cross (DL and DR, OUTL and OUTR, QI and QIB), the pair takes two met1 levels. The right-hand net always took the level further from the row, next to a VDD or VSS line, so DR and OUTR carried 0.4 fF more than DL and OUTL, as the old tile did before its ballast | Crossing pairs take their levels in turn from one row to the next, so the OUT stubs swap sides between the latch PMOS and NMOS rows. That left -6.5 to -10.9 mV over the five corners, which is about what the schematic itself leans, and a 6 um met2 ballast under DL's line (about 1 fF) brought it to -4.2 to +4.0 mV |
| After the latch PMOS gates were contacted above their row, the nominal offset moved to +6.1 to +25.4 mV | Their rising contacts were sorted to the gate levels furthest from the latch NMOS row. That put OUTL beside SAE and OUTR beside the VDD line, where before SAE ran between them | The levels of rising contacts are moved only where a rising contact would pass another net's gate contact, which is the case in the output NMOS row and the input quad but not in the latch NMOS row. The nominal offset is -5.4 to +3.3 mV over the five corners, and in the design as it stands the mean of 30 samples is -4.2 to +5.8 mV |
