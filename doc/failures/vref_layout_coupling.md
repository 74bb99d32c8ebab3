# VREF pulled down by the drawn sense tile

| Symptom | Cause | Fix |
|---|---|---|
| `vref_recovery` read VREF 65 to 83 mV low as the second SAE started to rise, at every corner, on the extracted column, against 1.1 mV on the schematic | The first drawn sense tile coupled RBL to VREF by 2.28 fF a column (Magic extraction, capacitance only). The RBL gate stub of the input quad ran 0.14 um below the VREF line that crossed the whole tile, and VREF's two met2 lines ran beside RBL's for 4.4 um. Eight bitlines reading 0 fall by about a volt before SAE and drag the shared VREF of all 16 amplifiers with them | In `layout/sense.py` a VSS level now runs between the RBL and VREF gate levels, VREF has one met2 line at the far edge from RBL, RBL loses its mirrored line, and the VREF line ends at the tile's right edge instead of crossing RBL. The coupling fell to 0.15 fF a column |

## Attempts at 2 mV

The row `vref_recovery` (at most 2 mV) was missed until the tile was redrawn. Every figure below is `vref_recovery` from `signoff sim`, on 2026-12-25 except the last row (2026-12-26).

| Attempt | Schematic column | Extracted column |
|---|---|---|
| Landed amplifier, 10 kOhm source | 5.0 to 13.0 mV | not run |
| TAIL reset to VDD, 5 kOhm source | 1.1 to 1.2 mV | 65 to 83 mV (first drawn tile) |
| Re-routed tile as above, 5 kOhm | | 3.6 to 4.7 mV |
| Re-routed tile, 2 kOhm | | 3.6 mV at ff |
| Re-routed tile, 1 kOhm | | 2.0 mV at ff |
| DL ballast in the sense tile, 5 kOhm, VREF decoupling raised from 4 to 12 gate capacitors (about 400 fF) | | 9.7 mV at ff, VREF now high |
| Redrawn tile, 5 kOhm (below) | | 1.96 mV at tt, 2.23 mV at ff, 1.78 mV at ss, 1.57 mV at sf, 2.12 mV at fs, with the drawn replica and write column |

In the tile before the redraw, what was left was the 0.15 fF that RBL still coupled to VREF in each amplifier, near the input quad, times the eight or more bitlines that fall before SAE. A lower source impedance helps little, because the disturbance arrives within a nanosecond of SAE. The redrawn tile below takes the coupling to 0.113 fF, which was enough, together with an earlier SAE from the replica (the old tile went from 4.66 to 3.75 mV on today's tree).

The last attempt shows that decoupling alone does not serve. With about 400 fF the error changed sign and grew to 9.7 mV (VREF 17 mV high at the second CLK edge), so a slow part of the disturbance outlasts the 20 ns cycle once the node is heavier, and it outweighs the smaller in-read coupling. The macro keeps its four capacitors.

## Redrawn tile

In the redrawn tile (7.20 x 21.37 um) RBL reaches only the gate levels under the two rows of the input quad, from the top edge, and every RBL level has a VSS level between it and the VREF level below it. The first drawing of the tile still coupled 0.164 fF, because in the lower quad row the XMIL fingers sit right of the centre and the XMIR fingers left of it, so RBL's stub ran over the li that took XMIR's gate contact down to VREF. The XMIR fingers of that row are now contacted above their diffusion and join the VREF level of the upper row from below, and VREF's stubs cross no RBL stub anywhere. The remaining coupling is 0.113 fF (Magic, tile alone, capacitance only). A variant drawn only to measure, with both quad rows in the same order, still coupled 0.085 fF, so most of what remains is where the fingers of the two inputs face each other across their shared TAIL contact.

`signoff sim signoff/jervale.toml vref_recovery --corner tt --out build/work/sense/final/vref_tt` and the same at ff (2026-12-26, 02:16 to 02:19 UTC) gave 1.73 mV at tt and 1.72 mV at ff, with all 64 bits read right, so the row is met at both corners. The control block, replica and write column changed in the same tree, so the same run was repeated at ff with the tile it replaced (a scratch copy of the configuration pointing at that tile's column and schematic): 3.75 mV. The 2 mV that the tile takes off is the tile's own. The other three corners were run afterwards with the drawn replica and write column listed (`signoff sim signoff/jervale.toml vref_recovery --corner ss,sf,fs`, 02:36 to 02:39 UTC): 1.78 mV at ss and 1.57 mV at sf, met, and 2.12 mV at fs (slow NMOS, fast PMOS, -40 C), 0.12 mV over the row, so the row stays open. Once the SAE_RAW run had its wire estimate, tt and ff gave 1.96 and 2.23 mV (`signoff sim signoff/jervale.toml vref_recovery --corner ff,tt,fs`, 04:07 UTC), because SAE now fires a little later after the first read's kick, so the row misses at ff and fs.
