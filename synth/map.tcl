# INPUTS
# LIBERTIES, the written libraries of the cells; MAPPING_LIBRARY, the same cells and the mapping aids in one file;
# DESIGN and TOP; ABC_SCRIPT; STATISTICS, where the cells used are written as JSON
# FULL_ADDER names a cell with pins A, B, CIN, COUT and SUM that takes the full adders Yosys finds, and BUFFER a cell
# with pins A and X put on each output port driven straight from another port. Either step is skipped where its
# variable is unset or empty.
foreach name {LIBERTIES MAPPING_LIBRARY DESIGN TOP ABC_SCRIPT STATISTICS} {
  if { ![info exists ::env($name)] } {
    puts "map: $name is not set"
    exit 1
  }
}
foreach name {FULL_ADDER BUFFER} {
  if { ![info exists ::env($name)] } {
    set ::env($name) ""
  }
}
set synth_folder [file dirname [file normalize [info script]]]
yosys -import

# DESIGN
foreach library $::env(LIBERTIES) {
  read_liberty -lib $library
}
read_verilog $::env(DESIGN)
hierarchy -check -top $::env(TOP)
# Skip synth's own ABC run, whose sequential steps warn on a combinational design.
synth -top $::env(TOP) -noabc

# FULL ADDERS
# ABC can't place them, since its library leaves out two-output cells, so a techmap puts each $fa on the cell.
if { $::env(FULL_ADDER) ne "" } {
  extract_fa -fa
  techmap -D FULL_ADDER=$::env(FULL_ADDER) -map $synth_folder/full_adder_map.v
  opt_clean
}

# MAPPING
# Two-output cells are left out of ABC's library (read_lib -s), since ABC warns on them. Where no gate is left, abc
# logs that it has nothing to map and does not start ABC.
abc -liberty $::env(MAPPING_LIBRARY) -liberty_args -s -script $::env(ABC_SCRIPT)
opt_clean

# BUFFERS
# ABC drops buffers, so insbuf puts the cell on each port-to-port connection after the mapping. Only output ports are
# selected, since named internal wires that alias a port would otherwise get a buffer driving nothing.
if { $::env(BUFFER) ne "" } {
  insbuf -buf $::env(BUFFER) A X o:*
}

# CHECKS
hierarchy -check
check -assert
tee -q -o $::env(STATISTICS) stat -json
stat
