# Tests of the datasheet plots' data scripts
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build test datasheet]
file mkdir $work

# Run a script of doc/plots: its exit status and everything it printed
proc shape {script args} {
    if {![catch {exec tclsh [file join $::root doc plots $script] {*}$args 2>@1} output]} {
        return [list 0 $output]
    }
    if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "$script did not run: $output"
    }
    list [lindex $::errorCode 2] [string map {"\nchild process exited abnormally" ""} $output]
}

# Data lines of a written table, comments left out
proc table {path} {
    set file [open $path]
    set rows {}
    foreach line [split [read $file] \n] {
        if {$line ne "" && ![string match #* $line]} {
            lappend rows $line
        }
    }
    close $file
    return $rows
}

# Cycles of the labelled changes, in the order written
proc changes {path} {
    set events {}
    foreach line [table $path] {
        if {[llength $line] == 3} {
            lappend events [lindex $line 0]
        }
    }
    return $events
}

proc sweep {name} {
    shape model_sweep.tcl [file join $::cases $name] \
        [file join $::work charge.dat] [file join $::work map.dat]
}

test datasheet-1.1 {the wake-up follows the counts of rtl/ue_seq.sv: RST_PR on edges 3 to 13, EN_DET 63, VALID 68} -body {
    lassign [shape wake_sequence.tcl [file join $root rtl ue_seq.sv] [file join $work wake.dat]] code output
    list $code [changes [file join $work wake.dat]]
} -result {0 {2.25 12.25 62.25 67.25}}

test datasheet-1.2 {other counts move the diagram with them} -body {
    lassign [shape wake_sequence.tcl [file join $cases wake_counts_short.sv] [file join $work wake.dat]] code output
    list $code [changes [file join $work wake.dat]]
} -result {0 {2.25 6.25 26.25 28.25}}

test datasheet-1.3 {a missing count fails} -body {
    shape wake_sequence.tcl [file join $cases wake_counts_missing.sv] [file join $work wake.dat]
} -result {1 {wake_sequence.tcl: no parameter SETTLE_CYCLES in */wake_counts_missing.sv}} -match glob

test datasheet-1.4 {a missing RTL file fails} -body {
    shape wake_sequence.tcl [file join $cases nothere.sv] [file join $work wake.dat]
} -result {1 {wake_sequence.tcl: cannot read *nothere.sv}} -match glob

test datasheet-2.1 {one point: least and largest preferred charge, three edges of four right} -body {
    lassign [sweep sweep_one_point.csv] code output
    list $code [table [file join $work charge.dat]] [table [file join $work map.dat]]
} -result {0 {{"1 nA"} {0.0001 0.0005 2.1 3}} {{0.0001 1e-09 3}}}

test datasheet-2.2 {the run named on the table's first line is carried into the plots' data} -body {
    sweep sweep_one_point.csv
    set file [open [file join $work map.dat]]
    set first [gets $file]
    close $file
    set first
} -result {# make datasheet_plots: doc/plots/model_sweep.tcl from sweep_one_point.csv (one point, the left dark edge lost)}

test datasheet-2.3 {a missing edge fails} -body {
    sweep sweep_missing_edge.csv
} -result {1 {model_sweep.tcl: no R dark edge at 0.0001 s, 1e-09 A}}

test datasheet-2.4 {an edge given twice fails, whatever the spelling of its numbers} -body {
    sweep sweep_duplicate.csv
} -result {1 {model_sweep.tcl: line 4: a second R bright edge at 0.0001 s, 1e-09 A}}

test datasheet-2.5 {columns in another order fail} -body {
    sweep sweep_header.csv
} -match glob -result {1 {model_sweep.tcl: line 2: header is not *}}

test datasheet-2.6 {a direction other than R or L fails} -body {
    sweep sweep_direction.csv
} -result {1 {model_sweep.tcl: line 3: direction right is not R or L}}

test datasheet-2.7 {a charge that is not a number fails} -body {
    sweep sweep_nan.csv
} -result {1 {model_sweep.tcl: line 3: nan is not a number}}

test datasheet-2.8 {a short line fails} -body {
    sweep sweep_short.csv
} -result {1 {model_sweep.tcl: line 3: 6 fields, not 7}}

test datasheet-2.9 {a table without edges fails} -body {
    sweep sweep_empty.csv
} -match glob -result {1 {model_sweep.tcl: no edges in *sweep_empty.csv}}

test datasheet-2.10 {a hole in the grid fails} -body {
    sweep sweep_hole.csv
} -result {1 {model_sweep.tcl: no R bright edge at 0.0002 s, 1e-09 A}}

test datasheet-2.11 {a missing table fails} -body {
    sweep nothere.csv
} -match glob -result {1 {model_sweep.tcl: cannot read *nothere.csv}}

cleanupTests
