# Early clock branch for the ratio register

source [file join [file dirname [info script]] padding.tcl]

proc pin_of { cell names } {
  foreach pin [get_pins -of_objects $cell] {
    if { [lsearch -exact $names [get_property $pin lib_pin_name]] >= 0 } { return $pin }
  }
  return ""
}

proc driver_cell { net } {
  return [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
}

# Find each ratio flip-flop behind its port buffers, and the pin that takes
# its clock from the tree: the flip-flop's own, or its clock inverter's
set ratio_pins {}
foreach port [get_ports {ratio[*]}] {
  set cell [driver_cell [get_nets [get_full_name $port]]]
  for { set depth 0 } { [pin_of $cell {CLK CLK_N}] == "" && $depth < 4 } { incr depth } {
    set cell [driver_cell [get_nets -of_objects [pin_of $cell {A}]]]
  }
  set clock_pin [pin_of $cell {CLK CLK_N}]
  if { $clock_pin == "" } { error "no flip-flop drives [get_full_name $port]" }
  set driver [driver_cell [get_nets -of_objects $clock_pin]]
  if { [string match "*inv*" [get_property $driver ref_name]] } {
    set clock_pin [pin_of $driver {A}]
  }
  lappend ratio_pins $clock_pin
}
set ratio_names {}
foreach pin $ratio_pins { lappend ratio_names [get_full_name $pin] }
set ratio_names [lsort -unique $ratio_names]
if { [llength $ratio_names] != 4 } {
  error "expected the clock pins of four ratio flip-flops, found: $ratio_names"
}

# Take the ratio register's clock from the root, ahead of the tree, because
# the divider needs the new ratio within 1.95 ns of the reference's falling
# edge and the tree alone takes about 1.2 ns at the slow corner. The rest of
# the modulator then launches late, which its paths into the ratio register
# can afford.
set block [ord::get_db_block]
set root [$block findNet ref_clk]
foreach pin $ratio_pins {
  set iterm [sta::sta_to_db_pin $pin]
  $iterm disconnect
  $iterm connect $root
}
puts "ratio register clocked from the root of ref_clk: $ratio_names"

# Repair after the move, which the stock step would have done before it
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
