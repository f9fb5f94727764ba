#!/bin/sh
# slips: the controller slips of design review D5 against the logic bench and the reset test (`make slips`).
# Runs from the project's root. Each tests/slips/*.patch is a deliberate test bug on rtl/certa_ctrl.sv: it is
# applied to a fresh scratch copy under build/slips/NAME (the RTL, benches/logic.sh and its two benches),
# benches/logic.sh runs there, and one line a slip is printed:
#   NAME  caught  by the logic bench's failed checks and/or the reset test's unknown output bits
#   NAME  missed  failures = 0 and unknown_outputs = 0, with the reason from the patch's `Missed:` line
#   NAME  error   the patch did not apply, or logic.sh could not run to its figures (a crash is no catch)
# then a total. The clean copy runs first and must pass (failures = 0, unknown_outputs = 0). It exits 1 on an
# error or a failing clean copy; a missed slip is listed, and does not make it fail.
set -u

top=build/slips
rm -rf "$top"
mkdir -p "$top"

# copy DIR: the files the two benches need, as they stand in this tree
copy() {
    mkdir -p "$1/rtl" "$1/benches"
    cp rtl/certa_ctrl.sv rtl/certa_model.sv "$1/rtl/"
    cp benches/logic.sh benches/certa_logic_tb.sv benches/certa_reset_tb.sv "$1/benches/"
}

# run DIR: benches/logic.sh in DIR; sets fails, unknown and checks (the failed checks' names); returns 1 if it
# did not print both figures
run() {
    (cd "$1" && SIGNOFF_DIR=out sh benches/logic.sh >stdout.txt 2>stderr.txt)
    rc=$?
    fails=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$1/stdout.txt")
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$1/stdout.txt")
    checks=$(sed -n 's/^check \([a-z_]*\) *FAILED$/\1/p' "$1/stderr.txt" | tr '\n' ' ' | sed 's/ $//; s/ /, /g')
    [ "$rc" -eq 0 ] && [ -n "$fails" ] && [ -n "$unknown" ]
}

copy "$top/clean"
if ! run "$top/clean"; then
    echo "slips: the clean copy did not run to its figures (see $top/clean/stderr.txt)"
    exit 1
fi
if [ "$fails" -ne 0 ] || [ "$unknown" -ne 0 ]; then
    echo "slips: the clean copy fails (failures = $fails, unknown_outputs = $unknown): no slip can be judged"
    exit 1
fi
echo "clean copy: failures = 0, unknown_outputs = 0"

n=0 caught=0 by_bench=0 by_reset=0 missed=0 errors=0
for p in tests/slips/*.patch; do
    name=$(basename "$p" .patch)
    dir="$top/$name"
    n=$((n + 1))
    copy "$dir"
    if ! (cd "$dir" && patch -p1 --quiet --no-backup-if-mismatch) <"$p" >"$dir/patch.txt" 2>&1; then
        printf '%-22s error   the patch did not apply (%s)\n' "$name" "$dir/patch.txt"
        errors=$((errors + 1))
        continue
    fi
    if ! run "$dir"; then
        printf '%-22s error   logic.sh did not run to its figures (%s)\n' "$name" "$dir/stderr.txt"
        errors=$((errors + 1))
        continue
    fi
    how=""
    if [ "$fails" -gt 0 ]; then
        how="logic bench, failures = $fails ($checks)"
        by_bench=$((by_bench + 1))
    fi
    if [ "$unknown" -gt 0 ]; then
        how="${how:+$how; }reset test, unknown_outputs = $unknown"
        by_reset=$((by_reset + 1))
    fi
    if [ -n "$how" ]; then
        printf '%-22s caught  %s\n' "$name" "$how"
        caught=$((caught + 1))
    else
        why=$(sed -n 's/^Missed: //p' "$p")
        printf '%-22s missed  failures = 0, unknown_outputs = 0%s\n' "$name" "${why:+: $why}"
        missed=$((missed + 1))
    fi
done

echo "slips: $caught of $n caught ($by_bench by the logic bench, $by_reset by the reset test), $missed missed, $errors errors"
[ "$errors" -eq 0 ]
