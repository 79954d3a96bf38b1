set results $::env(RESULTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
# the clock tree is built, so its delay counts
set_propagated_clock [all_clocks]

# the worst path of each kind at each corner, for the log
foreach corner {slow fast} {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded
}

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# latest rising select line at the slow corner, against the transistor benches' clock-to-select delay
set latest 0
foreach port [get_ports sel*] {
  set path [find_timing_paths -to $port -rise_to $port -path_delay max -corner slow]
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  set latest [expr {max($latest, $arrival)}]
}
puts "sel_arrival_ns = [format %.4f $latest]"
