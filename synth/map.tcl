# ======================================================================
# map.tcl  maps a design onto one merged library
# ======================================================================

yosys -import

# ---- inputs from the environment -------------------------------------

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
    return $::env($name)
}

set lib     [required NCL_LIB]      ;# merged Liberty file of one corner
set design  [required NCL_DESIGN]   ;# Verilog of the design
set top     [required NCL_TOP]      ;# top module
set netlist [required NCL_NETLIST]  ;# mapped netlist to write
set listing [required NCL_STAT]     ;# cell listing to write

foreach path [list $lib $design] {
    if {![file isfile $path] || ![file readable $path]} {
        error "map.tcl: $path is missing or cannot be read"
    }
}

# Old outputs are removed first, so a failed run leaves none behind.
file delete -force $netlist $listing
file mkdir [file dirname $netlist] [file dirname $listing]

# The abc pass caches its conversion of the library under TMPDIR, keyed by
# the file's path alone, and reuses it while it is not older than the file
# in whole seconds. A library rewritten in place within that second would
# be mapped from its old cells, so every run converts it in a folder of its
# own.
set scratch [file rootname $netlist].tmp
file delete -force $scratch
file mkdir $scratch
set ::env(TMPDIR) [file normalize $scratch]

# ---- mapping ---------------------------------------------------------

# The library cells are read as blackboxes first, so that hierarchy -check
# below knows them and fails on any other cell type. A crash of yosys-abc
# is an error of the abc pass, which ends the run with status 1.
read_liberty -lib $lib
read_verilog $design
synth -flatten -top $top
abc -liberty $lib
opt_clean -purge

# ---- every cell a library cell ---------------------------------------

hierarchy -check -top $top
check -assert
select -assert-none {t:$*}
select -assert-min 1 $top/t:*

# ---- outputs ---------------------------------------------------------

tee -q -o $listing.stat stat -liberty $lib
set channel [open $listing.stat r]
set printed [read $channel]
close $channel
set channel [open $listing.part w]
puts $channel "# $top on $lib, cell listing by map.tcl with Yosys stat\n$printed"
close $channel
file delete $listing.stat

write_verilog -noattr $netlist.part
file rename -force $listing.part $listing
file rename -force $netlist.part $netlist
file delete -force $scratch
