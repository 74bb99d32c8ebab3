# VREF pulled down by the drawn sense tile

| Symptom | Cause | Fix |
|---|---|---|
| `vref_recovery` read VREF 65 to 83 mV low as the second SAE started to rise, at every corner, on the extracted column, against 1.1 mV on the schematic | The first drawn sense tile coupled RBL to VREF by 2.28 fF a column (Magic extraction, capacitance only). The RBL gate stub of the input quad ran 0.14 um below the VREF line that crossed the whole tile, and VREF's two met2 lines ran beside RBL's for 4.4 um. Eight bitlines reading 0 fall by about a volt before SAE and drag the shared VREF of all 16 amplifiers with them | In `layout/sense.py` a VSS level now runs between the RBL and VREF gate levels, VREF has one met2 line at the far edge from RBL, RBL loses its mirrored line, and the VREF line ends at the tile's right edge instead of crossing RBL. The coupling fell to 0.15 fF a column |

## Attempts at 2 mV

The row `vref_recovery` (at most 2 mV) is still missed. Every figure below is `vref_recovery` from `signoff sim` on 2026-12-25.

| Attempt | Schematic column | Extracted column |
|---|---|---|
| Landed amplifier, 10 kOhm source | 5.0 to 13.0 mV | not run |
| TAIL reset to VDD, 5 kOhm source | 1.1 to 1.2 mV | 65 to 83 mV (first drawn tile) |
| Re-routed tile as above, 5 kOhm | | 3.6 to 4.7 mV |
| Re-routed tile, 2 kOhm | | 3.6 mV at ff |
| Re-routed tile, 1 kOhm | | 2.0 mV at ff |
| DL ballast in the sense tile, 5 kOhm, VREF decoupling raised from 4 to 12 gate capacitors (about 400 fF) | | 9.7 mV at ff, VREF now high |

What is left is the 0.15 fF that RBL still couples to VREF in each drawn amplifier, near the input quad, times the eight or more bitlines that fall before SAE. A lower source impedance helps little, because the disturbance arrives within a nanosecond of SAE. Reaching 2 mV with a source a user can build needs the RBL and VREF gate stubs of the quad shielded from each other down to a few hundredths of a femtofarad, which the tile's row-based drawing does not give yet.

The last attempt shows that decoupling alone does not serve. With about 400 fF the error changed sign and grew to 9.7 mV (VREF 17 mV high at the second CLK edge), so a slow part of the disturbance outlasts the 20 ns cycle once the node is heavier, and it outweighs the smaller in-read coupling. The macro keeps its four capacitors.
