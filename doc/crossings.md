# Crossings outside CI

CI judges the macro at five corners, each at one temperature and one supply. The specification's
ranges also allow the crossings below, which no CI corner reaches. Each block's shortest bench is run
once at each of them, with mismatch samples where matching matters, and every figure is compared with
the limit of its row in the sign-off configuration. A row's own temperature and supply are replaced
by the crossing's, so hold_snm is judged at the crossing's supply here.
In the result, 'configured' means every block of the bench was the netlist that signoff was
given (the drawn column's extraction), and 'schematic' that at least one block was a schematic.

| Crossing | Process, temperature and supply |
|---|---|
| ss_cold_high | slow NMOS and PMOS (ss), -40 C, 1.98 V |
| ff_hot_low | fast NMOS and PMOS (ff), 105 C, 1.62 V |
| sf_cold | fast NMOS, slow PMOS (kit sf), -40 C, 1.62 V |
| fs_hot | slow NMOS, fast PMOS (kit fs), 105 C, 1.62 V |

| Bench | Crossing | Row | Figure | Unit | Limit | Result |
|---|---|---|---|---|---|---|
| hold_snm | ss_cold_high | hold_snm | 669.7 | mV | at least 200 (3sigma) | pass, schematic |
| hold_snm | ff_hot_low | hold_snm | 536.6 | mV | at least 200 (3sigma) | pass, schematic |
| hold_snm | sf_cold | hold_snm | 466.8 | mV | at least 200 (3sigma) | pass, schematic |
| hold_snm | fs_hot | hold_snm | 589.9 | mV | at least 200 (3sigma) | pass, schematic |
| write_margin | ss_cold_high | write_margin | 860.6 | mV | at least 150 (3sigma) | pass, schematic |
| write_margin | ff_hot_low | write_margin | 709.4 | mV | at least 150 (3sigma) | pass, schematic |
| write_margin | sf_cold | write_margin | 686.9 | mV | at least 150 (3sigma) | pass, schematic |
| write_margin | fs_hot | write_margin | 601.2 | mV | at least 150 (3sigma) | pass, schematic |
| sense_offset | ss_cold_high | sense_offset | 5.565 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | ss_cold_high | sense_offset_mean | -1.161 | mV | at least -15, at most 15 (mean) | pass, configured |
| sense_offset | ff_hot_low | sense_offset | 6.337 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | ff_hot_low | sense_offset_mean | -3.329 | mV | at least -15, at most 15 (mean) | pass, configured |
| sense_offset | sf_cold | sense_offset | 5.369 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | sf_cold | sense_offset_mean | -3.333 | mV | at least -15, at most 15 (mean) | pass, configured |
| sense_offset | fs_hot | sense_offset | 5.431 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | fs_hot | sense_offset_mean | -2.389 | mV | at least -15, at most 15 (mean) | pass, configured |
| read_access | ss_cold_high | access_time | 1.901 | ns | at most 5 | pass, schematic |
| read_access | ss_cold_high | access_time_stretch | 1.901 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | ss_cold_high | read0_weak_cell | 3.119 | x | at least 1.7 | pass, schematic |
| read_access | ss_cold_high | sae_to_q | 1.385 | ns | at most 1 | fail, schematic |
| read_access | ff_hot_low | access_time | 2.448 | ns | at most 5 | pass, schematic |
| read_access | ff_hot_low | access_time_stretch | 2.448 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | ff_hot_low | read0_weak_cell | 3.244 | x | at least 1.7 | pass, schematic |
| read_access | ff_hot_low | sae_to_q | 1.89 | ns | at most 1 | fail, schematic |
| read_access | sf_cold | access_time | 2.567 | ns | at most 5 | pass, schematic |
| read_access | sf_cold | access_time_stretch | 2.567 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | sf_cold | read0_weak_cell | 3.281 | x | at least 1.7 | pass, schematic |
| read_access | sf_cold | sae_to_q | 1.949 | ns | at most 1 | fail, schematic |
| read_access | fs_hot | access_time | 3.029 | ns | at most 5 | pass, schematic |
| read_access | fs_hot | access_time_stretch | 3.029 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | fs_hot | read0_weak_cell | 2.686 | x | at least 1.7 | pass, schematic |
| read_access | fs_hot | sae_to_q | 2.328 | ns | at most 1 | fail, schematic |
| ctrl_timing | ss_cold_high | wordlines_low_first | 7.108 | ns | at least 0 | pass, schematic |
| ctrl_timing | ss_cold_high | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | ss_cold_high | write_pulse | 2.78 | ns | at most 5 | pass, schematic |
| ctrl_timing | ss_cold_high | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| ctrl_timing | ff_hot_low | wordlines_low_first | 6.281 | ns | at least 0 | pass, schematic |
| ctrl_timing | ff_hot_low | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | ff_hot_low | write_pulse | 3.507 | ns | at most 5 | pass, schematic |
| ctrl_timing | ff_hot_low | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| ctrl_timing | sf_cold | wordlines_low_first | 6.364 | ns | at least 0 | pass, schematic |
| ctrl_timing | sf_cold | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | sf_cold | write_pulse | 3.452 | ns | at most 5 | pass, schematic |
| ctrl_timing | sf_cold | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| ctrl_timing | fs_hot | wordlines_low_first | 5.651 | ns | at least 0 | pass, schematic |
| ctrl_timing | fs_hot | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | fs_hot | write_pulse | 4.113 | ns | at most 5 | pass, schematic |
| ctrl_timing | fs_hot | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| keeper_contention | ss_cold_high | keeper_loses | 20.17 | x | at least 5 | pass, schematic |
| keeper_contention | ss_cold_high | keeper_loses_3sigma | 19.24 | x | at least 2 (3sigma) | pass, schematic |
| keeper_contention | ss_cold_high | keeper_holds | 321 | mV | at least 0 | pass, schematic |
| keeper_contention | ff_hot_low | keeper_loses | 33.42 | x | at least 5 | pass, schematic |
| keeper_contention | ff_hot_low | keeper_loses_3sigma | 31.69 | x | at least 2 (3sigma) | pass, schematic |
| keeper_contention | ff_hot_low | keeper_holds | 248.7 | mV | at least 0 | pass, schematic |
| keeper_contention | sf_cold | keeper_loses | 46.18 | x | at least 5 | pass, schematic |
| keeper_contention | sf_cold | keeper_loses_3sigma | 43.77 | x | at least 2 (3sigma) | pass, schematic |
| keeper_contention | sf_cold | keeper_holds | 249 | mV | at least 0 | pass, schematic |
| keeper_contention | fs_hot | keeper_loses | 21.64 | x | at least 5 | pass, schematic |
| keeper_contention | fs_hot | keeper_loses_3sigma | 20.08 | x | at least 2 (3sigma) | pass, schematic |
| keeper_contention | fs_hot | keeper_holds | 249 | mV | at least 0 | pass, schematic |

4 of 60 rows missed their limit or gave no figure.

Run: `python3 benches/crossings.py -j 2` with signoff/jervale.toml, on the work tree on commit 66007ff, with uncommitted changes, 2026-12-25, 13 minutes, the netlists that the configuration names (each row says which), 30 samples for the benches with mismatch, cells/jervale_sense.spice md5 fc094928401081fc68955fc9522e324b.
