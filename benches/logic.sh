#!/bin/sh
# logic: the controller's self-checking bench and its reset test in Icarus Verilog (command bench
# "logic" of signoff/certa.toml; rows logic_bench and logic_reset). Runs from the project's root.
# It compiles the RTL itself (rtl/certa_ctrl.sv as it stands in this copy, and rtl/certa_model.sv),
# runs both benches, and prints `failures = N` and `unknown_outputs = N` on stdout; the benches'
# messages go to stderr and to the logs. It exits non-zero when a compile or a simulation fails,
# or when a bench did not reach its end or printed its figure other than once.
# Compiled files and logs go to $SIGNOFF_DIR (signoff's run folder), else build/logic.
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
IVERILOG="${IVERILOG:-iverilog}"
VVP="${VVP:-vvp}"
RTL="rtl/certa_ctrl.sv rtl/certa_model.sv"

die() { echo "logic: $*" >&2; exit 1; }

command -v "$IVERILOG" >/dev/null || die "$IVERILOG is missing"
command -v "$VVP" >/dev/null || die "$VVP is missing"

# run_bench TOP FILE END_LINE FIGURE: compile, simulate, check the end line, print the figure
run_bench() {
    top=$1 src=$2 end_line=$3 figure=$4
    $IVERILOG -g2012 -Wall -s "$top" -o "$out/$top.vvp" $RTL "$src" 2>"$out/$top.compile.log" \
        || { cat "$out/$top.compile.log" >&2; die "$top did not compile"; }
    # compiler warnings are shown, not hidden
    [ -s "$out/$top.compile.log" ] && cat "$out/$top.compile.log" >&2
    status=0
    $VVP -n "$out/$top.vvp" >"$out/$top.log" 2>&1 || status=$?
    grep -E '^(FAIL|UNKNOWN|note|check) ' "$out/$top.log" >&2 || true
    [ "$status" -eq 0 ] || die "$top: vvp exited with $status (log $out/$top.log)"
    grep -qx "$end_line" "$out/$top.log" || die "$top did not reach its end (log $out/$top.log)"
    n=$(grep -c "^$figure = " "$out/$top.log" || true)
    [ "$n" -eq 1 ] || die "$top printed '$figure = ' $n times"
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$top.log")
    [ -n "$value" ] || die "$top: the line '$(grep "^$figure = " "$out/$top.log")' is not a count"
    echo "$figure = $value"
}

run_bench certa_logic_tb benches/certa_logic_tb.sv "logic bench: end" failures
run_bench certa_reset_tb benches/certa_reset_tb.sv "reset test: end" unknown_outputs
