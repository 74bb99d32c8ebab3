# Sense amplifier memory without the inner reset

| Symptom | Cause | Fix |
|---|---|---|
| After a read of 0, an RBL 100 mV above VREF still read as 0, while after a read of 1 the trip point stayed within 20 mV of VREF (tt, no mismatch) | With the DL and DR reset devices removed to save energy, DL and DR were charged only through the latch NMOS devices and stopped near VDD less a threshold. After a read of 0, DL floats at its level from the decision and DR starts from ground, so they enter the next read unequal | The DL and DR reset PMOS devices were restored. They cost about 9 fC a read with the small latch, and both histories then trip at the same step, between 20 and 10 mV below VREF |
| An NMOS equalizer between DL and DR, driven from an inverted SAE, left about 25 mV of memory | At 1.1 V on DL and DR the equalizer's gate overdrive is below its body-raised threshold, so it barely conducts | Dropped in favour of the reset devices above |

The sense_offset bench does not see this, because each step of its search starts from a fresh operating point. The history check is `benches/sizing/run_history.sh`: two SAE cycles on one amplifier, the first with RBL at 0.3 V or VDD and the second near VREF.
