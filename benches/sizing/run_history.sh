#!/bin/sh
# A positive split reads 1. Both copies must change sign at the same step of dv.
cd "$(dirname "$0")" && for dv in -0.02 -0.01 -0.005 0.005 0.01 0.02 0.04; do printf 'dv %s: ' $dv; sed "1a .lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n.param dv=$dv" sense_history.sp > /tmp/history_$$.sp; ngspice -b /tmp/history_$$.sp 2>&1 | grep '^split' | tr '\n' ' '; echo; done; rm -f /tmp/history_$$.sp
