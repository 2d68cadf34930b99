#!/usr/bin/env bash
set -uo pipefail

usage() {
    echo "usage: checks/klvs.sh [-gds FILE] [-netlist FILE] [-run FOLDER] CELL" >&2
    exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
gds= netlist= run_dir=
while [ $# -gt 1 ]; do
    case $1 in
        -gds) gds=$2 ;;
        -netlist) netlist=$2 ;;
        -run) run_dir=$2 ;;
        *) usage ;;
    esac
    shift 2
done
[ $# -eq 1 ] || usage
cell=$1
gds=${gds:-$root/build/gds/$cell.gds}
netlist=${netlist:-$root/build/netlists/$cell.cdl}
run_dir=${run_dir:-$root/build/klvs/$cell}

verdict() {
    echo "klvs: $cell: $1"
}

# KIT SETUP
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
deck=$PDK_ROOT/$PDK/libs.tech/klayout/tech/lvs/run_lvs.py
python=${PYTHON_EXE:-python3}
if [ ! -f "$deck" ]; then
    verdict "can't run: no $deck"
    exit 2
fi

# INPUTS
if [ ! -s "$gds" ]; then
    verdict "can't run: no GDS at $gds"
    exit 2
fi
if [ ! -s "$netlist" ]; then
    verdict "can't run: no netlist at $netlist"
    exit 2
fi

# DECK OPTIONS
# Every cell runs with the same options. Resistor chains are compared segment
# by segment, because the deck makes each labelled net of the layout's top
# cell a pin and merges no series resistors across a pin (VSW_UPPER in bias).
options=(--no_series_res)

# RUN
# The folder is emptied first, so a report left by an earlier run is never read.
rm -rf "$run_dir"
mkdir -p "$run_dir"
start=$SECONDS
"$python" "$deck" --layout="$gds" --netlist="$netlist" --topcell="$cell" \
    --run_dir="$run_dir" "${options[@]}" > "$run_dir/deck.out" 2>&1
status=$?
seconds=$((SECONDS - start))
if [ $status -ne 0 ]; then
    error=$(grep -m1 -o "ERROR: .*" "$run_dir/deck.out")
    verdict "deck failed with exit $status after $seconds s: ${error:-no ERROR line} (log $run_dir/deck.out)"
    exit 2
fi

# VERDICT
# run_lvs.py exits 0 on a mismatch too, so the verdict comes from its report.
name=$(basename "$gds")
name=${name%%.*}
words=$("$python" "$root/checks/klvs_report.py" "$run_dir/$name.lvsdb" \
    --log "$run_dir/$name.log" --netlist "$netlist" 2>&1)
status=$?
case $status:$words in
    0:match* | 1:"no match: "* | 2:unreadable:*) ;;
    *)
        verdict "report reader failed with exit $status: $(echo "$words" | tail -1)"
        exit 2
        ;;
esac
verdict "$words ($seconds s)"
exit $status
