# Worst slack at each corner
define_corners slow fast
read_liberty -corner slow $::env(KIT)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(KIT)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RES)/6_final.odb
read_spef $::env(RES)/6_final.spef
set ::clock_tree_built 1
source flow/constraint.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  set slacks {}
  foreach delay {max min} {
    foreach end [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] {
      lappend slacks [sta::time_sta_ui [$end slack]]
    }
  }
  if {![llength $slacks]} { error "no timed path at $corner" }
  puts [format "slack_%s_ns = %.3f" $corner [tcl::mathfunc::min {*}$slacks]]
}
