# Timing of the routed sar_ctrl at the slow and fast Liberty, and its power at typical

set lib_dir $::env(PLATFORM_DIR)/lib
set results $::env(FLOW_RESULTS)

define_corners slow fast typ
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Checks and paths
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
  puts "setup_slack_$corner = [format %.3f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_$corner = [format %.3f [sta::worst_slack -min -corner $corner]]"
}

# Cells and area, fill cells aside
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [string match sg13g2_fill_* [$master getName]] } {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"

# Power at 14 MHz
# The decision is taken as random from one cycle to the next, and rst_n stays high.
set_power_activity -input -activity 0.1
set_power_activity -input_ports {dout_p dout_n} -activity 0.5
set_power_activity -input_ports rst_n -activity 0
report_power -corner typ -digits 4
puts "power_typ_uw = [format %.2f [expr {[lindex [sta::design_power [sta::find_scene typ]] 3] * 1e6}]]"
