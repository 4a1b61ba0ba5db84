#!/bin/sh
# =============================================================================
# run_cosim.sh : d_cosim runs of the trim controller
# =============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/trim"
mkdir -p "$build"
cd "$root" || exit 1

passed=0
failed=0

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

check() {
    if [ "$1" = yes ]; then
        passed=$((passed + 1))
        echo "PASS  $2"
    else
        failed=$((failed + 1))
        echo "FAIL  $2"
    fi
}

# value NAME LOG prints the last "NAME = value" reported by a deck
value() {
    sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1
}

# run NAME DECK [ngspice options] runs one deck and logs it as NAME
run() {
    name=$1
    deck=$2
    shift 2
    log="$build/$name.log"
    start=$(date +%s.%N)
    timeout 120 ngspice -b "$@" "$deck" > "$log" 2>&1
    status=$?
    stop=$(date +%s.%N)
    seconds=$(awk -v a="$start" -v b="$stop" 'BEGIN { printf "%.2f", b - a }')
    echo "      $name: ngspice exit $status in $seconds s"
    problems=$(grep -ciE 'error|cannot|warning' "$log")
    [ "$status" -eq 0 ] && [ "$problems" -eq 0 ]
}

# smoke NAME FREQUENCY CODE runs the smoke deck with a fixed clock
smoke() {
    if run "$1" tests/cases/trim_cosim_smoke.sp -D fosc="$2"; then clean=yes; else clean=no; fi
    code=$(value code "$log")
    stopped=$(value no_clock "$log")
    done_us=$(value done_us "$log")
    echo "      $1: code = ${code:-none}, no_clock = ${stopped:-none}, done_us = ${done_us:-none}"

    check "$clean" "$1: run without errors"
    [ "$code" = "$3" ] && result=yes || result=no
    check "$result" "$1: code $3"
    [ "$stopped" = 0 ] && result=yes || result=no
    check "$result" "$1: no_clock low"
    result=no
    if [ -n "$done_us" ]; then
        result=$(awk -v t="$done_us" 'BEGIN { print (t > 150 && t < 240) ? "yes" : "no" }')
    fi
    check "$result" "$1: done between 150 and 240 us"
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

for tool in ngspice timeout awk; do
    if ! command -v "$tool" > /dev/null; then
        echo "FAIL  $tool not found"
        exit 1
    fi
done

smoke smoke_2m1 2.1meg 0
smoke smoke_1m9 1.9meg 31

if run fuse tests/trim/trim_cosim_fuse.sp; then clean=yes; else clean=no; fi
code=$(value code "$log")
raised=$(value raised "$log")
check "$clean" "fuse: run without errors"
[ "$code" = 22 ] && result=yes || result=no
check "$result" "fuse: fuse_in 10110 reaches trim (code ${code:-none})"
[ "$raised" = 0 ] && result=yes || result=no
check "$result" "fuse: fuse_out, done and no_clock stay low"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
