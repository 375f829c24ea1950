# INPUTS
# LIBERTIES, the written libraries of the cells; MAPPING_LIBRARY, the same cells and the mapping aids in one file;
# DESIGN and TOP; ABC_SCRIPT; STATISTICS, where the cells used are written as JSON
foreach name {LIBERTIES MAPPING_LIBRARY DESIGN TOP ABC_SCRIPT STATISTICS} {
  if { ![info exists ::env($name)] } {
    puts "map: $name is not set"
    exit 1
  }
}
yosys -import

# DESIGN
foreach library $::env(LIBERTIES) {
  read_liberty -lib $library
}
read_verilog $::env(DESIGN)
hierarchy -check -top $::env(TOP)
# Skip synth's own ABC run, whose sequential steps warn on a combinational design.
synth -top $::env(TOP) -noabc

# MAPPING
# Two-output cells are left out of ABC's library (read_lib -s), since ABC warns on them.
abc -liberty $::env(MAPPING_LIBRARY) -liberty_args -s -script $::env(ABC_SCRIPT)
opt_clean
hierarchy -check
check -assert
tee -q -o $::env(STATISTICS) stat -json
stat
