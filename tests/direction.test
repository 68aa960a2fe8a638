# Tests of the direction score
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set env(SIGNOFF_DIR) [file join $root tests cases]
unset -nocomplain env(SIGNOFF_VDDD)

# Run a measurement: its exit status and everything it printed
proc measure {script args} {
    if {![catch {exec tclsh [file join $::root meas $script] {*}$args 2>@1} output]} {
        return [list 0 $output]
    }
    if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "$script did not run: $output"
    }
    list [lindex $::errorCode 2] [string map {"\nchild process exited abnormally" ""} $output]
}

# Figures printed as name = number, or the failure
proc figures {script args} {
    lassign [measure $script {*}$args] code output
    if {$code} {
        return "failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc direction {data edges args} {
    figures direction.tcl --vddd 1.2 --data $data --edges $edges {*}$args
}

test direction-1.1 {two right edges, null ratios 0.02 then 0.08: the worst is 0.08} -body {
    direction dir_two.dat dir_two.edges
} -result {correct 2 null_ratio 0.08}

test direction-1.2 {the same edges with null ratios 0.08 then 0.02} -body {
    direction dir_two_swapped.dat dir_two.edges
} -result {correct 2 null_ratio 0.08}

test direction-1.3 {each edge's charges, 1.000 pC preferred, in its own window} -body {
    lassign [measure direction.tcl --vddd 1.2 --data dir_two.dat --edges dir_two.edges] code output
    lsearch -all -inline -glob [split $output \n] #*
} -result {{# edge 1 R bright from 0 s to 0.001 s: Q_R 1 pC, Q_L 0.02 pC, pulses R 1 L 0, null ratio 0.0200, right} {# edge 2 L dark from 0.001 s to 0.002 s: Q_R 0.08 pC, Q_L 1 pC, pulses R 0 L 1, null ratio 0.0800, right}}

test direction-1.4 {the detail lines hold no name = value that a reader could take for a figure} -body {
    lassign [measure direction.tcl --vddd 1.2 --data dir_two.dat --edges dir_two.edges] code output
    lsearch -all -inline -regexp [split $output \n] {^#.*=}
} -result {}

test direction-2.1 {edges whose R and L are swapped score wrong} -body {
    direction dir_two.dat dir_two_reversed.edges
} -result {correct 0 null_ratio 50}

test direction-2.2 {both outputs, neither output, or the larger null charge: each edge is wrong} -body {
    direction dir_faults.dat dir_faults.edges
} -result {correct 1 null_ratio 2}

test direction-2.3 {ringing at the threshold is one pulse, a glitch on the null output none} -body {
    direction dir_ringing.dat dir_one.edges
} -result {correct 1 null_ratio 0.02}

test direction-3.1 {--all gives 1 when every edge is right} -body {
    direction dir_two.dat dir_two.edges --all
} -result {correct 1 null_ratio 0.08}

test direction-3.2 {--all gives 0 when one edge of four is wrong} -body {
    direction dir_faults.dat dir_faults.edges --all
} -result {correct 0 null_ratio 2}

test direction-3.3 {figures renamed, the null ratio left out} -body {
    direction dir_two.dat dir_two.edges --correct correct_1n --null ""
} -result {correct_1n 2}

test direction-3.4 {the supply may come from the corner} -body {
    set env(SIGNOFF_VDDD) 1.08
    figures direction.tcl --data dir_two.dat --edges dir_two.edges
} -cleanup {
    unset env(SIGNOFF_VDDD)
} -result {correct 2 null_ratio 0.08}

test direction-3.5 {an edge with no preferred charge is wrong and leaves the null ratio undefined} -body {
    measure direction.tcl --vddd 1.2 --data dir_dead.dat --edges dir_one.edges
} -result {1 {# edge 1 R bright from 0 s to 0.001 s: Q_R 0 pC, Q_L 0 pC, pulses R 1 L 0, null ratio undefined, wrong
correct = 0
direction.tcl: no null ratio: no preferred charge on edge 1}}

test direction-3.6 {without the null ratio the same edge simply scores 0} -body {
    direction dir_dead.dat dir_one.edges --all --null ""
} -result {correct 0}

test direction-4.1 {a missing data file fails} -body {
    direction nothere.dat dir_two.edges
} -match glob -result {failed: direction.tcl: cannot read *nothere.dat}

test direction-4.2 {a missing edges file fails} -body {
    direction dir_two.dat nothere.edges
} -match glob -result {failed: direction.tcl: cannot read *nothere.edges}

test direction-4.3 {a missing column fails} -body {
    direction dir_no_vsl.dat dir_two.edges
} -match glob -result {failed: direction.tcl: no column i(vsl) *}

test direction-4.4 {a garbled number fails} -body {
    direction dir_garbled.dat dir_two.edges
} -match glob -result {failed: *not a number: 2O-9}

test direction-4.5 {a short row fails} -body {
    direction dir_short_row.dat dir_two.edges
} -match glob -result {failed: *4 fields where 5 are named}

test direction-4.6 {NaN fails} -body {
    direction dir_nan.dat dir_two.edges
} -match glob -result {failed: *not a number: nan}

test direction-4.7 {a garbled edge fails} -body {
    direction dir_two.dat dir_garbled.edges
} -match glob -result {failed: *dir_garbled.edges:2: expected <start> <R|L> <bright|dark>: 1e-3 X dark}

test direction-4.8 {an edge after the end of the data fails} -body {
    direction dir_two.dat dir_late.edges
} -match glob -result {failed: direction.tcl: empty window *}

test direction-4.9 {two edges at the same time fail} -body {
    direction dir_two.dat dir_same_start.edges
} -match glob -result {failed: *edge does not start after the one before}

test direction-4.10 {an empty edges file fails} -body {
    direction dir_two.dat dir_empty.edges
} -match glob -result {failed: *no edges}

test direction-4.11 {no logic supply fails} -body {
    figures direction.tcl --data dir_two.dat --edges dir_two.edges
} -result {failed: direction.tcl: no logic supply: give --vddd or set SIGNOFF_VDDD}

test direction-4.12 {an unknown option fails} -body {
    direction dir_two.dat dir_two.edges --edge dir_two.edges
} -match glob -result {failed: direction.tcl: unknown option --edge *}

test direction-5.1 {--until ends the last window: a pulse after it is not counted} -body {
    direction dir_two.dat dir_two.edges --until 1.05e-3
} -match glob -result {failed: *pulses R 0 L 0, null ratio undefined, wrong*correct = 1*no preferred charge on edge 2}

test direction-5.2 {--until after the last pulse keeps the whole score} -body {
    direction dir_two.dat dir_two.edges --until 1.5e-3
} -result {correct 2 null_ratio 0.08}

test direction-5.3 {--until before the last edge fails} -body {
    direction dir_two.dat dir_two.edges --until 0.5e-3
} -match glob -result {failed: direction.tcl: --until must lie after the last edge *}

test direction-5.4 {--until past the end of the data fails} -body {
    direction dir_two.dat dir_two.edges --until 3e-3
} -match glob -result {failed: direction.tcl: --until must lie after the last edge *}

test direction-6.1 {the ungated outputs MR and ML score as the gated ones do} -body {
    direction dir_two_ungated.dat dir_two.edges --right v(mr) --left v(ml) --single
} -result {correct 2 null_ratio 0.08}

test direction-6.2 {MR and ML given the other way round score both edges wrong} -body {
    direction dir_two_ungated.dat dir_two.edges --right v(ml) --left v(mr) --single
} -result {correct 0 null_ratio 0.08}

test direction-6.3 {gated columns asked of a file that holds only MR and ML fail} -body {
    direction dir_two_ungated.dat dir_two.edges
} -match glob -result {failed: direction.tcl: no column v(mot_r) *}

test direction-6.4 {a null output at 0.55 of the supply is a pulse at one threshold} -body {
    direction dir_null_half.dat dir_two.edges --right v(mr) --left v(ml) --single
} -result {correct 1 null_ratio 0.08}

test direction-6.5 {the same output is no pulse with the hysteresis of the gated outputs} -body {
    direction dir_null_half.dat dir_two.edges --right v(mr) --left v(ml)
} -result {correct 2 null_ratio 0.08}

test direction-7.1 {the edge table holds each edge's preferred and null charge in C} -body {
    set table [file join [temporaryDirectory] edges_table.txt]
    file delete $table
    direction dir_two_swapped.dat dir_two.edges --table $table
    set channel [open $table]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set rows
} -cleanup {file delete $table} -result {{1 R bright 1e-12 8e-14 1} {2 L dark 1e-12 2e-14 1}}

test direction-7.2 {edges given the wrong way round are wrong in the table, with the charges swapped} -body {
    set table [file join [temporaryDirectory] edges_table.txt]
    file delete $table
    direction dir_two.dat dir_two_reversed.edges --table $table
    set channel [open $table]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set rows
} -cleanup {file delete $table} -result {{1 L bright 2e-14 1e-12 0} {2 R dark 8e-14 1e-12 0}}

cleanupTests
