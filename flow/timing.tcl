set results $::env(FLOW_RESULTS)
set corner $::env(TIMING_CORNER)
set derate_pct $::env(DERATE_PCT)

# routed design with the flow's extraction
foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# every clock and data delay, cells and wires, 5% slower late and faster early
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

proc figure {name value} {
  puts [format "%s = %.3f" $name $value]
}

if {$corner eq "typical"} {
  # power at the typical Liberty: the clock toggles every cycle, bs on half of them
  set_power_activity -input -activity 0.1
  set_power_activity -input_port bs -activity 0.5
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  figure power_uw [expr {$total * 1e6}]
  puts "power_uw is an estimate: OpenSTA at the typical Liberty, input activity 0.1, bs 0.5"

  # cells and area
  set cells 0
  set flops 0
  set area 0.0
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} {
      continue
    }
    incr cells
    if {[$master isSequential]} {
      incr flops
    }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  puts "cells = $cells"
  puts "flops = $flops"
  figure cell_area_um2 $area
  report_design_area
  exit
}

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst_slack_cmd answers in seconds
figure setup_slack_${corner}_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
figure hold_slack_${corner}_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
