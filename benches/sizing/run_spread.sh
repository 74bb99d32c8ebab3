#!/bin/sh
cd "$(dirname "$0")" && for c in "ss -40 1.62" "fs -40 1.62" "tt 27 1.8"; do set -- $c; printf '%s %s C: ' $1 $2; sed "1a .lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1_mm\n.temp $2\n.param vdd=$3" read_current_spread.sp > /tmp/spread_$$.sp; ngspice -b /tmp/spread_$$.sp 2>&1 | grep '^cell_ua'; done; rm -f /tmp/spread_$$.sp
