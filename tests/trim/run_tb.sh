#!/bin/sh
# =============================================================================
# run_tb.sh : build and run the tansy_trim testbench
# =============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/trim"
image="$build/tansy_trim_tb.vvp"
log="$build/tansy_trim_tb.log"
mkdir -p "$build"

fail() {
    echo "FAIL  $1"
    exit 1
}

for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# The testbench is compiled first so that its timescale also covers the RTL.
iverilog -g2012 -Wall -Wno-timescale -o "$image" \
    "$root/tests/trim/tansy_trim_tb.sv" "$root/rtl/tansy_trim.sv" || fail "iverilog"

timeout 300 vvp -n "$image" > "$log" 2>&1
status=$?
cat "$log"
[ "$status" -eq 0 ] || fail "vvp exit status $status"

summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
[ -n "$summary" ] || fail "no summary line"
failed=${summary#*, }
failed=${failed% failed}
[ "$failed" -eq 0 ]
