# Threshold assignment of the bit cell

The six NMOS devices of `jervale_bitcell` (MNL, MNR, MAL, MAR, MRD and MRA) are each either `sky130_fd_pr__nfet_01v8` (high threshold, flavour 1, coded +1) or `sky130_fd_pr__nfet_01v8_lvt` (nominal threshold, flavour 0, coded -1). Sizes are fixed before this flow runs, so it chooses flavours only. The method follows "Statistical DOE-ILP Based Power-Performance-Process (P3) Optimization of Nano-CMOS SRAM" (sections 3 and 5): a two-level Taguchi L8 array, half-effects, one linear predictive equation per response, one integer program per equation, and the intersection of their solution sets.

Chosen assignment: `MNL=lvt MNR=hvt MAL=hvt MAR=lvt MRD=hvt MRA=lvt`

`python3 -m doe apply` writes exactly this assignment into `cells/jervale_bitcell.spice`, and `python3 -m doe check` confirms the cell and this page agree.

## Conditions

Every trial deck holds 20 copies of the cell. The kit draws mismatch for each instance when the netlist is read, so each copy is one sample. Each response is taken where its limit binds.

| Response | Kit section | Devices, temperature, supply | Measured as |
|---|---|---|---|
| leakage | ff_mm | fast NMOS fast PMOS, 105 C, 1.98 V | current into VSS at hold, bitlines at VDD, worse of Q=1 and Q=0 |
| snm_sf | sf_mm | fast NMOS slow PMOS, 105 C, 1.62 V | smaller butterfly lobe, Q and QB forced in turn |
| snm_fs | fs_mm | slow NMOS fast PMOS, -40 C, 1.62 V | smaller butterfly lobe, Q and QB forced in turn |
| write | fs_mm | slow NMOS fast PMOS, -40 C, 1.62 V | bitline voltage that flips the cell, worse of the two sides, 100 ns ramps |
| read | ss_mm | slow NMOS slow PMOS, -40 C, 1.62 V | RWL at half swing to RBL down by VDD/2, RBL loaded by 16 cells and 8.5 fF of wire |

Hold SNM takes, for each trial, whichever skewed corner has the lower mean minus three sigma. The decks of one condition share a seed across the trials (seed 7000 plus 1 to 5), so every trial sees the same mismatch draws and the half-effects are not buried in sampling noise. The chosen cell is re-simulated with fresh draws (seed plus 1000).

## Limits

Every integer program carries all three limits on the predicted responses:

- hold SNM mean minus three sigma at least 200 mV,
- write margin mean minus three sigma at least 150 mV,
- mean cell leakage at most 2 nA.

The leakage figure is the cell's share of the 2.6 nA standby budget per bit (pull-ups 0.9 nA, pull-down and write access 0.7 nA, read port 0.4 nA). The array sums 289 cells, so the mean rather than the tail of one cell sets it.

## Trials

| Trial | MNL | MNR | MAL | MAR | MRD | MRA | leak_mean (nA) | leak_sigma (nA) | snm_mean (mV) | snm_sigma (mV) | wm_mean (mV) | wm_sigma (mV) | delay_mean (ns) | delay_sigma (ns) | SNM corner |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0.3798 | 0.083 | 521.2 | 9.034 | 714.3 | 13.61 | 0.1482 | 0.004649 | snm_sf |
| 2 | 0 | 0 | 1 | 1 | 1 | 1 | 0.1764 | 0.06705 | 517.8 | 7.521 | 603.4 | 27.72 | 0.195 | 0.01376 | snm_sf |
| 3 | 0 | 1 | 0 | 1 | 0 | 1 | 0.1657 | 0.03418 | 521.3 | 9.292 | 623.4 | 21.77 | 0.189 | 0.01642 | snm_sf |
| 4 | 0 | 1 | 1 | 0 | 1 | 0 | 0.3188 | 0.09068 | 521.3 | 9.292 | 641.1 | 28.51 | 0.1593 | 0.006429 | snm_sf |
| 5 | 1 | 0 | 0 | 1 | 1 | 0 | 0.3813 | 0.095 | 526.6 | 8.621 | 635.8 | 21.77 | 0.1593 | 0.006432 | snm_sf |
| 6 | 1 | 0 | 1 | 0 | 0 | 1 | 0.1632 | 0.03912 | 526.6 | 8.621 | 627.7 | 28.23 | 0.1891 | 0.01642 | snm_sf |
| 7 | 1 | 1 | 0 | 0 | 1 | 1 | 0.1507 | 0.04008 | 593.4 | 8.283 | 727.8 | 13.32 | 0.195 | 0.01376 | snm_sf |
| 8 | 1 | 1 | 1 | 1 | 0 | 0 | 0.3764 | 0.1739 | 593.4 | 8.284 | 617.8 | 22.13 | 0.1495 | 0.003466 | snm_sf |

