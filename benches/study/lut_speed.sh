#!/bin/sh
# lut_speed.sh [JOBS]
# the three-corner tables of both devices that make tables builds for the sizing, each command with its speed
set -e
jobs=${1:-4}

for device in sg13_lv_nmos sg13_lv_pmos; do
    "${PYTHON:-python3}" -m jinzu lut "$device" --L 0.13:12 --corners tt@27,ss@-40,ff@125 --jobs "$jobs"
done
