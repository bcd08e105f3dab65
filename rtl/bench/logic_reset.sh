set -eu

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT_VERILOG=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RUN_DIR=${SIGNOFF_DIR:-build/sequencer/logic_reset}
NETLIST=build/rtl/wake_sequencer.v

fail() {
    echo "logic_reset: $*" >&2
    exit 1
}

# INPUTS
for tool in iverilog vvp; do
    command -v $tool >/dev/null || fail "missing tool: $tool"
done
for file in rtl/bench/logic_reset.sv rtl/wake_sequencer.sv "$KIT_VERILOG/primitives.v" \
    "$KIT_VERILOG/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "missing file: $file"
done
[ -f "$NETLIST" ] || fail "missing gate netlist $NETLIST (make sequencer)"
[ "$NETLIST" -nt rtl/wake_sequencer.sv ] || fail "gate netlist $NETLIST is older than the RTL (make sequencer)"
mkdir -p "$RUN_DIR"

# RTL AND GATE NETLIST
# Both read the kit's functional cell models in place.
total=0
for view in rtl gates; do
    if [ $view = rtl ]; then design=rtl/wake_sequencer.sv; else design=$NETLIST; fi

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s logic_reset -o "$RUN_DIR/$view.vvp" \
        rtl/bench/logic_reset.sv "$design" "$KIT_VERILOG/primitives.v" "$KIT_VERILOG/sky130_fd_sc_hd.v" \
        > "$RUN_DIR/$view.compile.log" 2>&1 || { cat "$RUN_DIR/$view.compile.log" >&2; fail "$view: compile failed"; }

    status=0
    vvp -n "$RUN_DIR/$view.vvp" > "$RUN_DIR/$view.log" 2>&1 || status=$?
    sed "s/^/$view: /" "$RUN_DIR/$view.log" | grep -v '^[a-z]*: unknown_outputs = '
    [ $status -eq 0 ] || fail "$view: simulation exited with $status"
    grep -q -E '^(FATAL|ERROR|Error)' "$RUN_DIR/$view.log" && fail "$view: simulation reported an error"

    count=$(grep -c -E '^unknown_outputs = [0-9]+$' "$RUN_DIR/$view.log" || true)
    [ "$count" -eq 1 ] || fail "$view: expected one unknown_outputs line, found $count"
    unknown=$(sed -n -E 's/^unknown_outputs = ([0-9]+)$/\1/p' "$RUN_DIR/$view.log")
    echo "$view: $unknown unknown outputs"
    total=$((total + unknown))
done

echo "unknown_outputs = $total"

# CPU TIME
times | awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "command_cpu_seconds = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }'
