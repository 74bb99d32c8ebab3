# Control, decoder, wordline and write drivers

The periphery turns CLK, WE, A0..A3 and D0..D15 into one wordline pulse a cycle, and it makes sure that nothing in the array is released while a wordline is still up. Every gate is static CMOS on kit transistors, and the only capacitors are wire estimates.

## Phase clock and input latches

The cycle in jervale_ctrl hangs off two NOR gates. PH = NOR(CLK, not WLOFF) is high only when CLK is low and the dummy wordline detector reports every wordline low, and it drives PCHB low (precharge) and resets the SAE latch. PRE0 = NOR(CLK, not WLOFF, WE_P) opens the 21 input latches, so in a write cycle they also wait until WE_P has fallen. CLK rising pulls both gates low through a single NMOS each, so the latches are shut within 0.13 ns of CLK at tt, ahead of the inputs changing 0.3 ns after CLK. Each input also passes an inverter before its transmission gate, which adds one gate of hold margin.

CLK falling does not start precharge by itself. If a wordline is still falling, WLOFF is still low, so precharge, WE_P and the latches all wait. The enables are gated by CLK directly, so a late wordline is switched off at CLK falling at the latest. With a 2 ns high phase at tt the order after CLK falling is: WWL0 at half swing 0.69 ns, WLOFF 1.05 ns, PCHB low 1.33 ns, WE_P low 1.58 ns, WBLB restored 1.75 ns and the latches open at 2.0 ns.

| Signal | High when | Drives |
|---|---|---|
| PH | CLK low and WLOFF high | PCHB driver, SAE latch reset |
| PRE0, PREB | CLK low, WLOFF high and WE_P low (PREB inverted) | latch transmission gates and keepers |
| PCHB | not in precharge | 17 precharge gates, and every enable gate |
| WE_P | PCHB high and WE latched high | 16 write drivers |
| WWLEN | write, from PCHB rising until the delay chain ends it | 17 row drivers |
| RWLEN, RWLD | read, from PCHB rising until SAE is set | 17 row drivers, the replica dummy cell |
| SAE | from the replica (SAE_RAW) until precharge | 16 sense amplifiers |

The enables take PCHB from the PCHB output node itself, so no wordline can rise before precharge has ended.

## Write pulse

S = PCHB and WEL and CLK starts the pulse, and WWLEN = S and not DONE, where DONE is S through a delay chain. The chain has four slow stages, each a 0.42/1.35 um NMOS pulling down a 1.0/2.0 um MOS gate load, with an ordinary inverter after each. Only the rising edge of S is slow. Every slow stage has its own reset PMOS driven straight from S, so the chain is back at rest within 0.4 ns of S falling even at ss, and a short precharge phase cannot shorten the next pulse. The pulse at WWL is longest at fast-N slow-P, 105 C (kit sf), at 4.2 ns, under the 5 ns limit, and shortest at ff, at 2.6 ns.

## Read and the SAE latch

RWLEN = PCHB and not WEL and CLK and not SAE. RWLD is made from RWLEN by a copy of the row read driver (same NAND2 and inverter sizes), so it rises with the selected RWL. The SAE latch is a pair of cross-coupled NOR2 gates, set by SAE_RAW and reset by PH. RWLEN is gated by the latch node that falls first (SAEQB), so the read wordline ends one gate after SAE_RAW rises. When the replica bitline recovers and SAE_RAW falls again, the latch holds SAE high until precharge, so SAE fires exactly once in a read.

## Decoder, drivers and dummy wordline

The decoder is two 2-to-4 NAND2 predecoders (A1:A0 and A3:A2) followed by a NAND2 and an inverter for each row, giving SEL0..SEL15 active high. Row r is selected when A3..A0 spell r in binary. SEL settles in the precharge phase, while both enables are low, so decoder glitches never reach a wordline.

Each row driver is a NAND2 of SEL and the enable followed by one inverter, for WWL and for RWL. One stage keeps the count of off devices low in standby. The final PMOS is pfet_01v8_hvt at L = 0.25 um because it is off in standby.

jervale_dummywl is a jervale_wldrv with SEL tied to VDD, loaded with the gate load of 17 cells (lumped MOS gates sized from the current bit cell) and 68 um of wire on each line. A NOR2 at its far end, skewed with weak series PMOS, makes WLOFF only once both dummy lines are close to ground. Note that the lumped gate load must follow the cell if its access devices change size.

## Write driver

