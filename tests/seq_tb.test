# Tests of the sequencer testbench's figures, read from given logs
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set env(SIGNOFF_DIR) [file join $root tests cases]

# Exit status and everything that the script printed
proc measure {args} {
    if {![catch {exec tclsh [file join $::root meas seq_tb.tcl] {*}$args 2>@1} output]} {
        return [list 0 $output]
    }
    if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "seq_tb.tcl did not run: $output"
    }
    list [lindex $::errorCode 2] [string map {"\nchild process exited abnormally" ""} $output]
}

# Figures printed as name = number, or the failure with no figure beside it
proc figures {bench reset} {
    lassign [measure --bench $bench --reset $reset] code output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    if {$code} {
        return [list failed $output figures $figures]
    }
    return $figures
}

test seq_tb-1.1 {a passing testbench and reset test} -body {
    figures seq_tb_pass.log seq_reset_pass.log
} -result {failures 0 unknown_outputs 0}

test seq_tb-1.2 {failed checks are counted} -body {
    figures seq_tb_failures.log seq_reset_pass.log
} -result {failures 3 unknown_outputs 0}

test seq_tb-1.3 {unknown outputs are counted} -body {
    figures seq_tb_pass.log seq_reset_unknown.log
} -result {failures 0 unknown_outputs 2}

test seq_tb-1.4 {the misses are shown as comments} -body {
    lindex [measure --bench seq_tb_failures.log --reset seq_reset_unknown.log] 1
} -match glob -result {# testbench: 15964 checks, 3 failed
#   FAIL at 677.00 us: VALID is 1, expected 0 *
#   FAIL at 680.00 us: *
#   FAIL at 680.00 us: 0 MOT_R and 0 MOT_L pulses *
# reset test: 280 output bits read, 2 unknown
#   UNKNOWN at 10.00 us: rst_pr *
#   UNKNOWN at 11.00 us: mot_r *
failures = 3
unknown_outputs = 2}

test seq_tb-2.1 {a missing testbench log fails} -body {
    figures nothere.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: cannot read *nothere.log} figures {}}

test seq_tb-2.2 {a missing reset log fails} -body {
    figures seq_tb_pass.log nothere.log
} -match glob -result {failed {seq_tb.tcl: cannot read *nothere.log} figures {}}

test seq_tb-2.3 {an empty log fails} -body {
    figures seq_tb_empty.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *seq_tb_empty.log: 0 lines 'checks = N', where one is wanted} figures {}}

test seq_tb-2.4 {a run that timed out before its summary fails} -body {
    figures seq_tb_timeout.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: 0 lines 'checks = N', where one is wanted} figures {}}

test seq_tb-2.5 {a log cut off in its last line fails} -body {
    figures seq_tb_cut.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: 0 lines 'failures = N', where one is wanted} figures {}}

test seq_tb-2.6 {a summary without the count of checks fails} -body {
    figures seq_tb_no_checks.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: 0 lines 'checks = N', where one is wanted} figures {}}

test seq_tb-2.7 {a summary without the failures fails} -body {
    figures seq_tb_no_failures.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: 0 lines 'failures = N', where one is wanted} figures {}}

test seq_tb-2.8 {a word in place of the count fails} -body {
    figures seq_tb_word.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: failures is not a count: none} figures {}}

test seq_tb-2.9 {a negative count fails} -body {
    figures seq_tb_negative.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: failures is not a count: -1} figures {}}

test seq_tb-2.10 {a count that is not a whole number fails} -body {
    figures seq_tb_pass.log seq_reset_real.log
} -match glob -result {failed {seq_tb.tcl: *: unknown_outputs is not a count: 0.0} figures {}}

test seq_tb-2.11 {a summary printed twice fails} -body {
    figures seq_tb_twice.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: 2 lines 'checks = N', where one is wanted} figures {}}

test seq_tb-2.12 {a figure after the failures fails} -body {
    figures seq_tb_not_last.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: 'failures = N' is not the last figure} figures {}}

test seq_tb-2.13 {a testbench that checked nothing fails} -body {
    figures seq_tb_nothing.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: checks is 0, so nothing was checked} figures {}}

test seq_tb-2.14 {a failed check that the count leaves out fails} -body {
    figures seq_tb_uncounted.log seq_reset_pass.log
} -match glob -result {failed {seq_tb.tcl: *: failures is 0, but 1 lines start with FAIL} figures {}}

test seq_tb-2.15 {an unknown output that the count leaves out fails} -body {
    figures seq_tb_pass.log seq_reset_uncounted.log
} -match glob -result {failed {seq_tb.tcl: *: unknown_outputs is 0, but 1 lines start with UNKNOWN} figures {}}

test seq_tb-2.16 {the logs swapped fail} -body {
    figures seq_reset_pass.log seq_tb_pass.log
} -match glob -result {failed {seq_tb.tcl: *seq_reset_pass.log: 0 lines 'checks = N', where one is wanted} figures {}}

test seq_tb-2.17 {one log without the other fails} -body {
    lassign [measure --bench seq_tb_pass.log] code output
    list $code $output
} -result {1 {seq_tb.tcl: give both --bench and --reset, or neither}}

test seq_tb-2.18 {failures beside a garbled reset log print no figure} -body {
    figures seq_tb_failures.log seq_reset_real.log
} -match glob -result {failed * figures {}}

cleanupTests
