# Faster sense path against power, offset and standby leakage

| Symptom | Cause | Fix |
|---|---|---|
| SAE to valid Q 2.3 ns at ss, -40 C, 1.62 V (read_access, schematic) | A 0.42/1.0 tail alone emptied OUTL or OUTR, and hvt PMOS devices in the set and reset path turned on only late in the fall of OUTR | Output latch rebuilt as two NAND2 gates with nominal-threshold devices, tail 0.42/0.5. SAE to Q is now 1.23 ns at ss, -40 C, still above the 0.7 ns goal |
| A second tail switched on by DONE (a NAND of OUTL and OUTR) changed neither SAE to Q (0.887 ns at tt, -40 C in a scratch bench) nor anything else but the read energy (10 fC more a read) | DONE rises only once one OUT node is halfway down, and by then the latch finishes the fall by itself | The second tail was removed |
| A 0.42/0.15 tail gave 0.76 to 0.95 ns at ss, -40 C, but offset sigma 6.6 mV at ss | The pair integrated at a high overdrive and gave little gain before the latch took over | The tail is 0.42/0.5. Offset sigma is still 5.4 to 7.3 mV over the corners, above the 5 mV goal |
| Supply power 274.5 uW at tt, then 255.6, 253.2 and 255.7 uW as parts were trimmed (macro_power, schematic, limit 250) | The VREF compensation device takes about 24 fC a read from VDD to give back the charge XMIR draws from VREF, and the faster output latch costs more than the old one | Output latch devices cut to 0.5 to 0.8 um, and the compensation removed with its delay stage. A 70 % compensation was tried on the way (248.3 uW) and dropped, because it left VREF 15 to 19 mV high at the next read, worse than none |
| Standby leakage 10.8 nA a bit at ff, 105 C, 1.98 V (array_leakage, limit 3), 2682 nA in the 16 sense amplifiers | Nominal PMOS devices at 0.15 um length sat off with a low drain in standby: the DONE gate, the compensation drivers, the cross-coupled PMOS of the output latch and the Q buffer | Those devices went to 0.35 or 0.5 um length |
