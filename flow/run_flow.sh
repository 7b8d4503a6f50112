#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh                  Trim logic from RTL to checked GDS
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
cd "$root"

# Yosys's abc can hang when TMPDIR is a long path.
export TMPDIR=/tmp
export NUM_CORES=4

platform=ihp-sg13g2
design=leycal_ctrl
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
library=$FLOW_HOME/platforms/$platform/lib
drc_deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/sta" "$work/drc"

# ------------------------------------------------------------- flow

if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped; see build/flow/flow.log"
fi

for file in 6_final.gds 6_final.v 6_final.spef; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# ------------------------------------------------------------- routing

route_violations=$("$python" - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || fail "no violation count in 5_2_route.json"

# ------------------------------------------------------------- timing

# The kit's extraction rules are nominal only. Capacitance is scaled by the
# spread of its other rule sets, up at the slow corner and down at the fast.
declare -A liberty=(
    [slow]=$library/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$library/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A capacitance=([slow]=1.12 [fast]=0.88)

setups=()
holds=()
for corner in slow fast; do
    sed "s/^\*C_UNIT 1 PF/*C_UNIT ${capacitance[$corner]} PF/" \
        "$results/6_final.spef" > "$work/sta/$corner.spef"
    grep -q "^\*C_UNIT ${capacitance[$corner]} PF" "$work/sta/$corner.spef" \
        || fail "the SPEF has no capacitance unit of 1 pF"

    STA_CORNER=$corner \
    STA_LIBERTY=${liberty[$corner]} \
    STA_NETLIST=$results/6_final.v \
    STA_SPEF=$work/sta/$corner.spef \
    STA_SDC=$root/flow/constraint.sdc \
    STA_REPORTS=$work/sta \
        sta -no_splash -exit "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner; see build/flow/sta/$corner.log"

    # Any warning, such as a name in the SDC that matches nothing, fails the run.
    if grep -q -i "^\(error\|warning\)" "$work/sta/$corner.log"; then
        fail "OpenSTA complained at the $corner corner; see build/flow/sta/$corner.log"
    fi

    setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/sta/$corner.log")
    hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]\+\)$/\1/p' "$work/sta/$corner.log")
    [[ -n $setup && -n $hold ]] || fail "no slack in build/flow/sta/$corner.log"
    echo "$corner corner: setup slack $setup ns, hold slack $hold ns" >&2

    setups+=("$setup")
    holds+=("$hold")
done

setup_slack=$(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)
hold_slack=$(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)

# ------------------------------------------------------------- drc

# The deck exits non-zero on any marker, so its count is read from the report.
"$python" "$drc_deck" \
    --path="$results/6_final.gds" \
    --topcell="$design" \
    --run_dir="$work/drc" \
    --mp=4 \
    --no_density \
    > "$work/drc/drc.log" 2>&1 || true

grep -q "Total DRC Run time" "$work/drc/drc.log" \
    || fail "the DRC deck stopped early; see build/flow/drc/drc.log"

drc_errors=$("$python" - "$work/drc" "$design" <<'PY'
import pathlib, sys
import xml.etree.ElementTree as tree

folder, design = pathlib.Path(sys.argv[1]), sys.argv[2]
reports = sorted(folder.glob("*.lyrdb"))
reports = [report for report in reports if report.name.endswith("_full.lyrdb")] or reports
if not reports:
    sys.exit("no DRC report")

# A sample of the main deck's and the extra deck's rules must have run.
expected = {"Act.a", "Cnt.c", "M1.b", "TM2.a", "NW.a", "LU.a", "LBE.f"}
rules, count = set(), 0
for report in reports:
    root = tree.parse(report).getroot()
    if root.findtext("top-cell") != design or root.find("items") is None:
        sys.exit(f"{report.name} is no report on {design}")
    rules |= {entry.findtext("name").strip("'") for entry in root.iterfind(".//categories/category")}
    count += len(root.findall("items/item"))
if expected - rules:
    sys.exit(f"the deck did not run {sorted(expected - rules)}")
print(count)
PY
) || fail "no complete DRC report in build/flow/drc"

# ------------------------------------------------------------- figures

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $route_violations"
echo "drc_errors = $drc_errors"
