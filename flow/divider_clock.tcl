# Root buffer for the logic clock
# Clock tree synthesis crashes on a generated clock whose source is a register
# output, so the clock loads of clk_div4 are moved onto a buffer after the divider
# register and the generated clock is defined again on its output. Clock loads
# are register clock pins and the inverters or buffers that feed only such pins,
# directly or through further buffers (the falling-edge registers). The divider's own feedback, the phase decodes
# and the clk_div4 port stay on the register output.
proc feeds_only_clock_pins { pin } {
  set cell [get_cells -of_objects $pin]
  set master [get_lib_cells -of_objects $cell]
  if { ![get_property $master is_inverter] && ![get_property $master is_buffer] } {
    return 0
  }
  set output [get_pins -of_objects $cell -filter "direction == output"]
  set loads [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"]
  if { [llength $loads] == 0 } {
    return 0
  }
  foreach load $loads {
    if { ![get_property $load is_clock] && ![feeds_only_clock_pins $load] } {
      return 0
    }
  }
  return 1
}

# Synthesis may put a buffer on clk_div4 that feeds the falling-edge registers'
# clock inverter and logic at once. Such buffers are removed first, so every
# clock load sits on clk_div4 itself.
set divider_buffers {}
foreach pin [get_pins -of_objects [get_nets clk_div4] -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  if { [get_property [get_lib_cells -of_objects $cell] is_buffer] } {
    lappend divider_buffers $cell
  }
}
if { [llength $divider_buffers] > 0 } {
  remove_buffers $divider_buffers
}

# An inverter that clocks the falling-edge registers also feeds logic, so it is
# first cloned for each of its loads.
repair_clock_inverters

set clock_loads {}
foreach pin [get_pins -of_objects [get_nets clk_div4] -filter "direction == input"] {
  if { [get_property $pin is_clock] || [feeds_only_clock_pins $pin] } {
    lappend clock_loads $pin
  }
}
if { [llength $clock_loads] == 0 } {
  error "no clock loads on clk_div4"
}

set root [insert_buffer -net clk_div4 -buffer_cell sg13g2_buf_8 \
  -buffer_name clk_div4_root -net_name clk_div4_tree -load_pins $clock_loads]
set root_output [get_pins -of_objects $root -filter "direction == output"]
create_generated_clock -name clk_div4 -source [get_ports ck] -divide_by 4 $root_output

# Clock tree synthesis skips a net whose driver the resizer has inserted, so the
# root is marked as part of the netlist.
[[ord::get_db_block] findInst [get_full_name $root]] setSourceType NETLIST
