#!/bin/sh
# usage: run_stages.sh [netlist [corner temp vdd]]; the schematic at ss, 105 C, 1.62 V by default
here=$(dirname "$(realpath "$0")")
netlist=$(realpath "${1:-$here/../../cells/jervale_sense.spice}") || exit 1
corner=${2:-ss} temp=${3:-105} vdd=${4:-1.62}
sed "1a .lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.param vdd=$vdd\n.include $netlist\n.options num_threads=1" "$here/sense_stages.sp" > /tmp/stages_$$.sp
ngspice -b /tmp/stages_$$.sp 2>&1 | grep '_ps = \|_fj = \|rror'
rm -f /tmp/stages_$$.sp
