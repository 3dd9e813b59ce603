#!/bin/sh
# crossing.sh FOLDER NETLIST
# the clock bench at ss, ff, sf and fs, -40 and 125 C, 0.9 and 1.32 V, four runs at a time,
# then one line of figures for each run; a run that failed is named and the script exits 1
folder=$1
netlist=$2

for section in ss ff sf fs; do
    for temp in -40 125; do
        for vdd in 0.9 1.32; do
            echo "$folder/${section}_${temp}_${vdd} mos_$section $temp $vdd"
        done
    done
done | xargs -P 4 -L 1 sh -c 'benches/study/plain.sh "$0" "$1" "$2" "$3" benches/clkgen.sp '"$netlist"
status=$?

for log in "$folder"/*/run.log; do
    printf '%s' "$(basename "$(dirname "$log")")"
    if grep -q '^codes_ok = ' "$log"; then
        grep -E '^[a-z0-9_]+ = |^clock bench' "$log" | awk '{ printf " %s=%s", $1, $3 } END { print "" }'
    else
        echo " failed: $(grep -o -E 'Timestep too small.*|Error.*' "$log" | head -n 1)"
        status=1
    fi
done
[ "$status" -eq 0 ] || exit 1
