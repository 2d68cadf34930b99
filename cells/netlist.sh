#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: cells/netlist.sh CELL" >&2
    exit 2
fi
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
schematic=$root/cells/$cell/$cell.sch
out_dir=$root/build/netlists
netlist=$out_dir/$cell.spice

# KIT SETUP
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc

if [ ! -f "$schematic" ]; then
    echo "netlist.sh: $schematic not found" >&2
    exit 1
fi

log=$(mktemp)
scratch_home=
trap 'rm -rf "$log" $scratch_home' EXIT

# xschem keeps its state in ~/.xschem and stops if it can't write there.
if [ -z "${HOME:-}" ]; then
    scratch_home=$(mktemp -d)
    export HOME=$scratch_home
fi
mkdir -p "$HOME/.xschem" "$out_dir"
rm -f "$netlist"

# NETLIST
# The port order comes from the cell's .sym. Device cards keep the kit's X
# prefix because its ngspice models are subcircuits, so the same file can be
# simulated. Undo in memory lets parallel runs share one ~/.xschem.
status=0
xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1; append XSCHEM_LIBRARY_PATH :$root/cells" \
    -o "$out_dir" -N "$cell.spice" "$schematic" > "$log" 2>&1 || status=$?

# CHECKS
# A failed netlist is removed so that make does not take it as up to date.
fail() {
    rm -f "$netlist"
    cat "$log" >&2
    echo "netlist.sh: $cell: $1" >&2
    exit 1
}
[ "$status" -eq 0 ] || fail "xschem exited with $status"
[ -s "$netlist" ] || fail "no netlist written to $netlist"
grep -qi "^\.subckt $cell\b" "$netlist" || fail "no .subckt $cell in $netlist"
# A symbol that can't be found only leaves a comment in the netlist.
if grep -q "IS MISSING" "$netlist"; then
    fail "missing symbols in $schematic"
fi
echo "netlist.sh: wrote $netlist"
