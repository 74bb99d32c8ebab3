# Planted model fault against the drawn column

| Symptom | Cause | Fix |
|---|---|---|
| The planned circuit fault, both bit cell pull-ups typed with L = 0.15 instead of 0.5 in `cells/jervale_bitcell.spice`, made no figure. `signoff extract signoff/jervale.toml jervale_column` stopped with "the layout does not match the schematic" on every XMPL and XMPR (run on 2026-12-25) | The column is drawn, and its extraction is matched against the schematic. The drawn cells keep L = 0.5, so a slip typed into the schematic alone stops the extraction before `model_check` runs, and signoff counts a stopped run as no catch | The planted fault went into a block that is still a schematic: `tests/faults/wdrv_foot_on.patch` types the write driver's foot gate as VDD. In a patched copy `model_check` at ff gave 5554 nA a bit of model leakage, and in the CI run of ed696e6 the faults check caught it on `model_leakage`. A wordline driver pull-up typed as pfet_01v8 instead of pfet_01v8_hvt was tried first and left the periphery current unchanged at 23.79 nA |
