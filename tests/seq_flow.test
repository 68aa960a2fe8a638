# Tests of the flow script's reading of the routed sequencer's reports
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases seq_flow]
set scratch [file join $root build test seq_flow]

# Run the script: its exit status and everything it printed
proc run {args} {
    if {![catch {exec tclsh [file join $::root flow seq_flow.tcl] {*}$args 2>@1} output]} {
        return [list 0 $output]
    }
    if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "seq_flow.tcl did not run: $output"
    }
    list [lindex $::errorCode 2] [string map {"\nchild process exited abnormally" ""} $output]
}

# Figures printed as name = number, or the failure
proc figures {folder} {
    lassign [run --reports $folder --logs $folder] code output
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

# A copy of the good case with one file edited (string map) or left out (-)
proc altered {file {edit -}} {
    set folder [file join $::scratch case]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::cases good] $folder
    set path [file join $folder $file]
    if {$edit eq "-"} {
        file delete $path
    } else {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set changed [string map $edit $text]
        if {$changed eq $text} {
            error "the edit of $file changes nothing"
        }
        set channel [open $path w]
        puts -nonewline $channel $changed
        close $channel
    }
    return $folder
}

# Figures
test seq_flow-1.1 {setup worst at slow, hold worst at fast, routed clean} -body {
    figures [file join $cases good]
} -result {setup_slack_ns 4999.0703 hold_slack_ns 0.0926 route_violations 0}

test seq_flow-1.2 {a negative hold slack at slow is a figure, and the violations add up} -body {
    figures [file join $cases negative]
} -result {setup_slack_ns 4999.0703 hold_slack_ns -0.0350 route_violations 4}

test seq_flow-1.3 {the same run reported in ps gives the same figures in ns} -body {
    figures [file join $cases picoseconds]
} -result {setup_slack_ns 4999.0703 hold_slack_ns 0.0926 route_violations 0}

test seq_flow-1.4 {the worst per corner is printed for the record} -body {
    lindex [run --reports [file join $cases negative] --logs [file join $cases negative]] 1
} -match glob -result {# slow: setup 4999.6431 ns, hold -0.0350 ns
# fast: setup 4999.0703 ns, hold 0.0926 ns
# violations: detailed route 2, antenna nets 1, max slew 1, max cap 0, max fanout 0
*}

# Missing corners and files
test seq_flow-2.1 {a corner without paths fails} -body {
    figures [file join $cases one_corner]
} -match glob -result {failed: *no setup path at corner fast}

set number 1
foreach file {6_corner_checks.rpt 6_report.json 5_2_route.log 5_route_drc.rpt drt_antennas.log 6_finish.rpt} {
    test seq_flow-2.2.$number "a missing $file fails" -body {
        figures [altered $file]
    } -match glob -result "failed: *cannot read *$file"
    incr number
}

test seq_flow-2.3 {a corner that the flow does not time fails} -body {
    figures [altered 6_corner_checks.rpt {"corner fast" "corner typical" "Corner: fast" "Corner: typical"}]
} -match glob -result {failed: *corner typical is not one of slow fast}

test seq_flow-2.4 {a path under another corner's heading fails} -body {
    figures [altered 6_corner_checks.rpt {"Corner: fast" "Corner: slow"}]
} -match glob -result {failed: *path of another corner than the heading's (fast)}

# Garbled reports
test seq_flow-3.1 {an unreadable slack fails} -body {
    figures [altered 6_corner_checks.rpt {"0.0926   slack" "0.09x6   slack"}]
} -match glob -result {failed: *cannot read the slack}

test seq_flow-3.2 {a negative slack marked MET fails} -body {
    figures [altered 6_corner_checks.rpt {" 0.0926   slack (MET)" "-0.0926   slack (MET)"}]
} -match glob -result {failed: *slack -0.0926 marked MET}

test seq_flow-3.3 {a positive slack marked VIOLATED fails} -body {
    figures [altered 6_corner_checks.rpt {"0.3738   slack (MET)" "0.3738   slack (VIOLATED)"}]
} -match glob -result {failed: *slack 0.3738 marked VIOLATED}

test seq_flow-3.4 {a report without its time unit fails} -body {
    figures [altered 6_corner_checks.rpt {" time 1ns\n" ""}]
} -match glob -result {failed: *no time unit}

test seq_flow-3.5 {an unknown time unit fails} -body {
    figures [altered 6_corner_checks.rpt {" time 1ns" " time 1min"}]
} -match glob -result {failed: *unknown time unit 1min}

test seq_flow-3.6 {an unknown path type fails} -body {
    figures [altered 6_corner_checks.rpt {"Path Type: min" "Path Type: min_max"}]
} -match glob -result {failed: *unknown path type}

test seq_flow-3.7 {the flow's own worst hold slack must agree with the corners'} -body {
    figures [altered 6_report.json {0.0925615 0.0962}]
} -match glob -result {failed: *worst hold slack 0.0962 ns, but 0.0926 ns over the corners*}

test seq_flow-3.8 {a DRC report that lists more than detailed route counted fails} -body {
    set folder [altered 5_route_drc.rpt -]
    set channel [open [file join $folder 5_route_drc.rpt] w]
    puts $channel "violation type: Short\n\tsrcs: net:VDD net:valid"
    close $channel
    figures $folder
} -match glob -result {failed: *lists 1 violations, *counts 0}

test seq_flow-3.9 {a route log without a violation count fails} -body {
    figures [altered 5_2_route.log {"Number of violations" "Violations"}]
} -match glob -result {failed: *no violation count of detailed route}

test seq_flow-3.10 {a route log without the antenna check fails} -body {
    figures [altered 5_2_route.log {"net violations." "nets."}]
} -match glob -result {failed: *no antenna check}

test seq_flow-3.11 {an unreadable electrical count fails} -body {
    figures [altered 6_finish.rpt {"max cap violation count 0" "max cap violation count none"}]
} -match glob -result {failed: *cannot read the max cap violation count}

# Command line
test seq_flow-4.1 {reports without logs are refused} -body {
    join [run --reports [file join $cases good]]
} -match glob -result {1 *--reports and --logs go together}

test seq_flow-4.2 {more than two cores are refused} -body {
    join [run --cores 4]
} -match glob -result {1 *--cores must be 1 or 2}

test seq_flow-4.3 {a run without the flow fails before it starts} -setup {
    set saved [array get env FLOW_HOME]
    set env(FLOW_HOME) [file join $scratch noflow]
} -body {
    join [run --work [file join $scratch work]]
} -cleanup {
    unset env(FLOW_HOME)
    array set env $saved
} -match glob -result {1 *FLOW_HOME does not point at*}

file delete -force $scratch
cleanupTests
