#!/usr/bin/env bash
# certa_ctrl (rtl/certa_ctrl.sv) through the kit's stock OpenROAD flow, the routed block's timing at the
# kit's slow and fast Liberty corners, and its netlist. The bench "flow" of signoff/certa.toml; also `make flow`.
#
#   flow/run.sh     from any folder; everything it writes is under build/flow/ (made afresh each run)
#
# 1. ORFS ($FLOW_HOME, platform ihp-sg13g2, flow/config.mk): Yosys with read_slang, floorplan, placement,
#    clock tree, global and detailed routing, repaired against the slow and fast Liberty (CORNERS) with a
#    hold margin; one thread, the detailed router's seed fixed. Not run: the flow's `make lvs` (it fails as
#    installed), metal fill, metrics, and the GDS (finish), which no figure here needs.
# 2. The detailed router's final violation count: the last "Number of violations" of its log, which must
#    equal the number of markers in its report (5_route_drc.rpt); a missing log line or report is a failure.
# 3. flow/sta.tcl on the routed block (5_route.odb, fill cells placed), one openroad session a corner:
#    extracted parasitics, propagated clocks, 5 % derate; the worse of setup and hold at each.
# 4. flow/cdl.tcl: the routed block as CDL (OpenROAD write_cdl, the kit's standard-cell CDL as masters) in
#    build/flow/certa_ctrl.cdl; scripts/ctrl_netlist.py makes spice/certa_ctrl.sp of it (`make build`), with
#    the power pins of the cells inserted after synthesis tied to vdd and vss.
#
# Prints on stdout exactly: drc_violations = N, slack_slow_ns = X, slack_fast_ns = Y. Exits non-zero if
# any step fails or any figure can't be read.
#
# Supply: the controller runs on VDD down to 0.9 V, while the kit's slowest Liberty is at 1.08 V (ss,
# 125 C): the slow figure covers the routed block's paths at 1.08 V only. The controller at 0.9 V is timed
# on transistors alone, by its netlist (step 4) in the ctrl bench and the whole-macro benches at slow, 0.9 V,
# 0 C. The project's FO4 table (scripts/tables/fo4.csv, slow process at 0 C) gives 200 ps at 0.9 V and 67 ps
# at 1.32 V; interpolated to 1.08 V (linear, or linear in log delay) it is 143 or 125 ps, so the cells are
# about 1.4 to 1.6 times slower at 0.9 V (the table has no 125 C point at the slow process). The routed
# block (W = 1, clock-gated) with every cell delay scaled so, over the same 5 % derate (CERTA_STA_CELL_SCALE =
# 1.4, 1.6 in flow/sta.tcl on build/flow's 5_route.odb, slow Liberty): setup 9.72 ns at both (the 10 ns por_n
# bound, through no cell; clocked paths keep 98.2 ns or more of a half cycle) and hold 0.367, 0.422 ns,
# against 9.72 and 0.255 ns unscaled. Hold grows because every cell delay in it scales alike while its 0.05 ns uncertainty does not.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
out=build/flow
design=certa_ctrl
platform=ihp-sg13g2

fail() { echo "flow: $*" >&2; exit 1; }

# OpenROAD-flow-scripts' flow folder: $FLOW_HOME, where this kind of machine keeps it unless set
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in FLOW_HOME ($FLOW_HOME)"
export FLOW_HOME
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "$tool not found on PATH"
done
pdir=$FLOW_HOME/platforms/$platform
slow_lib=$pdir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$pdir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
rcx=$pdir/rcx_patterns.rules
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit_cdl=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
for f in "$slow_lib" "$fast_lib" "$rcx" "$kit_cdl"; do
    [ -f "$f" ] || fail "missing $f"
done

rm -rf "$out"
mkdir -p "$out/sta"
# Yosys's abc hangs where TMPDIR is long; the flow's own steps need no terminal.
export TMPDIR=/tmp

# 1. the flow, up to the routed block with its fill cells (5_route.odb)
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_ROOT="$root" WORK_HOME="$root/$out" NUM_CORES=1 route) > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the OpenROAD flow failed (build/flow/flow.log)"
fi
results=$out/results/$platform/$design/base
odb=$results/5_route.odb
[ -f "$odb" ] || fail "the flow left no $odb"

# 2. routing violations
route_log=$out/logs/$platform/$design/base/5_2_route.log
drc_rpt=$out/reports/$platform/$design/base/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed-routing log ($route_log)"
[ -f "$drc_rpt" ] || fail "no detailed-routing report ($drc_rpt)"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not complete"
drc_log=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_log" ] || fail "no violation count in $route_log"
drc_markers=$(grep -c '^violation type: ' "$drc_rpt" || true)
if [ "$drc_markers" -eq 0 ] && [ -s "$drc_rpt" ]; then
    fail "$drc_rpt is not empty but holds no marker that this script reads"
fi
[ "$drc_markers" -eq "$drc_log" ] || fail "the router's log ($drc_log) and report ($drc_markers markers) disagree"

# 3. timing at each corner, one corner loaded a session (cell delays as the Liberty gives them)
unset CERTA_STA_CELL_SCALE
declare -A slack
for corner in slow fast; do
    lib=$slow_lib; [ "$corner" = fast ] && lib=$fast_lib
    log=$out/sta/$corner.log
    if ! CERTA_STA_CORNER=$corner CERTA_STA_LIB=$lib CERTA_STA_ODB=$odb CERTA_STA_SDC=flow/constraint.sdc \
            CERTA_STA_RCX=$rcx CERTA_STA_OUT=$out/sta \
            openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner failed ($log)"
    fi
    line=$(grep -E "^certa_sta $corner setup_ns -?[0-9.]+ hold_ns -?[0-9.]+$" "$log" | tail -n 1)
    [ -n "$line" ] || fail "no slack line in $log"
    read -r _ _ _ setup _ hold <<< "$line"
    slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f", (s < h ? s : h) }')
    echo "flow: $corner setup $setup ns, hold $hold ns" >&2
done

# 4. the routed block's netlist (CDL of the kit's standard cells)
cdl=$out/certa_ctrl.cdl
if ! CERTA_CDL_ODB=$odb CERTA_CDL_MASTERS=$kit_cdl CERTA_CDL_OUT=$cdl \
        openroad -no_init -no_splash -threads 1 -exit flow/cdl.tcl > "$out/cdl.log" 2>&1; then
    tail -n 20 "$out/cdl.log" >&2
    fail "write_cdl failed ($out/cdl.log)"
fi
grep -q '^\.SUBCKT certa_ctrl ' "$cdl" 2>/dev/null || fail "write_cdl left no certa_ctrl subcircuit in $cdl"
echo "flow: the routed block's netlist in $cdl" >&2

echo "drc_violations = $drc_log"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