Every write copy flipped from both sides.

## Predictive equations

Each term is a half-effect, (average at +1 minus average at -1) / 2, times the coded level x (+1 for high threshold). The factors sit on L8 columns 1, 2, 4, 7, 5 and 6 in the order of the table. Column 3 carries no factor. It collects the interaction within each pair (MNL with MNR, MAL with MAR, MRD with MRA), so a large value in the last column means the weaker side of the pair sets that response and the linear equation cannot follow it. The re-simulation below is the check on that.

| Response | Mean | MNL | MNR | MAL | MAR | MRD | MRA | Column 3 |
|---|---|---|---|---|---|---|---|---|
| leak_mean (nA) | 0.264 | 0.003871 | -0.01113 | -0.005354 | 0.01093 | -0.007243 | -0.1 | -0.00679 |
| leak_sigma (nA) | 0.07788 | 0.009153 | 0.006838 | 0.01482 | 0.01466 | -0.00468 | -0.03277 | -0.01314 |
| snm_mean (mV) | 540.2 | 19.78 | 17.14 | -0.4292 | -0.429 | -0.4294 | -0.429 | -16.27 |
| snm_sigma (mV) | 8.619 | -0.1662 | 0.1691 | -0.189 | -0.1891 | -0.1892 | -0.1892 | 0.3381 |
| wm_mean (mV) | 648.9 | 3.355 | 3.605 | -26.41 | -28.82 | 3.128 | -3.337 | -16.91 |
| wm_sigma (mV) | 22.13 | -0.7707 | -0.7001 | 4.515 | 1.214 | 0.6982 | 0.6293 | 2.936 |
| delay_mean (ns) | 0.1731 | 0.000171 | 0.0001652 | 0.0001629 | 0.0001666 | 0.004109 | 0.01897 | 0.001122 |
| delay_sigma (ns) | 0.01017 | -0.0001475 | -0.0001481 | -0.0001486 | -0.0001476 | -7.135e-05 | 0.004922 | 0.001258 |

In this run column 3 is large against the main effects for snm_mean, snm_sigma, wm_mean, wm_sigma.

## Solution sets

Each set holds every feasible assignment whose prediction lies within a tolerance of its optimum, the tolerance being a fraction of that equation's span over all 64 assignments. The tolerance grows in steps of 0.05 until the eight sets share an assignment. Assignments are written as flavours in the order MNL, MNR, MAL, MAR, MRD, MRA.

| Tolerance | Common assignments |
|---|---|
| 0 | 0 |
| 0.05 | 0 |
| 0.1 | 0 |
| 0.15 | 0 |
| 0.2 | 0 |
| 0.25 | 0 |
| 0.3 | 0 |
| 0.35 | 0 |
| 0.4 | 0 |
| 0.45 | 0 |
| 0.5 | 0 |
| 0.55 | 0 |
| 0.6 | 0 |
| 0.65 | 0 |
| 0.7 | 0 |
| 0.75 | 1 |

At tolerance 0.75:

