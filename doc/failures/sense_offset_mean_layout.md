# Mean sense offset of the drawn amplifier

| Symptom | Cause | Fix |
|---|---|---|
| `sense_offset` on the extracted column gave a mean offset of -22.3 to -28.7 mV over the five corners (30 samples each), against -6 to -12 mV on the schematic, and missed the row `sense_offset_mean` (at most 15 mV either way). Sigma was 4.8 to 6.8 mV | The drawn tile loads the VREF side of the amplifier more: DR carries 5.30 fF of wiring against 5.05 fF on DL and OUTR 5.48 fF against 5.25 fF on OUTL, and TAIL's single met2 line, which moved to the DR side when the TAIL reset row was added, couples 0.60 fF to DR and 0.38 fF to DL. The slower DR side makes the amplifier lean toward reading 1 | Not fixed. A mirrored second TAIL line leaves no room for VREF's line away from RBL, which the VREF coupling needs (`vref_layout_coupling.md`). The read margin still holds it: mean plus six sigmas is at most 69.7 mV (ff) against the 75 mV that `read0_weak_factor` assumes. The row stays open in `signoff/pending` |
