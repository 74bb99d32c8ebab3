# Mean sense offset of the drawn amplifier

| Symptom | Cause | Fix |
|---|---|---|
| `sense_offset` on the extracted column gave a mean offset of -22.3 to -28.7 mV over the five corners (30 samples each), against -6 to -12 mV on the schematic, and missed the row `sense_offset_mean` (at most 15 mV either way). Sigma was 4.8 to 6.8 mV | The drawn tile loads the VREF side of the amplifier more: DR carries 5.30 fF of wiring against 5.05 fF on DL and OUTR 5.48 fF against 5.25 fF on OUTL, and TAIL's single met2 line, which moved to the DR side when the TAIL reset row was added, couples 0.60 fF to DR and 0.38 fF to DL. The slower DR side makes the amplifier lean toward reading 1 | Balancing the capacitance alone was not enough: a test that added 0.25 fF to DL and 0.21 fF to OUTL in the extracted netlist moved the nominal offset at tt from -24.9 to -16.9 mV, because the cross coupling (VREF to DL 0.13 fF, RBL to DR 0.06 fF) and the TAIL line add their own lean. DL got a met2 ballast instead: its line now runs down to the output stage, and a second DL line takes OUTL's place above OUTL's end (`layout/sense.py`), about 2 fF in all. The nominal offset is then -5.8 to 0.0 mV over the five corners (`signoff sim signoff/jervale.toml sense_offset --corner X --samples 0`), and 30 samples at ff give a mean of 0.46 mV and a sigma of 6.98 mV. The cost is 77 ps of access at ss, 105 C (3.404 to 3.481 ns, `read_access --corner ss`) and 1.45 uW of supply power at tt (245.77 to 247.22 uW, `macro_power --corner tt`); `vref_recovery` at ff stayed at 4.66 mV. DRC and LVS of the column still pass |