| Equation | Sense | Solution set |
|---|---|---|
| leak_mean | min | 011011 111011 010011 011001 110011 011111 111001 001011 010001 111111 101011 010111 110001 000011 011101 001001 110111 100011 111101 001111 101001 010101 000001 101111 110101 000111 100001 001101 100111 101101 000101 100101 011010 111010 |
| leak_sigma | min | 000011 000001 010011 100011 010001 100001 000111 001011 110011 000101 001001 110001 010111 011011 100111 101011 010101 011001 100101 101001 001111 110111 111011 000010 001101 110101 111001 011111 000000 101111 010010 011101 100010 101101 010000 111111 100000 000110 001010 110010 111101 000100 001000 110000 010110 011010 100110 101010 010100 011000 100100 101000 |
| snm_mean | max | 110000 110001 110100 111000 110010 110101 111001 110011 111100 110110 111010 111101 110111 111011 111110 111111 100000 100001 101000 100100 100010 100101 101001 101100 100011 100110 101010 101101 100111 101011 101110 101111 010000 010001 011000 010100 010010 010101 011001 011100 010011 010110 011010 011101 010111 011011 011110 011111 |
| snm_sigma | min | 101111 001111 111111 100111 101011 101101 101110 011111 000111 001011 001101 001110 110111 111011 111101 111110 100011 100101 100110 101001 101100 101010 010111 011011 011101 011110 000011 000101 000110 001001 001010 001100 110011 110101 110110 111001 111010 111100 100001 100010 100100 101000 010011 010101 010110 011001 011010 011100 000001 000010 000100 001000 110001 110010 110100 111000 100000 |
| wm_mean | max | 110010 110000 110011 010010 100010 110001 010000 010011 100000 100011 000010 010001 100001 000000 000011 000001 111010 110110 111000 111011 011010 101010 110100 110111 010110 100110 111001 011000 011011 101000 101011 001010 110101 010100 010111 100100 100111 000110 011001 101001 001000 001011 010101 100101 000100 000111 001001 000101 |
| wm_sigma | min | 110000 110001 110010 100000 010000 110100 110011 100001 100010 010001 010010 000000 110101 110110 100100 010100 100011 010011 000001 000010 110111 100101 100110 010101 010110 000100 000011 100111 010111 000101 000110 000111 111000 111001 111010 101000 011000 111100 111011 101001 101010 011001 011010 001000 111101 |
| delay_mean | min | 000000 001000 010000 000100 100000 011000 001100 010100 101000 110000 100100 011100 111000 101100 110100 111100 000010 001010 010010 000110 100010 011010 001110 010110 101010 110010 100110 011110 111010 101110 110110 111110 |
| delay_sigma | min | 111110 111100 011110 111010 101110 110110 011100 111000 101100 110100 011010 001110 010110 101010 110010 100110 011000 001100 010100 101000 110000 100100 001010 010010 000110 100010 001000 010000 000100 100000 000010 000000 |

The intersection, best first by predicted mean read delay: 011010. The first, 011010, is chosen.

## Chosen cell re-simulated

| Response | Predicted | Re-simulated |
|---|---|---|
| leak_mean (nA) | 0.3255 | 0.2926 |
| leak_sigma (nA) | 0.1038 | 0.09331 |
| snm_mean (mV) | 537.5 | 526.9 |
| snm_sigma (mV) | 8.954 | 6.645 |
| wm_mean (mV) | 658 | 638.7 |
| wm_sigma (mV) | 25.57 | 29.08 |
| delay_mean (ns) | 0.1582 | 0.1596 |
| delay_sigma (ns) | 0.005171 | 0.00844 |

The re-simulated hold SNM is from snm_sf.

| Limit | Predicted | Re-simulated | Met |
|---|---|---|---|
| hold SNM mean - 3 sigma >= 200 mV | 510.7 | 507 | yes |
| write margin mean - 3 sigma >= 150 mV | 581.3 | 551.5 | yes |
| cell leakage mean <= 2 nA | 0.3255 | 0.2926 | yes |

