# VREF pulled down by the drawn sense tile

| Symptom | Cause | Fix |
|---|---|---|
| `vref_recovery` read VREF 65 to 83 mV low as the second SAE started to rise, at every corner, on the extracted column, against 1.1 mV on the schematic | The first drawn sense tile coupled RBL to VREF by 2.28 fF a column (Magic extraction, capacitance only). The RBL gate stub of the input quad ran 0.14 um below the VREF line that crossed the whole tile, and VREF's two met2 lines ran beside RBL's for 4.4 um. Eight bitlines reading 0 fall by about a volt before SAE and drag the shared VREF of all 16 amplifiers with them | In `layout/sense.py` a VSS level now runs between the RBL and VREF gate levels, VREF has one met2 line at the far edge from RBL, RBL loses its mirrored line, and the VREF line ends at the tile's right edge instead of crossing RBL. The coupling fell to 0.15 fF a column |
