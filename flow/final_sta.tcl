# Timing of the flow's final database, by OpenSTA in openroad (run by flow/run.py).
#   env MUNSDM_RESULTS  the flow's results folder (6_final.odb, 6_final.sdc, 6_final.spef)
#   env MUNSDM_LIBS     corner name and Liberty file pairs, as the flow's final step read them
#   env MUNSDM_REPORTS  where the path reports and check_setup's findings go
# Prints 'sta: NAME = VALUE' lines (times in ns) for flow/run.py:
#   setup_slack_ns_CORNER, hold_slack_ns_CORNER  worst slack of every max (setup, recovery, bounded
#                                                 path) and min (hold, removal) check at the corner
#   derate_late_pct_CORNER_ROLE, derate_early_pct_CORNER_ROLE  the derate in effect, measured: the
#     worst register-to-register path's arrival (launch clock and data, ROLE = data) and its capture
#     clock delay (ROLE = clock), with the flow's constraints against the same path with every
#     derate removed
#   unconstrained_lines  lines of check_setup's findings (none when every endpoint is timed)
# Any Tcl error ends openroad with a non-zero status.

set results $::env(MUNSDM_RESULTS)
set reports $::env(MUNSDM_REPORTS)
set corners {}
foreach {corner lib} $::env(MUNSDM_LIBS) {
  if {[lsearch $corners $corner] < 0} { lappend corners $corner }
}
define_corners {*}$corners
foreach {corner lib} $::env(MUNSDM_LIBS) {
  read_liberty -corner $corner $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# every endpoint constrained
check_setup -verbose > $reports/check_setup.txt
set f [open $reports/check_setup.txt r]
set n 0
foreach line [split [read $f] "\n"] { if {[string trim $line] ne ""} { incr n } }
close $f
puts "sta: unconstrained_lines = $n"

proc ns {seconds} { return [format %.4f [expr {$seconds * 1e9}]] }

foreach corner $corners {
  foreach {mm name} {max setup min hold} {
    set ends [find_timing_paths -scenes $corner -path_delay $mm -sort_by_slack]
    if {[llength $ends] == 0} { error "no $mm path at corner $corner" }
    puts "sta: ${name}_slack_ns_$corner = [ns [[lindex $ends 0] slack]]"
    report_checks -scenes $corner -path_delay $mm -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 > $reports/${name}_$corner.rpt
  }
}

# The derate in effect: record the worst register-to-register paths with the flow's constraints...
set measured {}
foreach corner $corners {
  foreach mm {max min} {
    set pe [lindex [find_timing_paths -scenes $corner -from [all_registers] -to [all_registers] \
                      -path_delay $mm -sort_by_slack] 0]
    if {$pe eq ""} { error "no register-to-register $mm path at corner $corner" }
    set names {}
    foreach pin [[$pe path] pins] { lappend names [get_full_name $pin] }
    set launch [lsearch -inline -glob $names */CLK]
    if {$launch eq ""} { error "no launching clock pin on the $mm path at corner $corner" }
    lappend measured [list $corner $mm $launch [lindex $names 0] \
                        [$pe data_arrival_time] [$pe target_clk_delay]]
  }
}
# ... then the same paths with no derate at all.
unset_timing_derate
foreach m $measured {
  lassign $m corner mm launch endpoint arrival capture
  set pe [lindex [find_timing_paths -scenes $corner -from [get_pins $launch] \
                    -to [get_pins $endpoint] -path_delay $mm] 0]
  if {$pe eq ""} { error "path $launch -> $endpoint lost without derate" }
  set data_pct [expr {($arrival / [$pe data_arrival_time] - 1.0) * 100.0}]
  set clock_pct [expr {($capture / [$pe target_clk_delay] - 1.0) * 100.0}]
  # setup: late data, early capture clock; hold: early data, late capture clock
  if {$mm eq "max"} {
    puts "sta: derate_late_pct_${corner}_data = [format %.4f $data_pct]"
    puts "sta: derate_early_pct_${corner}_clock = [format %.4f [expr {-$clock_pct}]]"
  } else {
    puts "sta: derate_early_pct_${corner}_data = [format %.4f [expr {-$data_pct}]]"
    puts "sta: derate_late_pct_${corner}_clock = [format %.4f $clock_pct]"
  }
}
puts "sta: done = 1"
