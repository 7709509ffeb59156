# ----------------------------------------------------------------------------
# link.tcl    Link Liberty cells in Yosys and report their area
# ----------------------------------------------------------------------------
#
# Usage: yosys -c synth/link.tcl, with OVNIX_LIB naming one Liberty file.
# Stands in for mapping while ABC cannot map onto the written cells.

yosys -import

set lib $::env(OVNIX_LIB)

# Read and link
read_liberty -lib $lib
read_verilog synth/link.v
hierarchy -check -top link_nand3

# Both instances linked, with area
select -assert-count 2 t:sg13g2_nand3_1
stat -liberty $lib
