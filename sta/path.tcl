# INPUTS
# LIBRARIES, NETLIST and TOP; SPEF or SDF_IN for the wires and delays, SDF_OUT to write one; SLEW at the input port,
# LOAD on every output port and CASES as port and level pairs, in the libraries' units
foreach name {LIBRARIES NETLIST TOP SPEF SDF_OUT SDF_IN SLEW LOAD CASES} {
  if { ![info exists ::env($name)] } {
    puts "path: $name is not set"
    exit 1
  }
}

# DESIGN
foreach library $::env(LIBRARIES) {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if { $::env(SDF_IN) ne "" } {
  read_sdf $::env(SDF_IN)
} else {
  read_spef $::env(SPEF)
}
foreach {port level} $::env(CASES) {
  set_case_analysis $level [get_ports $port]
}
set_input_transition $::env(SLEW) [get_ports in]
set_load $::env(LOAD) [all_outputs]

# ARRIVALS
# The report is read back as a string, so each edge prints one line the caller can parse.
foreach edge {rise fall} {
  sta::redirect_string_begin
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -path_delay max -format full -digits 6
  set report [sta::redirect_string_end]
  puts $report
  if { [regexp {([-0-9.eE+]+)\s+data arrival time} $report match arrival] } {
    puts "arrival $edge $arrival"
  }
}
if { $::env(SDF_OUT) ne "" } {
  write_sdf -digits 6 $::env(SDF_OUT)
}
