# VREF at the second of two reads one cycle apart

The vref_recovery bench reads an all-0 word (or an all-1 word) and then row 15 one 20 ns cycle later, in the whole macro, and prints how far VREF lies from its settled level when the second SAE passes 10 % of VDD. The row allows 2 mV. With the sense amplifier of commit 9b02fb7 (schematic, VREF through 10 kOhm) it missed at every corner that was run.

| Corner | vref_error_mv | VREF at the second clock edge (mV) |
|---|---|---|
| tt, 27 C, 1.8 V | 6.4 | +20 |
| ss, -40 C, 1.62 V | 5.0 | +24 |
| ff, 105 C, 1.98 V | 11.5 | +21 |
| fast NMOS, slow PMOS (kit sf), 105 C, 1.62 V | 13.0 | +27 |

The figures are the worse of the two orders, and the two orders differ by less than 1.3 mV. The kit fs corner did not finish, because its operating point had not converged after 15 minutes.

| Symptom | Cause |
|---|---|
| VREF falls by about 390 mV (tt) when SAE fires and recovers through 10 kOhm with a time constant of about 6 ns | the 16 input devices on VREF take their channel charge from it as the tails turn on |
| VREF then rises by about 200 mV above its level when SAE falls, and is still 20 to 27 mV high at the next clock edge | the reset devices pull DL, DR and the tail back to VDD, and the charge comes back through the same gates |
| VREF falls by 10 to 23 mV in the 0.5 ns before SAE reaches 10 %, also in a read that starts from a settled VREF | the read bitlines that fall before SAE couple into VREF through the input pairs |

Lowering the source resistance removes the first two, but not the third. With the same sense amplifier:

| Source | tt | ss | ff |
|---|---|---|---|
| 10 kOhm | 6.4 (+20 at the edge) | 5.0 (+24) | 11.5 (+21) |
| 5 kOhm | 16.4 (+0.8) | 13.1 (+1.2) | 23.4 (+0.9) |
| 3 kOhm | 14.7 (+0.2) | 11.1 (+0.2) | 21.5 (+0.3) |
| 2 kOhm | 12.6 (+0.1) | 9.1 (+0.1) | 18.7 (+0.2) |

At 10 kOhm the rise left from the reset cancels part of the fall before SAE, so the figure looks better than at 5 kOhm. The fix therefore needs both a lower maximum source impedance in the pin table (5 kOhm leaves at most 1.2 mV at the clock edge) and less charge moved into VREF by the amplifiers themselves, before SAE as well as at its edges. The sense amplifier is being changed for this, and vref_recovery must be run again on the new one.
