# Write column

The write column (`jervale_wcol`) holds one column's data latch and write driver in a tile of 3.60 um by 7.88 um, one column pitch wide. It sits on top of the column's cell stack, so its write bitlines run straight down into the stack's. A row of 16 tiles is the core's write row, and the tiles join by abutment on their horizontal lines.

## Circuit

The data latch moved here from the control block. D passes an input inverter and a transmission gate clocked by PRED and PREDB into the storage node DX, and an output inverter drives DL, which is the driver's data. A clocked keeper (XMDFP1 and XMDFP2, XMDFN2 and XMDFN1) holds DX from DL while the latch is shut and is off while it is open. The latch opens only in a precharge phase that leads into a write (see Control, decoder, wordline and write drivers, section "Phase clock and input latches"), so D may change while PRED is high, and DL holds once PRED falls.

The driver is `jervale_wdrv`: DL = 1 pulls WBLB low and DL = 0 pulls WBL low through a shared foot (XMFN) gated by WDEN, and a cross-coupled PMOS pair keeps the other bitline high. WDEN is the latched WE from the control block. It rises in the precharge phase before a write, once every wordline is low, and falls in the precharge phase before a read, so the bitlines take each write's data before its wordline rises and keep the last data through reads. The driver once had two hold PMOS that restored both bitlines high in every precharge. Taking them out, with the feet on WDEN, saved 15.4 uW at tt (Supply power by block, section "Levers").

Two devices changed size for the drawing, each with its reason beside it in the schematic: XMIN of the driver is 1.0 um (was 0.42 um), one finger of the pull-down diffusion it shares, and the keeper's XMDFP1 is 0.84 um (was 0.42 um), the width of the output PMOS beside it. Without them the diffusion would step within 0.25 um of a gate (see the failure note "Write column: diffusion steps too close to a gate").

## Drawing

`layout/wcol.py` draws the tile from the bottom up in four device rows.

| Rows, bottom up | Contents |
|---|---|
| VSS rail over a substrate tap strip | the tap for the driver NMOS, which stands between the stack's n-well and the tile's own |
| driver NMOS | one 1.0 um diffusion: XMFN, XMAN1 and XMBN1 as two fingers each, then XMIN |
| gate heads, WDEN line, DB and DL stubs, cross-coupled gates | DB and DL as poly U bars over WBL and WBLB, XMFN's two pads on the WDEN line |
| driver PMOS | cross-coupled pair, then XMIP on the gate poly it shares with XMIN |
| VDD rail | shared by both PMOS rows; the n-tap sits at the left end of the driver PMOS row |
| latch PMOS, gap, latch NMOS | five gates each, the shared ones running through the gap |
| VSS rail | with the butted substrate tap at the latch NMOS row's left end |

The transmission gate and the keeper put PRED and PREDB on neighbouring gates, with the opposite order in the PMOS and NMOS rows. PRED is one poly shape, the NMOS gate of the transmission gate, which jogs in the gap over to the keeper's PMOS gate and takes its contact to the PRED line there. The two PREDB gates have their own pads, joined over the PRED line by a met2 jumper.

DL comes down from the latch to the driver on a met2 trunk at x 2.05, and DB, made by XMIN and XMIP, reaches XMAN1's gates on another at x 2.95. VSS runs up the stack's VSS line at x 2.42 from the bottom edge and joins both VSS rails.

## Pins

| Pin | Layer | Where | Notes |
|---|---|---|---|
| WBL | met2 | x 0.28, bottom edge | joins the stack's WBL |
| WBLB | met2 | x 3.32, bottom edge | joins the stack's WBLB |
| VSS | met2 | x 2.42, bottom edge | joins the stack's VSS line |
| VSS | met1 | y 0.27 and y 7.64, edge to edge, 0.32 um wide | the upper one continues into the replica column |
| VDD | met1 | y 4.535, edge to edge, 0.32 um wide | never touches the stack's VDDA |
| WDEN | met1 | y 1.96, from x 0.07 to 3.53, 0.23 um wide | one strap a byte joins the tiles |
| PRED, PREDB | met1 | y 6.495 and y 6.945, edge to edge, 0.23 um wide | |
| D | met2 | x 0.675, top edge | |

Met3 and above are empty. The bottom edge carries met2 only at WBL, VSS and WBLB, so the stack's RBL (x 0.95) and VDD (x 1.80) lines end there against nothing.

## Seams

At the bottom edge the tile meets the top row of the stack, whose n-well (on VDDA) reaches the seam, so the tile has no n-well within 3.30 um of that edge and its driver NMOS starts 0.685 um up. Between the two n-wells that NMOS would be more than 15 um from any substrate tap in a row of 16 tiles, so a tap strip runs under the lower VSS rail, and its p implant meets the top cell's own at the seam over x 0.87 to 2.99 (failure note "Write column: no substrate tap between the two n-wells"). At the sides the rails and lines join their neighbours', and everything else keeps at least half a spacing from the edge. The driver NMOS diffusion and the butted tap of the latch NMOS row start 0.125 um in from the left edge, where their implants start, so that each implant encloses them by the kit's 0.125 um (nsd.5a, psd.5a) in the tile alone and in the leftmost column of the core, and the tap strip starts 0.13 um above the bottom edge, the least space from a p+ tap to the n-well that the cell stack's top row brings to the seam (diff/tap.11). Every PMOS diffusion lies between x 0.18 and 3.42, so the tile is clean alone, where its n-well ends at the tile edge.

The seams were proven on a scratch assembly (not committed) of 16 columns, each a precharge tile, a cell stack and a write column at 3.6 um pitch, with the replica column right of the last one, at the core's heights. KLayout's deck (one thread) and Magic's full rules, latch-up rules included, found no error in it. The same assembly with the tile as first drawn, without the tap strip, gave 73 of Magic's LU.2. The sense rows were left out, because their tiles are being redrawn.

## Verification

`signoff/jervale_wcol.toml` checks the tile alone: DRC in KLayout and Magic, LVS, its extraction, and the bench `benches/wcol_write.sp` at all five corners. Three of the kit's rules are in neither of signoff's decks, implant enclosure of diffusion and tap (nsd.5a, psd.5a) and p+ tap to n-well space (diff/tap.11); `make implants` runs `layout/implant_check.py` for them on this tile, the other drawn tiles and the core. The bench drives D, PRED, PREDB and WDEN through 1 kOhm with 0.1 ns edges. WDEN rises while PRED is high and stays up through both writes. D rises while PRED is high, PRED falls, D falls again, and only then does the cell's WWL pulse, so a 1 is written only if the latch held it. PRED then opens again with D low, the bitlines swap while WWL is low, and the second write stores the 0. The cell is word 0 of 16 cells from `cells/jervale_bitcell.spice`, at the far end of each write bitline. The bitline wire is estimated as 49 um of met2 (the stack's height) at 0.2 fF/um, 4.9 fF at each end, with 45 Ohm between.

| Run | Result |
|---|---|
| `signoff run signoff/jervale_wcol.toml` | SIGNOFF PASS; `wcol_writes` 2 bits at tt, ss, ff, sf and fs (extracted tile, without the hold pair) |

The extraction (`signoff extract`, capacitance only) of the tile as first drawn put 3.0 fF on DL, 2.2 fF on DB, 1.7 fF on the enable line and 1.3 to 1.6 fF on PRED and PREDB inside the tile. The write column has no planted fault of its own. The foot slip that was planted here before (its gate typed VDD) draws no current once nothing holds the bitlines high, so it moves no figure. Its place is taken by a slip in the control block's SAE buffer (Design review, row 27).
