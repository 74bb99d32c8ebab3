# SAE to valid Q: attempts at 1.0 ns

The project row `sae_to_q` holds `read_access.t_sae_to_q_ns`, the time from SAE at half swing to the later of a read of 1 and a read of 0 valid within 10 % of its rail, at most 1.0 ns at every corner and both temperature ends. It is not met. Six designs were tried. Every figure below comes from `read_access` in `signoff sim` runs on 2026-12-25, on the schematic unless it says extracted (the drawn column's extracted netlist, with the control block, row driver and replica on the schematic).

| Attempt | Sense amplifier | ss -40 C (ns) | ss 105 C (ns) | What stopped it |
|---|---|---|---|---|
| 0, as landed | 0.42/1.0 tail, hvt set/reset output latch | 2.32 | 2.23 | starting point |
| 1 | 0.42/0.5 tail, output latch rebuilt as two NAND2 gates with nominal devices | 1.42 | 1.67 | the weak tail still sets about 0.6 ns of integration, and a read of 1 passes three gates after OUTL |
| 2 | a second, strong tail switched on by DONE, a NAND of OUTL and OUTR | no gain (0.89 ns at tt, -40 C, scratch bench) | | DONE rises only once one output is halfway down, when the latch finishes by itself; an earlier version taken from DL and DR held itself on in reset and left offset samples in two groups at the crossings |
| 3 | 0.42/0.15 tail | 0.76 to 0.95 (scratch bench) | | offset sigma 6.6 mV at ss from too little integration gain |
| 4 | 4.0/1.0 pair, 1.2/0.5 tail, 2.0/0.5 latch NMOS, TAIL reset | 1.28 | 1.41 | supply power 244.1 uW at tt against the 250 uW limit, for no gain in speed |
| 5 | 0.84/0.5 tail, 2.0/0.5 latch NMOS, TAIL reset to VDD | 1.31 (extracted 2.11) | 1.46 (extracted 2.18) | supply power 258.7 uW at tt on the extracted column, against the 250 uW limit; 251.7 uW with the latch back at 1.0/0.5 |
| 6, kept | 0.42/0.5 tail, 1.0/0.5 latch NMOS, TAIL reset to VDD | extracted 2.22 | extracted 2.59 | supply power 245.8 uW at tt on the extracted column |

Attempt 6 is the design in `cells/jervale_sense.spice`. On the extracted column it gives 2.22 ns at ss -40 C and 2.59 ns at ss 105 C, because the drawn tile adds about 5 fF of wiring on each of DL, DR, OUTL, OUTR, QI and QIB, which is as much again as the devices' own capacitance there. That wiring is also what took attempt 5 over the power limit: each read charges those nodes of 16 amplifiers back to VDD. Read access on the extracted column is 3.40 ns at worst (ss, 105 C), inside the 5 ns limit and the 3.5 ns stretch goal.

## Why 1.0 ns is out of reach here

At ss, 1.62 V the sense path is four stages after SAE: the tail pulls TAIL down from VDD and the pair integrates, the latch regenerates, one NAND2 of the output latch, and the Q inverter into 10 fF. A faster tail buys speed only by taking integration gain from the latch mismatch, which raises offset sigma toward the 10 mV limit, and a larger pair to win it back costs power that the 250 uW limit no longer has. What would help most is a shorter sense tile, whose met2 trunks now run the height of a 32 um tile, and a Q driven by a copy of the output NAND2 so that a read of 1 passes one gate after OUTL instead of three. Both change the drawn tile and were not tried.
