#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cace=${CACE:-cace}
runs=build/cace/bias/runs
doc=${DATASHEET:-$root/doc/bias_datasheet.md}

# KIT SETUP
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive
# The bias schematic places cells of its own, such as res_bias
export XSCHEM_USER_LIBRARY_PATH=$root/cells
if [ -z "${HOME:-}" ]; then
    HOME=$(mktemp -d)
    export HOME
fi

command -v "$cace" > /dev/null || { echo "datasheet.sh: $cace not found (set CACE)" >&2; exit 1; }
[ -f "$root/cells/bias/bias.sch" ] || { echo "datasheet.sh: cells/bias/bias.sch not found" >&2; exit 1; }

# LIMITS
# The python beside cace has PyYAML.
python=${CACE_PYTHON:-$(dirname "$(command -v "$cace")")/python}
"$python" "$root/cace/bias/scripts/check_limits.py" "$root/cace/bias/bias.yaml" "$root/signoff/bias.limits.toml"

# RUN
# One ngspice at a time, and one parameter at a time, because the xschem
# netlister keeps its state in ~/.xschem.
cd "$root"
previous=$(ls -d "$runs"/RUN_* 2>/dev/null | sort | tail -1 || true)
status=0
"$cace" cace/bias/bias.yaml --source schematic --jobs 1 --parallel-parameters 1 \
    --sequential --no-progress-bar --no-plot --run-path "$runs" --max-runs 4 || status=$?

# CACE exits with 2 when a row misses its limit and with 1 when a row can't be
# measured; both are rendered, marked in the summary, and the exit status is kept.
run=$(ls -d "$runs"/RUN_* 2>/dev/null | sort | tail -1 || true)
if [ -z "$run" ] || [ "$run" = "$previous" ] || [ ! -f "$run/summary.md" ]; then
    echo "datasheet.sh: cace exited with $status and left no summary; $doc not rewritten" >&2
    exit 1
fi

# CACE's own exit status can hide an unmeasured row behind a failing one, and
# it counts the stretch row, which CACE shows as failing but which gates nothing.
if grep -q "Error" "$run/summary.md"; then
    status=1
elif grep "Fail" "$run/summary.md" | grep -qv "stretch row"; then
    status=2
else
    status=0
fi

# RENDER
version=$("$cace" --version 2>/dev/null | awk '{print $NF}')
commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
if [ -n "$(git status --porcelain -- cells/bias cells/res_bias benches cace/bias 2>/dev/null)" ]; then
    commit="$commit with uncommitted changes to the schematic, benches or datasheet"
fi
corners=$(sed -n 's/^ *enumerate: \[\(tt,.*\)\]$/\1/p' cace/bias/bias.yaml)

{
    echo "# Bias block datasheet"
    echo
    echo "CACE $version made this datasheet in run $(basename "$run") at commit $commit."
    echo "It is the schematic (cells/bias/bias.sch, netlisted by xschem), not the layout, at the corners $corners of signoff/bias.limits.toml."
    echo "Each CACE testbench in cace/bias/templates sets the corner and the row's VDD or ramp time and includes the signoff bench benches/NAME.sp whole, so the stimulus and the measurement are the signoff bench's own."
    echo "The limits are those of the locked table. The stretch row is judged against its limit like the others but gates no sign-off."
    echo "\`cace/bias/datasheet.sh\` remakes this file."
    echo
    sed -e 's/^# CACE Summary for .*/## Summary/' -e 's/\xe2\x80\x8b//g' "$run/summary.md"
    echo "## Figures at each corner"
    for parameter in startup line_sensitivity temperature temperature_compensated vsw_error dc; do
        summary=$run/parameters/$parameter/simulation_summary.md
        echo
        if [ -f "$summary" ]; then
            sed -e 's/^# Simulation Summary for /### /' "$summary"
        else
            echo "### $parameter"
            echo
            echo "Not measured in this run (see $run/flow.log)."
        fi
    done
} > "$doc.tmp"
mv "$doc.tmp" "$doc"
echo "datasheet.sh: wrote $doc from $run"
exit "$status"
