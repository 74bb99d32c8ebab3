# N-well of a single PMOS row too narrow

| Symptom | Cause | Fix |
|---|---|---|
| nwell.1 (0.84 um minimum width) in KLayout and Magic once the hold PMOS row moved to the bottom of the tile, on its own n-well | The well of one 0.42 um row with 0.18 um enclosure is 0.78 um tall | A run of PMOS rows gets a well at least 0.84 um tall, grown upwards |
