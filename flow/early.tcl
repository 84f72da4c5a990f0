# majclk_ctrl: an early timing check of a stage's database, before clock tree and wires, at one
# corner (benches/flow.py --through STAGE, e.g. the planted fault flow_ref_period):
#
#   CORNER=slow LIB=<liberty> ODB=<2_floorplan.odb> SDC=flow/constraint.sdc OUT=<folder> \
#   openroad -no_init -exit flow/early.tcl
#
# Ideal clocks and no parasitics (there is no tree and no wire yet): the slacks are the cells'
# alone, an optimistic bound on the routed design's. Prints `name = number` lines and writes
# OUT/CORNER_early_paths.rpt. Any error stops openroad with a non-zero exit.

foreach v {CORNER LIB ODB SDC OUT} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    error "early.tcl: $v is not set"
  }
}
set corner $::env(CORNER)
set out $::env(OUT)

read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
# recovery and removal of the synchronised resets count as setup and hold, as in report.tcl
set sta_recovery_removal_checks_enabled 1

check_setup -verbose

set ws [worst_slack -max]
set wh [worst_slack -min]
if { $ws eq "" || $wh eq "" } {
  error "early.tcl: no constrained path at $corner"
}
puts [format "setup_slack_%s_ns = %.4f" $corner $ws]
puts [format "hold_slack_%s_ns = %.4f" $corner $wh]
puts [format "tns_%s_ns = %.4f" $corner [total_negative_slack -max]]

set rpt [open "$out/${corner}_early_paths.rpt" w]
close $rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  >> "$out/${corner}_early_paths.rpt"
