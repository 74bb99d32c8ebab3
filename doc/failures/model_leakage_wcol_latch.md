# Model leakage: write column latches halfway at the operating point

| Seen | Cause | Fix |
|---|---|---|
| `model_check` at ss gave a periphery standby current of 3.04 uA and a model leakage of 11.9 nA a bit, against 0.8 nA at fs and under 0.5 nA a bit at the other corners, once the data latches had moved into the drawn write columns (`signoff sim signoff/jervale.toml model_check --corner ss,ff,sf,fs`, 2026-12-26) | The leakage block run starts from an operating point with the clock stopped, so every data latch is shut and holds whatever the operating point gives its storage node. At ss, -40 C the operating point put the 16 storage nodes halfway, and each output inverter and keeper drew a crowbar current through the whole 60 ns run | The block run sets each write column's storage node to the value that D = 0 would have latched (`.ic`), as it already does for the cells and the sense amplifiers' output latches |
