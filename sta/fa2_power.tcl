# INPUTS
# LIBRARY, NETLIST, PERIOD (library time units), SLEW, LOAD_SUM and LOAD_COUT (library units), DUTY_B and DUTY_CIN
foreach name {LIBRARY NETLIST PERIOD SLEW LOAD_SUM LOAD_COUT DUTY_B DUTY_CIN} {
  if { ![info exists ::env($name)] } {
    puts "fa2_power: $name is not set"
    exit 1
  }
}

# DESIGN
read_liberty $::env(LIBRARY)
read_verilog $::env(NETLIST)
link_design fa2_power
create_clock -name clk -period $::env(PERIOD)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD_SUM) [get_ports SUM]
set_load $::env(LOAD_COUT) [get_ports COUT]

# ACTIVITY
# A toggles once a period, so one event of each edge runs every two periods. B and CIN hold their levels.
set_power_activity -input_ports A -activity 1 -duty 0.5
set_power_activity -input_ports B -activity 0 -duty $::env(DUTY_B)
set_power_activity -input_ports CIN -activity 0 -duty $::env(DUTY_CIN)

report_power -instances [get_cells cell] -digits 8
