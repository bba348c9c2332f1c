# OpenSTA timing of the routed bus block on its own parasitics (doc/block.rst, "Timing")
#
# nimbleswing/blocktiming.py sets these before sourcing this file:
#   libraries  the kit's Liberty and one configuration's, for one corner
#   netlist    the routed Verilog, build/block/6_final.v
#   sdc        block/nimble_bus.sdc
#   spef       OpenRCX's SPEF of the routed block
#   bits       {bit driver_input receiver_input clocked} for every bus bit
#   digits     decimals in the reports
# Each report is preceded by a line "== NAME" that the reader splits on.

foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design nimble_bus
# the reader takes ns and pF whatever the first Liberty states
set_cmd_units -time ns -capacitance pF

# the default calculator puts a pdiff receiver's D early by 13.5% (signoff/pending)
set_delay_calculator arnoldi
read_sdc $sdc
# the routed clock tree, as the flow times it after CTS
set_propagated_clock [all_clocks]
read_spef $spef

puts "== annotation"
report_parasitic_annotation -report_unannotated

puts "== check_setup"
check_setup -verbose

puts "== unconstrained"
report_checks -unconstrained -path_group unconstrained -group_path_count 100000 -format end

puts "== worst"
report_worst_slack -max -digits $digits
report_worst_slack -min -digits $digits

foreach bit $bits {
  lassign $bit index driver_input receiver_input clocked
  # a clocked receiver is the capture point itself
  if {$clocked} {
    set ending [list -to [get_pins $receiver_input]]
  } else {
    set ending [list -through [get_pins $receiver_input]]
  }
  foreach edge {rise fall} {
    foreach {check delay} {setup max hold min} {
      puts "== $check $index $edge"
      report_checks -path_delay $delay -${edge}_through [get_pins $driver_input] {*}$ending \
        -format full_clock_expanded -fields {slew cap input_pin} -digits $digits -no_line_splits
    }
  }
}
puts "== end"
