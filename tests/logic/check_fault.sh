#!/usr/bin/env bash
# Planted bubble-window fault

set -u
cd "$(dirname "$0")/../.."
patch_file=tests/faults/bubble_window.patch
copy=build/logic/fault

# Plant the fault in a copy of the sources
rm -rf "$copy"
mkdir -p "$copy/tests"
cp -r rtl "$copy/"
cp -r tests/logic tests/faults "$copy/tests/"
echo "applying $patch_file to $copy"
if ! (cd "$copy" && patch -p1 --quiet < "$OLDPWD/$patch_file"); then
    echo "the patch did not apply"
    exit 1
fi

# Run the bench on the copy, which must complete and fail
"$copy/tests/logic/run_logic.sh" "$PWD/$copy/build" > "$copy/run.log" 2>&1
failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' "$copy/run.log")
if [ -z "$failures" ]; then
    cat "$copy/run.log"
    echo "the bench did not run on the faulty copy"
    exit 1
fi
echo "bench on the faulty copy: failures = $failures"
if [ "$failures" -eq 0 ]; then
    echo "the planted fault escaped"
    exit 1
fi
echo "planted fault caught"
