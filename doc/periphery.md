# Control, decoder, wordline and write drivers

The periphery turns CLK, WE, A0..A3 and D0..D15 into one wordline pulse a cycle, and it makes sure that nothing in the array is released while a wordline is still up. Every gate is static CMOS on kit transistors, and the only capacitors are wire estimates.

## Phase clock and input latches

The cycle in jervale_ctrl hangs off three NOR gates. PH = NOR(CLK, not WLOFF) is high only when CLK is low and the dummy wordline detector reports every wordline low, and it drives PCHB low (precharge) and resets the SAE latch. PRE0 = NOR(CLK, not WLOFF, WE_P) opens the WE and address latches, so in a write cycle they also wait until WE_P has fallen. The 16 data latches have their own clock, PRED = NOR(CLK, not WLOFF, WE_P, WEN), where WEN is the WE input after its input inverter. The data latches therefore open only in a precharge phase that leads into a write, and in a read cycle DL keeps the last write data while the data latch clock pair stays still. CLK rising pulls PH, PRE0 and PRED low through a single NMOS each. PREB and PREDB are above 90 % of VDD within 0.16 ns of CLK at tt and 0.23 ns at ss, ahead of the inputs changing 0.3 ns after CLK. Each input also passes an inverter before its transmission gate, which adds one gate of hold margin.

Each latch is a transmission gate (0.42 um NMOS and 0.42 um PMOS) into the storage node, an output buffer, and a clocked keeper that takes its feedback from the buffer output (AL, DL or WEL). The keeper is off while the latch is open, so it never fights the input. There is no separate feedback inverter.

CLK falling does not start precharge by itself. If a wordline is still falling, WLOFF is still low, so precharge, WE_P and the latches all wait. The enables are gated by CLK directly, so a late wordline is switched off at CLK falling at the latest. With a 2 ns high phase at tt the order after CLK falling is: WWL0 at half swing 0.82 ns, WLOFF 1.22 ns, PCHB low 1.52 ns, WE_P low 1.76 ns, the WE and address latches open at 2.14 ns. The data latches stay shut there, because the next cycle reads. These times were taken before the periphery tiles were drawn.

| Signal | High when | Drives |
|---|---|---|
| PH | CLK low and WLOFF high | PCHB driver, SAE latch reset |
| PRE0, PREB | CLK low, WLOFF high and WE_P low (PREB inverted) | WE and address latches |
| PRED, PREDB | as PRE0, and the WE input high (PREDB inverted) | data latches |
| PCHB | not in precharge | 17 precharge gates, and every enable gate |
| WE_P | PCHB high and WE latched high | the latch clocks |
| WDEN | WE latched high | 16 write driver feet |
| WWLEN | write, from PCHB rising until the delay chain ends it | 17 row drivers |
| RWLEN, RWLD | read, from PCHB rising until SAE is set | 17 row drivers, the replica dummy cell |
| SAE | from the replica (SAE_RAW) until precharge | 16 sense amplifiers |

The enables take PCHB from the PCHB output node itself, so no wordline can rise before precharge has ended.

## Write pulse

S = PCHB and WEL and CLK starts the pulse, and WWLEN = S and not DONE, where DONE is S through a delay chain. The chain has two slow stages, each a 0.42/2.8 um NMOS pulling down a 1.0/2.0 um MOS gate load, with an ordinary inverter after each. Only the rising edge of S is slow. Two long stages swing about half the charge of the four short stages used before, for the same delay. Each slow stage has its own reset PMOS driven straight from S, so the chain is back at rest within 0.62 ns of S falling even at ss, and a short precharge phase cannot shorten the next pulse. The pulse at WWL is longest at fast-N slow-P, 105 C (kit sf), at 4.41 ns, under the 5 ns limit, and shortest at ff, at 2.76 ns.

## Read and the SAE latch

