#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  self-test counter through ORFS, timed at two corners
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() { echo "run_flow.sh: $*" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
OPENROAD_EXE=${OPENROAD_EXE:-$(command -v openroad || true)}
YOSYS_EXE=${YOSYS_EXE:-$(command -v yosys || true)}
KLAYOUT_CMD=${KLAYOUT_CMD:-$(command -v klayout || true)}
NUM_CORES=${NUM_CORES:-2}

[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME ($FLOW_HOME)"
[ -x "$OPENROAD_EXE" ]       || fail "openroad not found (set OPENROAD_EXE)"
[ -x "$YOSYS_EXE" ]          || fail "yosys not found (set YOSYS_EXE)"
[ -x "$KLAYOUT_CMD" ]        || fail "klayout not found (set KLAYOUT_CMD)"

# ORFS reads its variable list with PyYAML, which a bare venv lacks.
flow_python=""
for candidate in "${PYTHON_EXE:-}" /usr/bin/python3; do
    if [ -n "$candidate" ] && "$candidate" -c 'import yaml' 2>/dev/null; then
        flow_python=$candidate
        break
    fi
done
[ -n "$flow_python" ] || fail "no Python with PyYAML for ORFS (set PYTHON_EXE)"

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "sky130_fd_sc_hd Liberty missing under $lib_dir"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts clean, because ORFS does not rebuild on a changed SDC.
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/selftest/base
logs=$work/logs/sky130hd/selftest/base
reports=$work/reports/sky130hd/selftest/base

start=$(date +%s)
echo "run_flow.sh: ORFS flow, log in build/flow/flow.log" >&2
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$NUM_CORES" PDK_ROOT="$PDK_ROOT" \
        OPENROAD_EXE="$OPENROAD_EXE" YOSYS_EXE="$YOSYS_EXE" \
        KLAYOUT_CMD="$KLAYOUT_CMD" PYTHON_EXE="$flow_python" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS flow failed"
fi
echo "run_flow.sh: flow took $(( $(date +%s) - start )) s" >&2

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "flow left no $file"
done

# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------

for corner in slow fast; do
    lib=$slow_lib
    [ "$corner" = fast ] && lib=$fast_lib
    rm -f "$work/timing_$corner.txt"
    if ! CORNER_NAME=$corner CORNER_LIB=$lib FLOW_RESULTS=$results \
            SELFTEST_SDC="$root/flow/constraint.sdc" \
            TIMING_OUT="$work/timing_$corner.txt" \
            "$OPENROAD_EXE" -no_init -no_splash -threads "$NUM_CORES" -exit \
            "$root/flow/time_corner.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 -m nutask.flow \
    --timing "$work/timing_slow.txt" "$work/timing_fast.txt" \
    --route-log "$logs/5_2_route.log" \
    --route-report "$reports/5_route_drc.rpt"
