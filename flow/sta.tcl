# ---------------------------------------------------------------------------
# sta.tcl                      Routed timing at one library corner
# ---------------------------------------------------------------------------

set corner   $::env(STA_CORNER)
set liberty  $::env(STA_LIBERTY)
set netlist  $::env(STA_NETLIST)
set spef     $::env(STA_SPEF)
set sdc      $::env(STA_SDC)
set reports  $::env(STA_REPORTS)

# ------------------------------------------------------------- design

read_liberty $liberty
read_verilog $netlist
link_design leycal_ctrl
read_spef $spef

# ------------------------------------------------------------- constraints

# The derate lives in the SDC and is read with it.
read_sdc $sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------- reports

set stem [file join $reports $corner]
report_parasitic_annotation -report_unannotated > $stem.annotation.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $stem.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $stem.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $stem.electrical.rpt
check_setup -verbose > $stem.check.rpt

# ------------------------------------------------------------- figures

set setup [worst_slack -max]
set hold  [worst_slack -min]

# An unconstrained design reports an infinite slack.
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts "Error: no constrained path at the $corner corner"
    exit 1
}

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