RWLEN = PCHB and not WEL and CLK and not SAE. RWLD is made from RWLEN by a copy of the row read driver (same NAND2 and inverter sizes), so it rises with the selected RWL. The SAE latch is a pair of cross-coupled NOR2 gates, set by SAE_RAW and reset by PH. RWLEN is gated by the latch node that falls first (SAEQB), so the read wordline ends one gate after SAE_RAW rises. When the replica bitline recovers and SAE_RAW falls again, the latch holds SAE high until precharge, so SAE fires exactly once in a read.

## Decoder, drivers and dummy wordline

The decoder is two 2-to-4 NAND2 predecoders (A1:A0 and A3:A2) followed by a NAND2 and an inverter for each row, giving SEL0..SEL15 active high. Row r is selected when A3..A0 spell r in binary. SEL settles in the precharge phase, while both enables are low, so decoder glitches never reach a wordline.

Each row driver is a NAND2 of SEL and the enable followed by one inverter, for WWL and for RWL. One stage keeps the count of off devices low in standby. The final PMOS is pfet_01v8_hvt at L = 0.25 um because it is off in standby. The enables switch every cycle into 17 drivers while SEL is static within a cycle, so the enable input of each NAND2 is small (0.7 um NMOS, 0.42 um PMOS) and the SEL NMOS is 1.5 um wide to keep the pull-down strength. RWLD is made by a copy with the same sizes.

jervale_dummywl is a jervale_wldrv with SEL tied to VDD, loaded with the gate load of 17 cells (lumped MOS gates sized from the current bit cell) and 68 um of wire on each line. A NOR2 at its far end, skewed with weak series PMOS, makes WLOFF only once both dummy lines are close to ground. Note that the lumped gate load must follow the cell if its access devices change size.

## Write driver

jervale_wdrv, in the write column under each column's cell stack, pulls one write bitline low while WDEN is high. D = 1 pulls WBLB low, so the cell stores Q = 1, and D = 0 pulls WBL low. Each side has a 2.0 um NMOS gated by the data, and the two sides share one 2.0 um foot NMOS gated by WDEN, because only one side conducts at a time. A cross-coupled pair of 0.84 um PMOS keeps the other bitline high.

WDEN is the latched WE, buffered in the control block. The WE latch and the data latches open together in the precharge phase, once WLOFF reports every wordline low and WE_P has fallen, so before a write WDEN rises and the bitlines take the new data while every wordline is still low. Nothing moves on the bitlines in the write cycle itself, and WWL only has to flip the cell. Before a read WDEN falls, and the bitlines stay where the last write left them through any number of reads. Restoring both bitlines high in every precharge, as the driver first did, cost about 15 uW at tt (Supply power by block, section "Levers"). WE_P, the write pulse, now only gates the latch clocks in the control block.

## Device choices

Every PMOS in these blocks is pfet_01v8_hvt. An operating point at ff, 105 C and 1.98 V gives an off pfet_01v8 at L = 0.15 um about 107 nA/um, against 0.27 nA/um for pfet_01v8_hvt at the same length and 0.5 pA/um at L = 0.25 um. The off nfet_01v8 at L = 0.15 um gives 0.1 nA/um.

The standby current of these blocks was taken at ff, 105 C and 1.98 V from a run of ctrl, decoder, 16 row drivers, the dummy wordline and 16 write drivers, with CLK held low, WE low, the odd data bits toggled until 70 ns and 20 fF on every write bitline, averaged over the last 10 ns of 100 ns. It is 27.4 nA (0.11 nA a bit), against 35.6 nA for the netlists from before the power cuts below. Most of it is the L = 0.15 um devices that are off in standby in the latches and in the wide enable, PCHB and SAE buffers. Those buffers set the read path, so we kept them short.

| Block | Before (nA) | Now (nA) |
|---|---|---|
| jervale_ctrl | 23.6 | 16.2 |
| 16 x jervale_wdrv | 4.8 | 4.4 |
| jervale_decoder | 5.3 | 5.3 |
| 16 x jervale_wldrv | 1.0 | 0.9 |
| jervale_dummywl | 0.8 | 0.7 |

## Wire estimates held here

The row tiles, write columns and replica column are drawn, so the wires inside them come from their extractions. Only the runs between those tiles and the control block, which is still a schematic, keep an estimate.

