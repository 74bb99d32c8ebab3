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
| sense_offset | ss_cold_high | sense_offset | 5.556 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | ss_cold_high | sense_offset_mean | 1.309 | mV | at least -15, at most 15 (mean) | pass, configured |
| sense_offset | ff_hot_low | sense_offset | 5.688 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | ff_hot_low | sense_offset_mean | 0.2349 | mV | at least -15, at most 15 (mean) | pass, configured |
| sense_offset | sf_cold | sense_offset | 5.36 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | sf_cold | sense_offset_mean | -0.8999 | mV | at least -15, at most 15 (mean) | pass, configured |
| sense_offset | fs_hot | sense_offset | 5.3 | mV | at most 10 (sigma) | pass, configured |
| sense_offset | fs_hot | sense_offset_mean | -1.355 | mV | at least -15, at most 15 (mean) | pass, configured |
| read_access | ss_cold_high | access_time | 1.816 | ns | at most 5 | pass, schematic |
| read_access | ss_cold_high | access_time_stretch | 1.816 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | ss_cold_high | read0_weak_cell | 3.152 | x | at least 1.7 | pass, schematic |
| read_access | ss_cold_high | sae_to_q | 1.251 | ns | at most 1 | fail, schematic |
| read_access | ss_cold_high | access_time_goal | 1.816 | ns | at most 3 | pass (stretch), schematic |
| read_access | ff_hot_low | access_time | 2.48 | ns | at most 5 | pass, schematic |
| read_access | ff_hot_low | access_time_stretch | 2.48 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | ff_hot_low | read0_weak_cell | 3.756 | x | at least 1.7 | pass, schematic |
| read_access | ff_hot_low | sae_to_q | 1.844 | ns | at most 1 | fail, schematic |
| read_access | ff_hot_low | access_time_goal | 2.48 | ns | at most 3 | pass (stretch), schematic |
| read_access | sf_cold | access_time | 2.536 | ns | at most 5 | pass, schematic |
| read_access | sf_cold | access_time_stretch | 2.536 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | sf_cold | read0_weak_cell | 3.866 | x | at least 1.7 | pass, schematic |
| read_access | sf_cold | sae_to_q | 1.804 | ns | at most 1 | fail, schematic |
| read_access | sf_cold | access_time_goal | 2.536 | ns | at most 3 | pass (stretch), schematic |
| read_access | fs_hot | access_time | 3.042 | ns | at most 5 | pass, schematic |
| read_access | fs_hot | access_time_stretch | 3.042 | ns | at most 3.5 | pass (stretch), schematic |
| read_access | fs_hot | read0_weak_cell | 3.035 | x | at least 1.7 | pass, schematic |
| read_access | fs_hot | sae_to_q | 2.254 | ns | at most 1 | fail, schematic |
| read_access | fs_hot | access_time_goal | 3.042 | ns | at most 3 | fail (stretch), schematic |
| ctrl_timing | ss_cold_high | wordlines_low_first | 8.829 | ns | at least 0 | pass, schematic |
| ctrl_timing | ss_cold_high | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | ss_cold_high | write_pulse | 2.805 | ns | at most 5 | pass, schematic |
| ctrl_timing | ss_cold_high | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| ctrl_timing | ff_hot_low | wordlines_low_first | 8.608 | ns | at least 0 | pass, schematic |
| ctrl_timing | ff_hot_low | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | ff_hot_low | write_pulse | 3.525 | ns | at most 5 | pass, schematic |
| ctrl_timing | ff_hot_low | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| ctrl_timing | sf_cold | wordlines_low_first | 8.543 | ns | at least 0 | pass, schematic |
| ctrl_timing | sf_cold | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | sf_cold | write_pulse | 3.495 | ns | at most 5 | pass, schematic |
| ctrl_timing | sf_cold | ctrl_writes_land | 4 | cells | at least 4 | pass, schematic |
| ctrl_timing | fs_hot | wordlines_low_first | 8.485 | ns | at least 0 | pass, schematic |
| ctrl_timing | fs_hot | sae_once | 1 | edges | at least 1, at most 1 | pass, schematic |
| ctrl_timing | fs_hot | write_pulse | 4.142 | ns | at most 5 | pass, schematic |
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

5 of 64 rows missed their limit or gave no figure.

Run: `python3 benches/crossings.py -j 2` with signoff/jervale.toml, on commit e40968e, 2026-12-26, 16 minutes, the netlists that the configuration names (each row says which), 30 samples for the benches with mismatch, cells/jervale_sense.spice md5 619e10ff54d03c019459e43289ec0b66.
