# Supply power over the limit on the first whole-macro run

The first run of `macro_power` at tt gave 320 uW, and 342 uW once the data came from the LFSR schedule, against the specification's 250 uW. A scratch copy of the bench with one supply for each block group showed where it went: the 16 columns drew 189 uW, the control block 96 uW and the write drivers 31 uW.

Two causes stood out. The sense amplifier had been sized for offset alone (an 8/0.5 input pair and a 4/0.5 latch of both polarities), so every read charged about 0.2 pJ of internal nodes in each column, and its input gate added some 35 fF to every read bitline, which swung nearly rail to rail because the replica inverter tripped late. In the control block, the latch clocks of all 21 input latches switched every cycle, a four-stage write-pulse chain drove slow ramps into ordinary inverters, and the WE_P buffer drove 7 um of gate per column.

The sense amplifier now uses a 2.5/1.0 pair, a 1.0/0.5 NMOS and 0.42/0.5 PMOS latch and one weak tail, and holds its offset sigma at 4.1 to 4.5 mV by letting the pair integrate before the latch regenerates. The replica discharges through two cells and its inverter trips near 0.48 VDD, so SAE fires earlier. The data latches open only ahead of a write, the pulse chain has two stages, and the write driver has one shared foot. The steps and their figures are in the power sections of `doc/column.md` and `doc/periphery.md`.

After the changes `signoff sim signoff/jervale.toml macro_power --corner tt` gave 212.7 uW on the schematic.

The split by block group after both rounds, from `python3 benches/power_split.py OUTDIR` on the committed cells (schematic, tt), adds up to the same 212.7 uW:

| Group | Power (uW) |
|---|---|
| 16 columns | 86.3 |
| jervale_ctrl | 70.1 |
| 16 write drivers | 30.4 |
| dummy wordline | 10.7 |
| 16 wordline drivers | 6.7 |
| decoder | 4.7 |
| replica | 3.9 |
