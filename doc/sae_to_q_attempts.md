# SAE to valid Q: attempts at 1.0 ns

The project row `sae_to_q` holds `read_access.t_sae_to_q_ns`, the time from SAE at half swing to the later of a read of 1 and a read of 0 valid within 10 % of its rail, at most 1.0 ns at every corner and both temperature ends. It is not met. Eleven designs were tried. The figures of attempts 0 to 6 come from `read_access` in `signoff sim` runs on 2026-12-25, on the schematic unless it says extracted (the drawn column's extracted netlist, with the control block, row driver and replica on the schematic).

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

## Attempts with the redrawn tile

The designs below were measured with `benches/sizing/sense_stages.sp` (Column, replica and sense path, section Stage delays), at ss, 105 C, 1.62 V, on the schematic or on the tile extracted alone (Magic, capacitance only), with runs of 2026-12-26 between 01:05 and 02:24 UTC. The figure is SAE at half swing to Q within 10 % of its rail for a read of 1 and a read of 0. On this bench the tile as it was (attempt 6) gives 2.66 and 2.52 ns extracted, the same 2.66 ns that `read_access` gave at ss, 105 C. Sizes are W/L in um.

| Attempt | Sense amplifier | Read 1, read 0 (ns) | What stopped it |
|---|---|---|---|
| 7 | Q from its own NAND2 on OUTL and QIB (1.0/0.25 PMOS on OUTL, 0.42/0.5 on QIB, two 1.0/0.15 NMOS), an idle copy of it on OUTR and QI, the inverter on QIB removed; tile redrawn 22.76 um tall | schematic 1.86, 1.75; extracted 2.52, 2.66 | a read of 1 gains 0.14 ns, but OUTR now carries the idle copy and 6.8 fF of wiring, and a read of 0 loses 0.14 ns, so the later read stays at 2.66 ns |
| 7a | as 7 without the idle copy | schematic 1.92, 1.57 | OUTL alone carries the Q gate, which slows a read of 1 and leans the offset; not drawn |
| 7b | as 7 with the Q gate at 0.6 um | schematic 1.99, 1.81 | slower both ways; not drawn |
| 8 | as 7 with the tail at 0.42/0.15 or 0.84/0.5 | schematic 1.32, 1.36 and 1.36, 1.40 | the weak tail is what holds the offset sigma (attempt 3), and at ff the sigma was 6.98 mV against the 7 mV budget; not drawn |
| 9 | as 7 with the output latch PMOS on OUTL and OUTR (XMAP1, XMBP1) at 1.0, 1.2 or 1.6 instead of 0.8, so that QIB rises sooner; Q gate PMOS at 0.8 or 1.4 (sizes changed in the extracted netlist) | extracted 2.52, 2.56 at 1.0; 2.52, 2.51 at 1.2; 2.52, 2.45 at 1.6; Q PMOS 1.4 with 1.2: 2.36, 2.54; Q PMOS 0.8: 2.66, 2.64 | each step takes a little from both reads; 1.0 keeps the output PMOS row at the Q gate's width, and wider gates add OUT load and read energy |
| 10 | 9 with XMAP1 and XMBP1 at 1.0/0.25, tile 21.37 um tall with the latch PMOS gates contacted above their row | schematic 1.85, 1.70; extracted 2.52, 2.52 | `read_access` on the extracted column gave 2.538 ns at ss, 105 C, but `macro_power` gave 251.43 uW at tt against the 250 uW limit (249.22 uW with the tile before on the same tree). The idle copy drew crowbar current through its stack on every read of 0 while OUTR fell slowly |
| 11, kept | 10 with the idle copy replaced by two MOS capacitors on OUTR of the Q gate's OUTL sizes (1.0/0.25 PMOS, 1.0/0.15 NMOS) | schematic 1.81, 1.70; extracted 2.50, 2.51 | `sae_to_q` still missed, for the reason below |

Attempt 11 is the design in `cells/jervale_sense.spice`. `read_access` on the extracted column (`signoff sim signoff/jervale.toml read_access --corner ss --at temp=105`, and the same at ss with temp=-40 and at tt, 2026-12-26 02:18 to 02:23 UTC) gives SAE to Q of 2.517 ns at ss, 105 C, 2.124 ns at ss, -40 C, and 1.360 and 1.741 ns at tt, -40 and 105 C. Read access is 3.092 ns at ss, 105 C, inside the 3.5 ns stretch goal but not the 3.0 ns one, and 2.672 ns at ss, -40 C. `macro_power` at tt gives 248.65 uW (02:05 UTC).

Part of the gain in read access is not the tile's: the replica and control block changed at the same time, and RWL to SAE is now 0.57 ns at ss, 105 C. The same run with the tile before (a scratch copy of the configuration pointing at that tile's column and schematic, 01:53 UTC) gives 3.234 ns of access and 2.66 ns of SAE to Q, so the tile's own share is 0.14 ns of each. The stage table shows where the time goes: OUTL reaches half swing 1.41 ns after SAE and 10 % of VDD only at 2.92 ns, because the whole fall of OUTL runs through the 0.42/0.5 tail. One gate after OUTL is worth little while OUTL itself takes 1.5 ns to go from half swing to low.

Those runs had the replica column as a schematic. Once its drawn extraction was listed (02:38 UTC, `read_access --corner ss,tt`), SAE comes later, because RWLD and the replica bitline carry their drawn wire, and read access at ss, 105 C is 3.434 ns with SAE to Q at 2.519 ns. The replica still leaves a read of 0 a weak-cell factor of 3.0 at worst (3.035 at fs, 105 C, in the CI run of 760ad67) against the 1.7 it needs, so there is room to fire SAE sooner.

## Why 1.0 ns is out of reach here

At ss, 1.62 V the sense path after SAE is the tail pulling TAIL down while the pair integrates, the latch regenerating, and then the Q gate into 10 fF for a read of 1, or QIB's NAND2 and the Q gate for a read of 0. A faster tail buys speed only by taking integration gain from the latch mismatch, which raises offset sigma toward the 10 mV limit, and a larger pair to win it back costs power that the 250 uW limit no longer has. A shorter sense tile and a Q driven by a copy of the output NAND2 were tried in attempts 7 to 11. Together they take 0.14 ns off, because the fall of OUT itself, set by the tail, is most of what is left.
