# ======================================================================
# reorder.tcl  moves input pins of mapped instances
# ======================================================================

yosys -import

# ---- inputs from the environment -------------------------------------

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "reorder.tcl: $name is not set"
    }
    return $::env($name)
}

set mapped    [required NCL_JSON]        ;# mapped netlist, Yosys JSON
set top       [required NCL_TOP]         ;# top module
set swaps     [required NCL_SWAPS]       ;# connections to make, one a line
set netlist   [required NCL_NETLIST]     ;# reordered netlist to write, Verilog
set reordered [required NCL_REORDERED]   ;# the same netlist as Yosys JSON

foreach path [list $mapped $swaps] {
    if {![file isfile $path] || ![file readable $path]} {
        error "reorder.tcl: $path is missing or cannot be read"
    }
}

# Old outputs are removed first, so a failed run leaves none behind.
file delete -force $netlist $reordered
file mkdir [file dirname $netlist] [file dirname $reordered]

# ---- connections -----------------------------------------------------

# Each line holds an instance, one of its input pins and the net that the
# pin is to be connected to. A '#' starts a comment.
proc read_swaps {path} {
    set channel [open $path r]
    set text    [read $channel]
    close $channel

    set found  {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        regsub {#.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 3} {
            error "reorder.tcl: $path line $number: '$line' is not an instance, a pin and\
                   a net"
        }
        lappend found [concat $line $number]
    }
    return $found
}

# ---- reordering ------------------------------------------------------

proc reorder {} {
    global mapped top swaps netlist reordered

    # The mapped JSON holds the library cells as blackboxes, so no library
    # is read here.
    read_json $mapped
    hierarchy -check -top $top

    # connect -port replaces the net of a pin, so the lines of one instance
    # may be applied in any order.
    yosys cd $top
    foreach swap [read_swaps $swaps] {
        lassign $swap instance pin net number
        if {[catch {connect -port $instance $pin $net} message]} {
            error "reorder.tcl: $swaps line $number: $instance $pin cannot be connected to\
                   $net in $top of $mapped ($message)"
        }
    }
    yosys cd ..
    check -assert

    write_verilog -noattr $netlist.part
    write_json $reordered.part
    file rename -force $reordered.part $reordered
    file rename -force $netlist.part $netlist
}

set failed [catch reorder message options]
file delete -force $netlist.part $reordered.part
if {$failed} {
    return -options $options $message
}
