set -eu

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
ROOT=$(pwd)
RUN_DIR=${SIGNOFF_DIR:-build/sequencer/logic_flow}
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# INPUTS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile in $FLOW_HOME"
for tool in make openroad yosys python3 /usr/bin/time; do
    command -v $tool >/dev/null || fail "missing tool: $tool"
done
for file in flow/config.mk flow/constraint.sdc flow/timing.tcl rtl/wake_sequencer.sv \
    "$KIT_LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$KIT_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
    [ -f "$file" ] || fail "missing file: $file"
done
mkdir -p "$RUN_DIR"
RUN_DIR=$(cd "$RUN_DIR" && pwd)

# The flow skips every step whose result exists, so each run starts from an empty folder.
WORK=$RUN_DIR/work
rm -rf "$WORK"
mkdir -p "$WORK"
RESULTS=$WORK/results/sky130hd/wake_sequencer/base
LOGS=$WORK/logs/sky130hd/wake_sequencer/base

# FLOW THROUGH ROUTING
echo "flow: synthesis to detailed routing in $WORK"
status=0
(cd "$WORK" && /usr/bin/time -f "%U %S" -o "$RUN_DIR/flow_time.txt" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES=2 route) \
    > "$RUN_DIR/flow.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
    tail -n 40 "$RUN_DIR/flow.log" >&2
    fail "flow exited with $status"
fi
[ -f "$RESULTS/5_route.odb" ] || fail "flow wrote no routed database"

# ROUTING VIOLATIONS
# Detailed-routing DRC markers and nets that break the antenna rule, from the flow's metrics.
violations=$(python3 - "$LOGS/5_2_route.json" <<'EOF'
import json
import sys

with open(sys.argv[1]) as handle:
    metrics = json.load(handle)
total = 0
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise SystemExit(f"{key} is {value!r}")
    total += value
print(total)
EOF
) || fail "cannot read the routing metrics in $LOGS/5_2_route.json"

# TIMING AT EACH CORNER
# set_timing_derate -early 0.95 and -late 1.05 in the constraints, on cell and net delays
# of data and clock paths alike.
: > "$RUN_DIR/timing_time.txt"
for corner in slow fast; do
    if [ $corner = slow ]; then lib=$KIT_LIB/sky130_fd_sc_hd__ss_n40C_1v60.lib
    else lib=$KIT_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib; fi
    mkdir -p "$RUN_DIR/timing_$corner"
    status=0
    TIMING_CORNER=$corner TIMING_LIB=$lib ROUTED_ODB=$RESULTS/5_route.odb \
        SEQUENCER_SDC=$ROOT/flow/constraint.sdc TIMING_DIR=$RUN_DIR/timing_$corner \
        RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
        /usr/bin/time -f "%U %S" -a -o "$RUN_DIR/timing_time.txt" \
        openroad -exit -no_init -threads 2 flow/timing.tcl > "$RUN_DIR/timing_$corner.log" 2>&1 || status=$?
    [ $status -eq 0 ] || { tail -n 20 "$RUN_DIR/timing_$corner.log" >&2; fail "$corner timing exited with $status"; }
    for kind in setup hold; do
        count=$(grep -c -E "^${kind}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$RUN_DIR/timing_$corner.log" || true)
        [ "$count" -eq 1 ] || fail "$corner: expected one ${kind} slack line, found $count"
    done
done

# FIGURES
cpu=$(cat "$RUN_DIR/flow_time.txt" "$RUN_DIR/timing_time.txt" | awk 'NF == 2 { total += $1 + $2; lines++ }
    END { if (lines == 3) printf "%.1f", total }')
[ -n "$cpu" ] || fail "cannot read the CPU times"
echo "command_cpu_seconds = $cpu"
echo "route_violations = $violations"
for corner in slow fast; do
    grep -h -E "^(setup|hold)_slack_${corner}_ns = " "$RUN_DIR/timing_$corner.log"
done
