# One corner of the routed dll_ctrl: worst slacks, output arrivals and, given a workload, power.
# Each corner runs in its own session, so no latency of one corner mixes into another.

foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)

# size
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "flow cells $cells"
puts "flow area_um2 [format %.2f [expr {$area / $dbu / $dbu}]]"

# Power runs at the workload's clocks alone, timing with the constraints after the tree.
if {[info exists ::env(FLOW_ACTIVITY)]} {
  create_clock -name clk_div -period $::env(FLOW_CLK_DIV_PS) [get_ports clk_div]
  create_clock -name pclk -period $::env(FLOW_PCLK_PS) [get_ports pclk]
  set_propagated_clock [all_clocks]
  read_spef $::env(FLOW_SPEF)
} else {
  # The SDC measures the tree for the APB budgets, so the parasitics come first, and again after
  # its loads, which the timer would otherwise take wrongly.
  read_spef $::env(FLOW_SPEF)
  set ::clock_tree_built 1
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(FLOW_SPEF)

  report_worst_slack -max -digits 2
  report_worst_slack -min -digits 2
  report_check_types -violators

  # arrivals at the core's ports, from clk_div's rising edge
  foreach port [get_ports {c[*] f[*] pre[*] cp_en}] {
    set pin [sta::get_port_pin $port]
    set times {}
    foreach property {arrival_max_rise arrival_max_fall arrival_min_rise arrival_min_fall} {
      lappend times [get_property $pin $property]
    }
    puts "flow arrival [get_full_name $port] $times"
  }
  exit
}

# workload: register outputs by the register's name, named nets at their driver, input ports
source $::env(FLOW_ACTIVITY)
set registers 0
foreach cell [all_registers -cells] {
  set name [string map {/ .} [get_full_name $cell]]
  if {![regexp {^(.*)\$_[A-Z0-9]+_[A-Z0-9]+_$} $name -> name]} continue
  if {![dict exists $activity $name]} continue
  lassign [dict get $activity $name] density duty
  # the register's only output is QN, its complement
  set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
    -density $density -duty [expr {1.0 - $duty}]
  incr registers
}
set clock_ports {}
foreach clock [all_clocks] {
  lappend clock_ports {*}[get_full_name [get_property $clock sources]]
}
set nets 0
foreach net [get_nets *] {
  set name [string map {/ .} [get_full_name $net]]
  if {![dict exists $activity $name]} continue
  lassign [dict get $activity $name] density duty
  set port [get_ports -quiet [get_full_name $net]]
  if {$port ne "" && [get_property $port direction] eq "input"} {
    if {$name in $clock_ports} continue
    set_power_activity -input_ports $port -density $density -duty $duty
    incr nets
    continue
  }
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $drivers] != 1} continue
  # a register's output keeps the register's activity
  if {[lindex [get_property [lindex $drivers 0] activity] 2] eq "user"} continue
  set_power_activity -pins $drivers -density $density -duty $duty
  incr nets
}

# tie cells never switch
foreach {pattern duty} {TIEHI* 1 TIELO* 0} {
  foreach cell [get_cells -quiet -filter "ref_name =~ $pattern" *] {
    set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] -density 0 -duty $duty
  }
}
puts "flow annotated_registers $registers"
puts "flow annotated_nets $nets"

# where each pin's activity comes from
set origins {}
foreach pin [get_pins -hierarchical *] {
  dict incr origins [lindex [get_property $pin activity] 2]
}
dict for {origin count} $origins {
  puts "flow activity $origin $count"
}
report_power -digits 6