These figures are schematic, from this flow's own decks. The signed-off figures come from the benches hold_snm, write_margin, array_leakage and read_access.

## Reproducing

```
taskset -c 6,7 python3 -m doe run --seed 7000
```

The run took 6.5 minutes on two cores and leaves its decks, logs and `choice.json` in `build/doe/`.

<!-- factorial begin -->
## Full factorial at typical

To see how far the L8 equations can be trusted, every one of the 64 assignments was simulated at typical (typical NMOS and PMOS, 27 C, 1.8 V, kit section tt_mm) with the flow's own decks and 20 mismatch copies a deck, each condition drawing the same copies for every assignment (seed 7000 plus the flow's offsets). Hold SNM is the butterfly at typical. The L8 equations were then fitted again from the eight L8 trials among the 64 and used to predict the other 56. These equations are not the ones above, which were fitted at the binding corners, so this is a check of the method rather than of the chosen cell's margins.

| Response | Spread over the 64 | RMS error | Worst error | Worst at | RMS relative | Worst relative | Column 3 |
|---|---|---|---|---|---|---|---|
| leak_mean (nA) | 0.002408 | 0.0001663 | 0.0003698 | 111110 | 1.3% | 2.7% | -5.774e-05 |
| leak_sigma (nA) | 0.001154 | 0.0002416 | 0.0005346 | 111101 | 84.1% | 328.0% | -0.000112 |
| snm_mean (mV) | 79.82 | 17.12 | 21.58 | 100000 | 2.7% | 3.4% | -17.08 |
| snm_sigma (mV) | 5.766 | 1.645 | 4.381 | 010010 | 28.6% | 88.9% | 0.2703 |
| wm_mean (mV) | 137.9 | 17.83 | 33 | 010100 | 2.0% | 3.8% | -24.63 |
| wm_sigma (mV) | 26.24 | 5.181 | -10.44 | 110111 | 28.4% | 90.0% | 2.757 |
| delay_mean (ns) | 0.03377 | 0.001895 | -0.004666 | 011111 | 1.4% | 3.2% | 0.0006374 |
| delay_sigma (ns) | 0.008129 | 0.001286 | 0.003007 | 110101 | 25.0% | 55.3% | 0.0007522 |

An error is the prediction minus the simulation. Relative errors are against the simulated value.
The L8 could not predict leak_sigma, snm_mean, snm_sigma, wm_sigma, delay_sigma: the worst error is more than a quarter of the spread over the 64 assignments, so the equation misorders assignments there.

Every assignment meets the flow's three limits at typical, where the largest mean cell leakage is 0.0144 nA against 2 nA, so the ranking below is by simulated delay_mean alone. The flow chose at the binding conditions, so the rank says how much read delay the choice gives up at typical, not whether it was right.

| Response | chosen cell 011010 | best of the 64 000000 | L8 at typical would choose 100010 |
|---|---|---|---|
| leak_mean (nA) | 0.0138 | 0.01323 | 0.01321 |
| leak_sigma (nA) | 0.0005445 | 0.0005131 | 0.000609 |
| snm_mean (mV) | 626.7 | 627 | 628.7 |
| snm_sigma (mV) | 9.263 | 8.915 | 10.69 |
| wm_mean (mV) | 867.1 | 970 | 950.7 |
| wm_sigma (mV) | 31.14 | 15.28 | 10.43 |
| delay_mean (ns) | 0.1159 | 0.11 | 0.116 |
| delay_sigma (ns) | 0.003364 | 0.002662 | 0.003538 |
| rank | 20 | 1 | 28 |

Run: `python3 -m doe factorial --seed 7000 --workers 3`, 2026-12-25, the work tree on commit 21aaa49, with uncommitted changes, 14 minutes, schematic cell, results in `doe/factorial.json`. The section is written by `python3 -m doe factorial` and checked by `python3 -m doe check`.
<!-- factorial end -->
