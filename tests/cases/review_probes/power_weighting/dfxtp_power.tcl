# ------------------------------------------------------------------
# dfxtp_power.tcl: report_power on one dfxtp_1 flop
# ------------------------------------------------------------------
set liberty_file /tmp/power_probe/chelta_sky130_fd_sc_hd__tt_025C_1v80.lib
set verilog_file [file join [file dirname [file normalize [info script]]] dfxtp_power.v]

read_liberty $liberty_file
read_verilog $verilog_file
link_design dfxtp_power_top

# ------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------
create_clock -name clk -period 10 -waveform {0 5} [get_ports CLK]
set_clock_transition 0.06 [get_clocks clk]
set_input_transition 0.06 [get_ports D]
set_load             0.005 [get_ports Q]

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
# Activity is in transitions per clock period, so a D that changes
# once every period has activity 1. Q follows D one edge later.
# Activity carries no phase, so the deck's late bench (D changing
# while CLK is high) maps to toggle here.
#   name       activity  duty
set cases {
  held_low       0.0     0.0
  held_high      0.0     1.0
  toggle         1.0     0.5
  alternate      0.5     0.5
}

proc total_power_uw {} {
  with_output_to_variable report { report_power -digits 8 -format json }
  regexp {"Total":\s*\{[^\}]*"total":\s*([-0-9.eE+]+)} $report -> watts
  return [format %.4f [expr {$watts * 1e6}]]
}

proc report_case {label} {
  puts "=== $label"
  foreach pin {CLK D Q} {
    puts "$pin activity (density, duty, origin): [get_property [get_pins flop/$pin] activity]"
  }
  report_power -digits 8
  puts [format "RESULT %-24s %10s uW" $label [total_power_uw]]
}

# Q left to propagation
foreach {name activity duty} $cases {
  set_power_activity -input_ports D -activity $activity -duty $duty
  report_case "$name q_propagated"
}

# Q set to the stimulus
foreach {name activity duty} $cases {
  set_power_activity -input_ports D -activity $activity -duty $duty
  set_power_activity -pins [get_pins flop/Q] -activity $activity -duty $duty
  report_case "$name q_set"
}
