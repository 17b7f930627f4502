# ======================================================================
# search_json.tcl  writes a test netlist as Yosys JSON
# ======================================================================

yosys -import

read_liberty -lib $::env(NCL_LIB)
read_verilog $::env(NCL_DESIGN)
hierarchy -check -top $::env(NCL_TOP)
write_json $::env(NCL_JSON)
