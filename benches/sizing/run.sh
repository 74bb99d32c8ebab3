#!/bin/sh
cd "$(dirname "$0")" && for deck in leakage_vs_length write_vs_pullup read_current_vs_length; do ngspice -b $deck.sp 2>&1 | sed -n '/^l_um\|^lp_um/,/^Note/p'; done && python3 hold_snm.py
