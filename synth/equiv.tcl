# ======================================================================
# equiv.tcl  proves a reordered netlist equal to the mapped one
# ======================================================================

yosys -import

# ---- inputs from the environment -------------------------------------

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "equiv.tcl: $name is not set"
    }
    return $::env($name)
}

set lib     [required NCL_LIB]       ;# merged library, read with its functions
set gold    [required NCL_GOLD]      ;# mapped netlist, Verilog
set gate    [required NCL_GATE]      ;# reordered netlist, Verilog
set top     [required NCL_TOP]       ;# top module of both
set counter [required NCL_COUNTER]   ;# counterexample to write, WaveJSON

foreach path [list $lib $gold $gate] {
    if {![file isfile $path] || ![file readable $path]} {
        error "equiv.tcl: $path is missing or cannot be read"
    }
}
file delete -force $counter

# ---- miter -----------------------------------------------------------

# The library is read without -lib, so every cell becomes a module that
# holds the logic of its function string, which the miter flattens.
read_liberty $lib
read_verilog $gold
yosys rename $top gold
read_verilog $gate
yosys rename $top gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter

# ---- proof -----------------------------------------------------------

# A proof that fails ends the run with an error after the inputs of its
# counterexample are printed and written.
sat -verify -prove-asserts -show-inputs -dump_json $counter miter
