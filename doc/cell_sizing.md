# Bit cell sizing

The 8T cell is sized for leakage first, then hold and write, and its read port for speed. Every length was fixed from the schematic runs below before the threshold DOE, which chooses only the flavour of each NMOS. The cell netlist lists every NMOS as `nfet_01v8` until the DOE rewrites its model names.

## Chosen sizes

| Device | Kind | W (um) | L (um) | Why |
|---|---|---|---|---|
| MPL, MPR | pfet_01v8 | 0.42 | 0.50 | Off-current falls from 7.8 nA to 0.005 nA between L 0.15 and 0.5, and the write flip voltage still rises with length |
| MNL, MNR | nfet_01v8 | 0.42 | 0.50 | Lowest hold SNM over the corners rises from 534 mV to 559 mV, and an lvt pull-down would leak 0.049 nA instead of 0.22 nA |
| MAL, MAR | nfet_01v8 | 0.42 | 0.25 | Writes about 70 mV better than L 0.15 (reverse short-channel effect), and an lvt access leaks 0.076 nA instead of 0.22 nA |
| MRD, MRA | nfet_01v8 | 0.42 | 0.15 | The minimum stack already sinks 70 uA at ss -40 C, so more width would only add RBL load and leakage |

Adding up one off pull-up, pull-down, access and read device from the table below gives roughly 0.1 nA a cell at ff, 105 C and 1.98 V with every NMOS `nfet_01v8`, and about 0.35 nA with every NMOS `nfet_01v8_lvt`. Either is well inside the 3 nA a bit of the standby limit, so the DOE is free to trade flavours for read speed. The array_leakage testbench gives the figure for the cell the DOE chose.

## Runs

All decks load the PDK's combined library directly and live in `benches/sizing/`. `sh benches/sizing/run.sh` runs them from any folder in about 50 s. Every figure below is from the schematic.

### Off-current against channel length

Each device is 0.42 um wide, with |Vds| = 1.98 V and Vgs = 0, at ff and 105 C (`leakage_vs_length.sp`). Currents are in nA and include the drain junction.

| L (um) | nfet_01v8 | nfet_01v8_lvt | pfet_01v8 |
|---|---|---|---|
| 0.15 | 0.036 | 0.220 | 7.85 |
| 0.25 | 0.041 | 0.076 | 0.133 |
| 0.35 | 0.028 | 0.059 | 0.012 |
| 0.50 | 0.015 | 0.049 | 0.005 |
| 0.75 | 0.013 | 0.039 | 0.005 |
| 1.0 | 0.012 | 0.032 | 0.006 |
| 1.5 | 0.013 | 0.022 | 0.005 |
| 2.0 | 0.012 | 0.018 | 0.005 |

The PMOS is the only device whose subthreshold current dominates at the minimum length. Beyond about 0.5 um every device is held at its junction floor, so longer channels buy nothing.

### Write flip voltage against pull-up length

The cell starts at Q = 1 with WWL and WBLB at VDD, and WBL falls at 1 mV/ns (`write_vs_pullup.sp`). The figure is the WBL voltage at which QB crosses VDD/2, at slow NMOS and fast PMOS (kit section fs), -40 C and 1.62 V. The access devices are `nfet_01v8`, the harder flavour to write through, and the pull-downs are 0.42/0.5.

| Pull-up L (um) | Flip (mV), access L 0.25 | Flip (mV), access L 0.15 |
|---|---|---|
| 0.15 | 523 | 458 |
| 0.25 | 603 | 532 |
| 0.35 | 626 | 555 |
| 0.50 | 648 | 577 |
| 0.75 | 670 | 598 |
| 1.0 | 682 | 610 |
| 1.5 | 694 | 622 |
| 2.0 | 701 | 629 |

Even a minimum pull-up writes at this corner, so the pull-up length is set by leakage and hold SNM rather than by write. The chosen cell flips at 648 mV, which leaves room for the 400 mV mean and 50 mV sigma that the write margin budget assumes.

### Hold SNM against pull-up and pull-down length

Transfer curves of one cell inverter with its access device off are taken at 1.62 V, and the SNM is the side of the largest square in the butterfly (`hold_vs_sizes.sp`, `hold_snm.py`). Values are in mV, with sizes given as pull-up L / pull-down L in um.

| Corner | Temp (C) | 0.5/0.15 | 0.35/0.15 | 1.0/0.15 | 2.0/0.15 | 0.5/0.25 | 0.5/0.5 | 1.0/0.5 | 1.0/1.0 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 637 | 653 | 609 | 590 | 614 | 645 | 614 | 614 |
| ss | -40 | 660 | 673 | 640 | 640 | 620 | 636 | 612 | 601 |
| ff | 105 | 597 | 610 | 564 | 530 | 592 | 636 | 604 | 616 |
| fast NMOS, slow PMOS (sf) | -40 | 534 | 542 | 515 | 510 | 525 | 559 | 538 | 538 |
| fast NMOS, slow PMOS (sf) | 105 | 542 | 560 | 509 | 477 | 546 | 600 | 565 | 576 |
| slow NMOS, fast PMOS (fs) | -40 | 724 | 735 | 696 | 688 | 679 | 692 | 660 | 650 |
| slow NMOS, fast PMOS (fs) | 105 | 693 | 689 | 680 | 657 | 669 | 685 | 668 | 664 |

A longer pull-up weakens the PMOS and pulls the inverter trip point down, which costs SNM at fast NMOS and slow PMOS. Lengthening the pull-down to match brings the trip point back up. The 0.5/0.5 pair has the best worst case (559 mV at sf, -40 C), and its larger gate area also lowers the mismatch sigma.

### Read stack current

The read stack (MRA over MRD, both 0.42 um wide with gates at VDD, RBL at VDD) is run at ss, -40 C and 1.62 V (`read_current_vs_length.sp`).

| L (um) | nfet_01v8 (uA) | nfet_01v8_lvt (uA) |
|---|---|---|
| 0.15 | 70 | 90 |
| 0.18 | 64 | 79 |
| 0.25 | 65 | 68 |
| 0.35 | 51 | 55 |
| 0.50 | 38 | 43 |

At 70 uA a cell discharges a 30 fF read bitline by 300 mV in about 0.13 ns, far inside the 0.6 ns from RWL to SAE, so the read port stays at the minimum size.
