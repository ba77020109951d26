#!/usr/bin/env bash
# Aurgate logic bench and reset test

set -u
cd "$(dirname "$0")/../.."
out=${1:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$out"

sources="rtl/aurgate_bubble_corrector.sv rtl/aurgate_encoder.sv rtl/aurgate_logic.sv"
status=0

# Compile and run one testbench, keeping its log
# The model's package goes ahead of the testbench that imports it, and the
# testbench is named as the root because the model file holds a module of its own.
run_bench() {
    local name=$1
    echo "compiling $name"
    if ! iverilog -g2012 -s "$name" -o "$out/$name.vvp" model/aurgate_model.sv "tests/logic/$name.sv" $sources > "$out/$name.build.log" 2>&1; then
        cat "$out/$name.build.log"
        echo "$name did not compile"
        return 1
    fi
    echo "running $name"
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    grep -v '^  [a-z]' "$out/$name.log"
}

# Read the closing count of a log, which must be there
failed_count() {
    local count
    count=$(sed -n -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/p' "$1" | tail -n 1)
    if [ -z "$count" ]; then
        echo "no summary in $1" >&2
        return 1
    fi
    echo "$count"
}

run_bench aurgate_logic_tb
run_bench aurgate_logic_reset_tb

if failures=$(failed_count "$out/aurgate_logic_tb.log"); then
    echo "failures = $failures"
else
    status=1
fi

unknown=$(sed -n -E 's/^unknown after reset: ([0-9]+)$/\1/p' "$out/aurgate_logic_reset_tb.log" | tail -n 1)
if reset_failures=$(failed_count "$out/aurgate_logic_reset_tb.log") && [ -n "$unknown" ]; then
    # A failed reset check that left no unknown bit still counts against the row
    if [ "$reset_failures" -gt 0 ] && [ "$unknown" -eq 0 ]; then
        unknown=$reset_failures
    fi
    echo "unknown_after_reset = $unknown"
else
    echo "the reset test gave no result"
    status=1
fi

exit $status
