# majclk_ctrl: the routed design's figures at one corner, in one openroad session of its own (one
# corner loaded, as sign-off times it). Run by benches/flow.py:
#
#   CORNER=slow LIB=<liberty> ODB=<6_final.odb> SDC=flow/constraint.sdc SPEF=<6_final.spef> \
#   OUT=<folder> openroad -no_init -exit flow/report.tcl
#
# Prints `name = number` lines (and nothing else in that form) and writes OUT/CORNER.sdf, OUT/
# CORNER_paths.rpt and, when CDL (the kit cells' CDL) is set, OUT/6_final.cdl for LVS.
# Any error stops openroad with a non-zero exit, which the bench reads as a failure.

foreach v {CORNER LIB ODB SDC SPEF OUT} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    error "report.tcl: $v is not set"
  }
}
set corner $::env(CORNER)
set out $::env(OUT)

read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
# recovery and removal of the synchronised resets count as setup and hold
set sta_recovery_removal_checks_enabled 1

# every register clocked, every path constrained (a line each, in the log)
check_setup -verbose

set ws [worst_slack -max]
set wh [worst_slack -min]
if { $ws eq "" || $wh eq "" } {
  error "report.tcl: no constrained path at $corner"
}
puts [format "setup_slack_%s_ns = %.4f" $corner $ws]
puts [format "hold_slack_%s_ns = %.4f" $corner $wh]
puts [format "tns_%s_ns = %.4f" $corner [total_negative_slack -max]]

# the worst paths, for the record
set rpt [open "$out/${corner}_paths.rpt" w]
close $rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  >> "$out/${corner}_paths.rpt"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  >> "$out/${corner}_paths.rpt"
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  >> "$out/${corner}_paths.rpt"

# Liberty's and the SDC's electrical limits
puts "max_slew_violations_$corner = [sta::max_slew_violation_count]"
puts "max_cap_violations_$corner = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations_$corner = [sta::max_fanout_violation_count]"

if { $corner eq "slow" } {
  # corner-free checks, once: antennas, and signal nets with two or more pins and no wire
  set ant [check_antennas -report_file "$out/antennas.rpt"]
  puts "antenna_violations = $ant"
  set block [ord::get_db_block]
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} || [$net isSpecial] } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
      incr unrouted
      puts "unrouted net: [$net getName]"
    }
  }
  puts "unrouted_nets = $unrouted"
  puts "instances = [llength [$block getInsts]]"
  set die [$block getDieArea]
  puts [format "die_area_um2 = %.1f" [expr { [ord::dbu_to_microns [$die dx]] \
    * [ord::dbu_to_microns [$die dy]] }]]
  if { [info exists ::env(CDL)] && $::env(CDL) ne "" } {
    # the routed netlist as CDL, every cell that holds devices (fillers hold none)
    write_cdl -masters $::env(CDL) "$out/6_final.cdl"
  }
}

# delays for the gate-level simulation of this corner
write_sdf "$out/$corner.sdf"
