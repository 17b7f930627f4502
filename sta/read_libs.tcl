# ======================================================================
# read_libs.tcl  every library read in one OpenSTA run
# ======================================================================

source [file join [file dirname [info script]] common.tcl]

ncl::run read_libs {

    # ---- inputs ------------------------------------------------------

    set libs   [ncl::required NCL_LIBS]     ;# Liberty files, white-space separated
    set report [ncl::required NCL_REPORT]   ;# result lines to write

    file delete -force $report
    set found {}
    set lines [list "# read_libs.tcl: OpenSTA [sta::version], [llength $libs] libraries"]

    # ---- reading -----------------------------------------------------

    foreach path $libs {
        set printed [ncl::captured {read_liberty $path}]
        foreach problem [ncl::problems $printed] {
            lappend found "$path: $problem"
        }
    }

    # ---- one library of cells from each file -------------------------

    foreach path $libs {
        set read {}
        foreach library [get_libs -quiet *] {
            if {[file normalize [get_property $library filename]] eq [file normalize $path]} {
                lappend read $library
            }
        }
        if {[llength $read] != 1} {
            lappend found "$path: gives [llength $read] libraries, not one"
            continue
        }
        set library [lindex $read 0]
        set cells   [llength [$library find_liberty_cells_matching * 0 0]]
        if {$cells == 0} {
            lappend found "$path: library [get_name $library] holds no cell"
        } else {
            lappend lines "read  $path  [get_name $library]  $cells cells"
        }
    }

    # ---- the capture sees warnings -----------------------------------

    # A second read of the first file must print Warning 1140. Were the
    # capture blind, every read above would have looked clean.
    set printed [ncl::captured {read_liberty [lindex $libs 0]}]
    if {![regexp {Warning 1140\M} $printed]} {
        lappend found "a repeated read printed no Warning 1140, so OpenSTA's messages are\
                       not seen"
    }

    # ---- result ------------------------------------------------------

    foreach problem $found {
        lappend lines "fails  $problem"
    }
    if {$found ne {}} {
        ncl::write_lines $report $lines
        puts stderr "FAIL read_libs: problems found: [llength $found], listed in $report"
        foreach problem $found {
            puts stderr "  $problem"
        }
        exit 1
    }
    ncl::write_lines $report [concat $lines [list "PASS"]]
    puts "PASS read_libs: no warning or error in [llength $libs] libraries, report $report"
    exit 0
}
