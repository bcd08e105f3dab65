set -eu

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT_VERILOG=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RUN_DIR=${SIGNOFF_DIR:-build/sequencer/logic_bench}
MODEL=model/si_dsm_model.sv

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# INPUTS
for tool in iverilog vvp; do
    command -v $tool >/dev/null || fail "missing tool: $tool"
done
for file in rtl/bench/logic_bench.sv rtl/wake_sequencer.sv "$MODEL" \
    "$KIT_VERILOG/primitives.v" "$KIT_VERILOG/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "missing file: $file"
done
mkdir -p "$RUN_DIR"

# IDEAL PARAMETERS
PARAMETERS=$RUN_DIR/ideal_parameters.txt
{
    echo "# Ideal modulator for the sequencer bench: DAC currents at full scale, no error, offset or noise"
    echo "corner ideal"
    echo "full_scale_ua 6.5"
    for name in dac1_plus_ua dac1_minus_ua dac2_plus_ua dac2_minus_ua; do
        echo "$name 6.5"
    done
    for name in comparator_offset_ua noise_a_ua noise_b_ua; do
        echo "$name 0"
    done
    for phase in a b; do
        for order in 00 10 01 20 11 02 30 21 12 03; do
            echo "error_${phase}_$order 0"
        done
    done
} > "$PARAMETERS"

# COMPILE AND RUN
# The kit's clock gate is read from its own functional models, in place.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s logic_bench -o "$RUN_DIR/logic_bench.vvp" \
    rtl/bench/logic_bench.sv rtl/wake_sequencer.sv "$MODEL" \
    "$KIT_VERILOG/primitives.v" "$KIT_VERILOG/sky130_fd_sc_hd.v" \
    > "$RUN_DIR/compile.log" 2>&1 || { cat "$RUN_DIR/compile.log" >&2; fail "compile failed"; }

status=0
vvp -n "$RUN_DIR/logic_bench.vvp" +parameters="$PARAMETERS" +seed=1 > "$RUN_DIR/logic_bench.log" 2>&1 || status=$?
cat "$RUN_DIR/logic_bench.log"
[ $status -eq 0 ] || fail "simulation exited with $status"

# FIGURE
grep -q -E '^(FATAL|ERROR|Error)' "$RUN_DIR/logic_bench.log" && fail "simulation reported an error"
count=$(grep -c -E '^failures = [0-9]+$' "$RUN_DIR/logic_bench.log" || true)
[ "$count" -eq 1 ] || fail "expected one failures line in the log, found $count"

# CPU TIME
times | awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "command_cpu_seconds = %.1f\n", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }'
