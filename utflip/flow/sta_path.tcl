# OpenSTA: the longest register-to-register path of a mapped design, and the longest paths to its
# capture register's D pin rising and falling. Run as `sta -no_init -no_splash -exit sta_path.tcl`
# with the environment (utflip.liberty.flow.sta_paths; times in ns, capacitances in pF):
#   UTFLIP_LIB, UTFLIP_NETLIST, UTFLIP_TOP   the library, the mapped Verilog, its top module
#   UTFLIP_CLOCK                             the clock port
#   UTFLIP_PERIOD_NS                         clock period
#   UTFLIP_TRANSITION_NS                     transition (20-80 %) of the clock and of every input
#   UTFLIP_LOAD_PF                           load on every output port
# No wire parasitics (no SPEF): the wires are ideal, as in the transistor-level run of the same netlist.
# The libraries hold no setup or hold tables (left out: UNMET.md U26), so a register's D is no check
# endpoint: its data pins are the input pins of the register cells that are not their clock pins,
# and the paths to them are reported as unconstrained (arrival times; no slack is checked).
set_cmd_units -time ns -capacitance pF
read_liberty $::env(UTFLIP_LIB)
read_verilog $::env(UTFLIP_NETLIST)
link_design $::env(UTFLIP_TOP)
create_clock -name clk -period $::env(UTFLIP_PERIOD_NS) [get_ports $::env(UTFLIP_CLOCK)]
set_clock_transition $::env(UTFLIP_TRANSITION_NS) [get_clocks clk]
set_input_transition $::env(UTFLIP_TRANSITION_NS) [all_inputs]
set_load $::env(UTFLIP_LOAD_PF) [all_outputs]

proc register_data_pins {} {
  set clocks [all_registers -clock_pins]
  set out {}
  foreach c [all_registers -cells] {
    foreach p [get_pins [get_full_name $c]/*] {
      if {[get_property $p direction] == "input" && [lsearch -exact $clocks $p] < 0} { lappend out $p }
    }
  }
  return $out
}

set from [all_registers -clock_pins]
set data [register_data_pins]
set fields {slew cap input_pins}
puts "utflip: path worst"
report_checks -path_delay max -unconstrained -from $from -to $data -fields $fields -digits 6
set ends [find_timing_paths -path_delay max -unconstrained -from $from -to $data]
if {[llength $ends] == 0} {
  puts "utflip: Error: no register-to-register path"
  exit 1
}
set d [get_full_name [[lindex $ends 0] pin]]
puts "utflip: path rise $d"
report_checks -path_delay max -unconstrained -from $from -rise_to [get_pins $d] -fields $fields -digits 6
puts "utflip: path fall $d"
report_checks -path_delay max -unconstrained -from $from -fall_to [get_pins $d] -fields $fields -digits 6
puts "utflip: end"
