# VREF recovery: SAE fired once at power-up at ff

| Seen | Cause | Fix |
|---|---|---|
| In the clean-clone CI run of commit 7e0375f, `vref_recovery` at ff stopped in its post-processor ("SAE starts 5 times in 4 reads"), so neither of its rows had a figure at ff | The deck starts without an operating point, from the stored cell states. Every node it does not set starts at 0 V, the replica bitline too, so the replica inverter raised SAE_RAW and set the SAE latch at 0.58 ns, before the first precharge reset it. Once the replica was drawn and SAE_RAW carried its wire estimate, this happened at ff | `benches/gen_decks.py` starts the replica bitline precharged and the SAE latch reset, as the precharge phase leaves them, in both whole-macro decks it types. At ff the bench then gave its four reads and all 64 bits |