jervale_wdrv pulls one write bitline low while WE_P is high. D = 1 pulls WBLB low, so the cell stores Q = 1, and D = 0 pulls WBL low. Each pull-down is a series pair of 2.0 um NMOS with the lower one gated by WE_P. A cross-coupled pair of 0.84 um PMOS keeps the idle bitline high during the write, and two 1.5 um PMOS hold both bitlines high while WE_P is low. At tt the bitline reaches half swing about 0.1 ns after WE_P rises, well before WWL, and it is back above half swing 0.17 ns after WE_P falls.

## Device choices

Every PMOS in these blocks is pfet_01v8_hvt. An operating point at ff, 105 C and 1.98 V gives an off pfet_01v8 at L = 0.15 um about 107 nA/um, against 0.27 nA/um for pfet_01v8_hvt at the same length and 0.5 pA/um at L = 0.25 um. The off nfet_01v8 at L = 0.15 um gives 0.1 nA/um.

The standby current of these blocks at ff, 105 C and 1.98 V, averaged over the last 10 ns of a 100 ns transient with CLK held low, is about 71 nA (0.28 nA a bit): ctrl 29 nA, write drivers 26 nA, decoder 14 nA and the 17 wordline drivers 2 nA. The write drivers were still settling, because their stack nodes charge only through leakage after the last data change at 70 ns, and one driver at its operating point draws 0.5 nA. Most of the rest is the L = 0.15 um devices that are off in standby in the latches and in the wide enable, PCHB and SAE buffers. Those buffers set the read path, so we kept them short.

## Wire estimates held here

| Net | Estimate | Block |
|---|---|---|
| AL0..AL3 | 20 um, 4 fF each | jervale_ctrl |
| DL0..DL15 | 64 um, 12.8 fF each | jervale_ctrl |
| WE_P | 64 um, 12.8 fF | jervale_ctrl |
| WWLEN, RWLEN | 42.5 um, 8.5 fF each | jervale_ctrl |
| RWLD | 42.5 um up the replica column, 8.5 fF | jervale_ctrl |
| PRE0, PREB | 60 um, 12 fF each | jervale_ctrl |
| PA and PH predecode lines | 40 um, 8 fF each | jervale_decoder |
| dummy WWL and RWL | 68 um, 13.6 fF each | jervale_dummywl |
| WLOFF | 70 um, 14 fF | jervale_dummywl |

The PCHB and SAE runs and each row's wordline segments belong to the columns.

## ctrl_timing

The block bench drives ctrl, the decoder, 16 row drivers, the dummy wordline and 16 write drivers through write word 0 (0x5555), read word 0, write word 1 (0xAAAA) and read word 1, with the inputs launched 0.3 ns after CLK rising. The wordlines carry lumped 17-cell gate loads and wire, the bitlines 12 fF each, and four real cells on rows 0 and 1 show that the writes land (cells_ok = 4). SAE_RAW comes from RWLD through 20 kOhm and 20 fF and two inverters, so it also falls once RWLD ends, as the replica does. The waveforms go to `ctrl_timing.dat`, and `measure/ctrl_timing.py` prints the figures.

| Figure | Meaning |
|---|---|
| t_wwl_pulse_ns | shortest WWL pulse at half swing |
| wl_low_margin_ns | least time, over cycles, from the last WWL or RWL below 10 % of VDD to the first write bitline rising 10 % of VDD above its low point or any AL or DL moving 10 % of VDD, negative if out of order |
| sae_edges | SAE rising edges in the worst read cycle, must be 1 |
| t_clk_rwl_ns | slowest CLK to RWL, both at half swing |

Results on the schematic, from `signoff sim signoff/jervale.toml ctrl_timing --corner C` (about 2 minutes a corner on one core):

| Corner | t_wwl_pulse_ns | wl_low_margin_ns | sae_edges | t_clk_rwl_ns | cells_ok |
|---|---|---|---|---|---|
| tt | 3.08 | 6.71 | 1 | 0.56 | 4 |
| ss | 3.82 | 5.83 | 1 | 0.90 | 4 |
| ff | 2.63 | 7.17 | 1 | 0.49 | 4 |
| fast-N slow-P 105 C (kit sf) | 4.22 | 5.49 | 1 | 0.73 | 4 |
| slow-N fast-P -40 C (kit fs) | 3.11 | 6.62 | 1 | 0.67 | 4 |

With a 10 ns high phase every wordline is down long before CLK falls, so wl_low_margin here mostly shows the gap to the precharge phase. The case the interlock is for, a wordline still up when CLK falls, is the 2 ns high phase described under the phase clock above. It was run at tt as a one-off variant of this deck and gave wl_low_margin = 0.91 ns.
