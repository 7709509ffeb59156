# ----------------------------------------------------------------------------
# map.tcl    Map synth/map.v onto an Ovnix Liberty with Yosys
# ----------------------------------------------------------------------------
#
# Usage: yosys -c synth/map.tcl, with OVNIX_LIB naming one Liberty file.
# Fails when a cell of the design is left unmapped.

yosys -import

set lib $::env(OVNIX_LIB)

# Read and map
read_liberty -lib $lib
read_verilog synth/map.v
synth -top map_nand3 -flatten
abc -liberty $lib
opt_clean

# Only library cells left
select -assert-none t:\$_*
select -assert-min 1 t:sg13g2_*
stat -liberty $lib
