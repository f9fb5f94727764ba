# The routed certa_ctrl as a CDL netlist of the kit's standard cells (OpenROAD write_cdl). Called by flow/run.sh:
#   openroad -no_init -threads 1 -exit flow/cdl.tcl
# with CERTA_CDL_ODB (the routed block), CERTA_CDL_MASTERS (the kit's standard-cell CDL) and CERTA_CDL_OUT.
# Fill and decap cells are left out (no -include_fillers). scripts/ctrl_netlist.py makes spice/certa_ctrl.sp of it.
# write_cdl names a net after one of its ports, so a second port on the same net (pwr_on and arr_on, both from
# on_q, once the flow buffers no port) would come out unconnected: each such net is appended as a comment line
# "*.JOINED PORT PORT ..." (the ports sorted by name), which scripts/ctrl_netlist.py reads.

foreach v {ODB MASTERS OUT} {
  if { ![info exists ::env(CERTA_CDL_$v)] || $::env(CERTA_CDL_$v) eq "" } {
    error "cdl.tcl: CERTA_CDL_$v is not set"
  }
}
read_db $::env(CERTA_CDL_ODB)
write_cdl -masters $::env(CERTA_CDL_MASTERS) $::env(CERTA_CDL_OUT)

set joined {}
foreach net [[ord::get_db_block] getNets] {
  set ports {}
  foreach bterm [$net getBTerms] { lappend ports [$bterm getName] }
  if { [llength $ports] > 1 } { lappend joined [lsort $ports] }
}
set f [open $::env(CERTA_CDL_OUT) a]
foreach ports $joined { puts $f "*.JOINED [join $ports { }]" }
close $f
