#!/usr/bin/env bash
# Aurgate logic d_cosim smoke test

set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
out=build/logic/smoke
vvp_file=build/logic/aurgate_logic_cosim.vvp

if [ ! -f "$vvp_file" ]; then
    echo "$vvp_file is missing, run make logic first"
    exit 1
fi
mkdir -p "$out"

# Resolve the project root as the sign-off tool does
sed -e "s|\$ROOT|$root|g" tests/logic/cosim_smoke.sp > "$out/cosim_smoke.sp"

# Run from the project root, which the d_cosim file path is relative to
echo "running ngspice on $out/cosim_smoke.sp"
ngspice -b "$out/cosim_smoke.sp" > "$out/cosim_smoke.log" 2>&1
status=$?
grep -E '^(FAIL )?[a-z].* at [0-9.]+ns: word|^smoke_failures' "$out/cosim_smoke.log"

# Require the closing count as well as a clean exit
failures=$(sed -n -E 's/^smoke_failures = ([0-9]+)$/\1/p' "$out/cosim_smoke.log")
if [ "$status" -ne 0 ] || [ "$failures" != "0" ]; then
    echo "cosim smoke test failed (ngspice exit $status), see $out/cosim_smoke.log"
    exit 1
fi
echo "cosim smoke test passed"