| Net | Estimate | Block |
|---|---|---|
| AL0..AL3 | 20 um, 4 fF each | jervale_ctrl |
| PRED, PREDB, WDEN | 62 um from the control corner up to the write row, 12.4 fF each | jervale_ctrl |
| WWLEN, RWLEN | 5 um to the first row tile, 1 fF each | jervale_ctrl |
| RWLD, SAE_RAW | 62 um along the foot of the core to the replica column, 12.4 fF each | jervale_ctrl |
| PRE0, PREB | 14 um, 2.8 fF each | jervale_ctrl |
| PL and PH predecode lines | 47 um up the row tiles, 9.4 fF each | jervale_decoder |
| dummy WWL and RWL | 68 um, 13.6 fF each | jervale_dummywl |
| WLOFF | 70 um, 14 fF | jervale_dummywl |

The PCHB and SAE runs belong to the columns, and each row's wordline segments to the cells and the row tile.

## Supply power

The table by block for the drawn tiles and each power lever's worth are in Supply power by block. The runs below are older, from the netlists before any periphery tile was drawn. Supply power is measured on a copy of the whole macro at tt, with the macro_power stimulus (alternating reads and writes at 50 MHz, data from the fixed-seed LFSR) and each block group on a supply of its own, averaged over the same 14 cycles as macro_power. `python3 benches/power_split.py OUTDIR` makes and runs that copy. Each group's figure includes the loads it drives, so ctrl is charged for PCHB, SAE, WE_P and the enables. To see where ctrl's energy goes, a second scratch copy, which is not kept, put every section of ctrl, wdrv and dummywl on its own supply.

| Group | Before (uW) | Now (uW) |
|---|---|---|
| jervale_ctrl | 96.0 | 73.2 |
| 16 x jervale_wdrv | 31.0 | 30.7 |
| jervale_dummywl | 11.1 | 10.7 |
| jervale_decoder | 4.7 | 4.8 |
| 16 x jervale_wldrv | 6.7 | 6.7 |

| Section of ctrl | Before (uW) | Now (uW) | Main load |
|---|---|---|---|
| SAE buffer | 14.3 | 14.2 | 16 sense amplifier clocks |
| PCHB driver | 7.7 | 7.5 | 17 precharge gates and their run |
| latch clocks (PRE0, PREB, PRED, PREDB) | 15.7 | 9.0 | 21 transmission gates and keepers, 120 um of wire |
| WE_P buffer and its NAND | 14.9 | 7.4 | 16 write drivers and 64 um |
| write pulse delay chain and S | 10.1 | 6.3 | its own MOS gate loads |
| WWLEN, RWLEN, RWLD | 12.9 | 10.2 | 17 row drivers, the replica dummy cell |
| input inverters, latch outputs | 11.8 | 10.0 | DL wires and write driver data gates |
| PH, CLK copies, WLOFFB, SAE latch, rest | 8.6 | 8.6 | |

| Section of wdrv and dummywl | Before (uW) | Now (uW) |
|---|---|---|
| write bitline restore (wdrv hold PMOS) | 28.2 | 27.5 |
| wdrv cross-coupled pair and data inverter | 2.9 | 3.2 |
| dummy row driver and its two lines | 6.7 | 6.8 |
| WLOFF detector and buffer | 4.4 | 3.9 |

### Attempts

Each attempt below was measured with the split above, on the schematic.

