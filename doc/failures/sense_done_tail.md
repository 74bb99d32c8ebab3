# Self-timed strong tail

| Symptom | Cause | Fix |
|---|---|---|
| With SAE low, OUTL sat at 0.5 V and TAIL at 0.3 V in the operating point, and Q of the column reading 1 rose before SAE (tt, -40 C) | The strong tail was gated by DONE alone, DONE being a NAND of DL and DR. Once DL was low, DONE held the strong tail on, which held DL low against its reset device: a second stable state with a static current | A series NMOS gated by SAE cuts the strong tail in reset |
| DONE from DL and DR rose 0.3 to 0.6 ns after the decision at ss, -40 C, because a read of 0 leaves DL at VDD and the NAND stack cut off only once DR was below a threshold | The NAND of the D nodes switched late, and the compensation device on DONE slowed it further | DONE is now a NAND of OUTL and OUTR, which switches once one output is down, and it drives only the strong tail and a small gate |

The strong tail was removed later, because DONE from OUTL and OUTR came too late to change SAE to Q (see the note on the faster sense path).
