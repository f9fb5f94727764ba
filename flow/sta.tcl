# Timing of the routed certa_ctrl at one of the kit's Liberty corners, as the specification asks: one corner loaded
# a session, parasitics extracted from the routed layout, clocks propagated, a 5 % derate on cell and net
# delays (late 1.05, early 0.95). Called by flow/run.sh:
#   openroad -no_init -threads 1 -exit flow/sta.tcl
# with CERTA_STA_CORNER (slow or fast), CERTA_STA_LIB (its Liberty), CERTA_STA_ODB (the routed block),
# CERTA_STA_SDC (flow/constraint.sdc), CERTA_STA_RCX (the platform's OpenRCX rules) and CERTA_STA_OUT
# (a folder under build/flow). Its last line is "certa_sta CORNER setup_ns S hold_ns H" (worst slacks, ns);
# an error ends it non-zero, and so do a constraint that check_setup finds missing and a slack that is not
# a number (no path at all).
# Parasitics: the platform's one OpenRCX model, at nominal RC; no RC corner is applied beyond the 5 % net derate.

foreach v {CORNER LIB ODB SDC RCX OUT} {
  if { ![info exists ::env(CERTA_STA_$v)] || $::env(CERTA_STA_$v) eq "" } {
    error "sta.tcl: CERTA_STA_$v is not set"
  }
}
set corner $::env(CERTA_STA_CORNER)
set out $::env(CERTA_STA_OUT)

read_liberty $::env(CERTA_STA_LIB)
read_db $::env(CERTA_STA_ODB)
read_sdc $::env(CERTA_STA_SDC)
# Times and loads as the constraints give them, whatever the Liberty's own units.
set_cmd_units -time ns -capacitance pF
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CERTA_STA_RCX)
write_spef $out/certa_ctrl_$corner.spef
read_spef $out/certa_ctrl_$corner.spef

# The specification's 5 % derate, on cell and on net delays, early and late (data and clock paths).
# CERTA_STA_CELL_SCALE (default 1, which run.sh keeps) multiplies every cell delay besides, to estimate the
# slack at a supply under the Liberty's (the header of flow/run.sh); the figures of run.sh never set it.
set scale 1.0
if { [info exists ::env(CERTA_STA_CELL_SCALE)] && $::env(CERTA_STA_CELL_SCALE) ne "" } {
  set scale $::env(CERTA_STA_CELL_SCALE)
}
set_timing_derate -early -cell_delay [expr { 0.95 * $scale }]
set_timing_derate -late -cell_delay [expr { 1.05 * $scale }]
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Every endpoint constrained, every input and output delayed, no loop: otherwise no figure.
if { ![check_setup -verbose] } {
  error "sta.tcl: check_setup found unconstrained or unclocked timing at $corner"
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "sta.tcl: $name slack at $corner is not a number of ns: $value"
  }
}
puts [format "certa_sta %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
