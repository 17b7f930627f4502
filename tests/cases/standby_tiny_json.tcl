# ======================================================================
# standby_tiny_json.tcl  writes standby_tiny.v as Yosys JSON
# ======================================================================

yosys -import

read_liberty -lib $::env(NCL_LIB)
read_verilog $::env(NCL_DESIGN)
hierarchy -check -top standby_tiny
write_json $::env(NCL_JSON)
