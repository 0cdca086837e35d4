# ------------------------------------------------------------------
# state_weighting.tcl: CLK energy weighting in report_power
# ------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
read_liberty $here/probe_dff.lib

# The netlist is read again for each top because link_design
# consumes the parsed modules.
foreach top {probe_top probe_split_top} {
  read_verilog $here/probe_dff.v
  link_design $top
  create_clock -name clk -period 10 [get_ports CLK]

  # D still, at each duty
  foreach duty {0.5 1.0 0.0} {
    set_power_activity -input_ports D -activity 0 -duty $duty
    puts "=== $top, D still, duty $duty"
    report_power -digits 6
  }

  # D toggling once per clock period
  set_power_activity -input_ports D -activity 1 -duty 0.5
  puts "=== $top, D toggling, activity 1"
  report_power -digits 6
}