1. Unclocked keepers and smaller clock drivers. The clocked keepers and the feedback inverters were replaced by a long-L keeper inverter from the latch output, and the transmission gate PMOS went from 0.84 to 0.42 um. The latch clocks fell from 15.7 to 9.4 uW, but the input inverters rose from 4.5 to 42.5 uW, because the keeper held part of the latches half way. ctrl_timing failed at ss (cells_ok = 2), so this was dropped (see the note on the unclocked keeper).
2. Clocked keepers fed from the latch output, with every other change of this cut: PRE0 and PREB drivers sized for the smaller load, minimum AL and DL buffers, a shared foot and 0.42 um hold PMOS in the write driver, a two-stage write pulse chain, small enable inputs in the row drivers, and a 1.0/0.5 um WLOFF buffer. ctrl went from 96.0 to 76.1 uW, write drivers from 31.0 to 30.5 uW and the dummy wordline from 11.1 to 10.7 uW.
3. A separate clock for the 16 data latches, which opens only ahead of a write. ctrl went to 73.0 uW. PREDB then reached 90 % of VDD 0.27 ns after CLK at ss, against 0.24 ns before the cuts.
4. PREDB PMOS from 4 to 6 um and the PRED pull-down from 2.0 to 2.5 um, which brought that time back to 0.23 ns at ss. ctrl is 73.2 uW, the present state.

### What is left

Most of what remains in ctrl is the charge of loads in other blocks. The SAE buffer (14.2 uW) charges the clock inputs of the 16 sense amplifiers (about 11 fF each by gate area), and the PCHB driver (7.5 uW) charges the 17 precharge gates. Together with WE_P into 16 write drivers (6.6 uW) and the enables into 17 row drivers (10.2 uW), that is about 38 uW. The rest of ctrl cannot go below a few microwatts for each of the latches, the delay chain and the phase clock.

The write driver figure is almost all the restore of one write bitline a column in every write (about 21 fF each, so 16 x 21 fF x (1.8 V)^2 x 25 MHz = 27 uW), which the cycle in the architecture requires. The dummy wordline swings a fully loaded row in every cycle, so that WLOFF tracks the real rows. Leaving the write bitlines at the last written data instead of restoring both high in precharge would swing only the columns whose data changes, about half of them with random data, and save about 14 uW. That changes the precharge state of the write bitlines, which the array's leakage budget and the cell sizing assume, so it is not done here.

## ctrl_timing

The block bench drives ctrl, the decoder, 16 row drivers, the dummy wordline and 16 write drivers through write word 0 (0x5555), read word 0, write word 1 (0xAAAA) and read word 1, with the inputs launched 0.3 ns after CLK rising. The wordlines carry lumped 17-cell gate loads and wire, the bitlines 12 fF each, and four real cells on rows 0 and 1 show that the writes land (cells_ok = 4). SAE_RAW comes from RWLD through 20 kOhm and 20 fF and two inverters, so it also falls once RWLD ends, as the replica does. The waveforms go to `ctrl_timing.dat`, and `measure/ctrl_timing.py` prints the figures.

| Figure | Meaning |
|---|---|
| t_wwl_pulse_ns | shortest WWL pulse at half swing |
| wl_low_margin_ns | least time, over cycles, from the last WWL or RWL below 10 % of VDD to the first write bitline rising 10 % of VDD above its low point or any AL or DL moving 10 % of VDD, negative if out of order |
| sae_edges | SAE rising edges in the worst read cycle, must be 1 |
| t_clk_rwl_ns | slowest CLK to RWL, both at half swing |

Results on the schematic, from `signoff sim signoff/jervale.toml ctrl_timing --corner C` (about 2.5 minutes a corner on one core):

| Corner | t_wwl_pulse_ns | wl_low_margin_ns | sae_edges | t_clk_rwl_ns | cells_ok |
|---|---|---|---|---|---|
| tt | 3.16 | 6.69 | 1 | 0.54 | 4 |
| ss | 4.07 | 5.69 | 1 | 0.86 | 4 |
| ff | 2.76 | 7.10 | 1 | 0.46 | 4 |
| fast-N slow-P 105 C (kit sf) | 4.41 | 5.40 | 1 | 0.70 | 4 |
| slow-N fast-P -40 C (kit fs) | 3.20 | 6.58 | 1 | 0.65 | 4 |

With a 10 ns high phase every wordline is down long before CLK falls, so wl_low_margin here mostly shows the gap to the precharge phase. The case the interlock is for, a wordline still up when CLK falls, is the 2 ns high phase described under the phase clock above. It was run as a one-off variant of this deck (CLK high for 1.9 ns plus its edges) and gave wl_low_margin = 1.00 ns at tt and 1.80 ns at ss.
