#!/bin/sh
# plain.sh FOLDER SECTION TEMP VDD DECK NETLIST...
# writes FOLDER/run.sp from a bench deck with the kit's lv models at one corner section,
# the shared [spice] options of signoff/bbg.toml and the given netlists, and runs it
set -e
folder=$1
section=$2
temp=$3
vdd=$4
deck=$5
shift 5

# the kit's .spiceinit finds its OSDI models through PDK
PDK=ihp-sg13g2
export PDK
models=$PDK_ROOT/$PDK/libs.tech/ngspice
options=$(sed -n 's/^options = "\(.*\)"$/\1/p' signoff/bbg.toml)
mkdir -p "$folder"
cp "$models/.spiceinit" "$folder/"
{
    echo "* $deck at $section, $temp C, $vdd V"
    echo ".lib $models/models/cornerMOSlv.lib $section"
    echo ".option $options"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    for netlist in "$@"; do
        echo ".include $(realpath "$netlist")"
    done
    tail -n +2 "$deck"
} > "$folder/run.sp"

cd "$folder"
/usr/bin/time -f "cpu_user_s = %U" ngspice -b run.sp > run.log 2>&1
