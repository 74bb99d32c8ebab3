# Row tile: implant boxes rounded to whole microns

| Symptom | Cause | Fix |
|---|---|---|
| After the implants were merged in the script, LVS found pfet_01v8 devices and broken diffusions, and Magic reported well and tap errors all over the tile | `klayout.db.DBox(box)` with a DBox argument is no copy: it gave a 1 um box at the origin, which `to_itype` then scaled, so every implant became a square of whole microns | Boxes are copied with `dup()`. The tile passed DRC and LVS again with the same drawing |
