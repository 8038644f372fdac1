#!/bin/sh
# ------------------------------------------------------------------------------
# logic.sh  --  correlator bench and reset test in Icarus
# ------------------------------------------------------------------------------

set -eu
cd "$(dirname "$0")/.."

run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"

params=tests/cases/model_tt.params
# the model's package first, its own testbench left out
model=model/khalba_model_pkg.sv
for file in model/*.sv; do
    case $file in
        *_pkg.sv | *_tb.sv) ;;
        *) model="$model $file" ;;
    esac
done

# one figure from a log: exactly one "NAME = N" line
figure() {
    count=$(grep -c "^$2 = [0-9][0-9]*\$" "$1" || true)
    if [ "$count" != 1 ]; then
        echo "logic.sh: $1 holds $count '$2' lines" >&2
        exit 1
    fi
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1"
}

build() {
    top=$1
    shift
    if ! iverilog -g2012 -Wall -o "$run/$top.vvp" -s "$top" "$@" > "$run/$top.build.log" 2>&1; then
        cat "$run/$top.build.log" >&2
        echo "logic.sh: $top did not build" >&2
        exit 1
    fi
}

simulate() {
    log=$1
    shift
    if ! vvp -n "$@" > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "logic.sh: $log: the simulation stopped" >&2
        exit 1
    fi
}

[ -f "$params" ] || { echo "logic.sh: $params is missing" >&2; exit 1; }

# bench, Cc above and below C0
build khalba_testmode_tb tests/logic/khalba_testmode_tb.sv $model rtl/khalba_testmode.sv
failures=0
for cc_error in 0.05 -0.05; do
    log=$run/bench_cc$cc_error.log
    simulate "$log" "$run/khalba_testmode_tb.vvp" "+params=$params" "+cc_error=$cc_error"
    grep -e "^entry" -e "^FAIL" "$log" | sed "s/^/cc_error $cc_error: /"
    count=$(figure "$log" failures)
    failures=$(( failures + count ))
done

# reset test
build khalba_testmode_reset tests/logic/khalba_testmode_reset.sv rtl/khalba_testmode.sv
simulate "$run/reset.log" "$run/khalba_testmode_reset.vvp"
grep "^unknown output" "$run/reset.log" || true
unknown=$(figure "$run/reset.log" unknown_outputs)

echo "failures = $failures"
echo "unknown_outputs = $unknown"
