# Output latch load that follows the stored bit

| Symptom | Cause | Fix |
|---|---|---|
| Offset sigma 13.5 to 27 mV at the skewed corners, with single samples at -65 and +62 mV, after the set-reset output latch became two NAND2 gates (sense_offset, 30 samples, schematic) | OUTL and OUTR drove the top NMOS of each NAND stack. Its gate capacitance depends on whether the device below it is on, which is the stored bit, so the two outputs carried unequal loads that followed the last read. In the offset bench the stored bit is whatever the operating point picks, so each sample moved at random | The OUT-gated NMOS devices are at the foot of the stacks, where their source and drain sit at ground whatever the stored bit. Sigma at slow NMOS, fast PMOS went from 13.5 mV to 4.55 mV with nothing else changed |

The bistable state of the output latch in the offset bench is set by the operating point, never by a previous read, so this bench catches a load that depends on the stored bit only by chance. Any change to the output stage needs the offset at both skewed corners.
