# VREF kick compensation out of step

| Symptom | Cause | Fix |
|---|---|---|
| With a compensating copy of XMIR driven from SAE through two inverters, VREF rose 437 mV during the decision at ss, -40 C, and the column reading 1 read 0 (read_access, schematic) | The copy gave its channel charge back about 100 ps after SAE, while XMIR took its own only as TAIL fell over the next half nanosecond | The compensation node KC now follows the end of the decision, never a fixed delay after SAE |
| KC driven from DONE through two inverters gave the right charge at firing (-0.3 fC a read against 13 fC), but VREF started the next read 18 mV low (16 amplifiers, 10 kOhm, ss, -40 C) | At reset, KC fell within a gate delay of DONE while XMIR returned its charge only as TAIL crept back up through the input pair in weak inversion. VREF overshot by 600 mV and the 10 kOhm source drained part of the excess before the compensation arrived | TAIL is reset to VDD by its own PMOS, so XMIR loses its channel at once, and KC falls through a NAND with SAE. The next read then starts within 1.3 mV of its level |
| With KC rising within about 100 ps of DONE, offset sigma was 13.8 mV at slow NMOS, fast PMOS (30 samples) | Near the trip point DONE can rise before the latch has decided, and the compensation then moves VREF during the decision | KC waits for a slow stage after DONE (0.42/2.0 pull-down on 1/1 of gate). This alone did not close the offset, see the note on the output latch load |

All figures are from the schematic. The charge and VREF figures come from a scratch bench with 16 amplifiers on VREF through 10 kOhm and 130 fF, and one more amplifier of each read on an ideal reference through an ammeter.

The compensation is not in the design as it stands: with its delay stage the macro drew 253.2 uW at tt against the 250 uW limit, and 204.1 uW without it (macro_power, schematic). A 70 % copy (248.3 uW) was dropped because it left VREF 15 to 19 mV off at the next read, more than no compensation.
