#!/bin/sh
cd "$(dirname "$0")" && for c in "ss -40 1.62" "fs -40 1.62" "tt 27 1.8" "ff 105 1.98" "sf 105 1.62"; do set -- $c; printf '%s %s C: ' $1 $2; sed "1a .lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1\n.temp $2\n.param vdd=$3" keeper_contention.sp > /tmp/keeper_$$.sp; ngspice -b /tmp/keeper_$$.sp 2>&1 | grep '^keeper_ua'; done; rm -f /tmp/keeper_$$.sp
