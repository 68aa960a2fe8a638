# Tests of the wake-up figures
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

proc wake {data} {
    figures wake.tcl --vddd 1.2 --data $data
}

test wake-1.1 {665 us from PD's fall to VALID, one pulse on each motion node after it} -body {
    wake wake.dat
} -result {t_valid_us 665.0000 motion_pulses 2}

test wake-1.2 {a pulse before VALID is not counted} -body {
    wake wake_quiet.dat
} -result {t_valid_us 665.0000 motion_pulses 0}

test wake-1.3 {a motion node already high when VALID rises counts as a pulse} -body {
    wake wake_held.dat
} -result {t_valid_us 665.0000 motion_pulses 1}

test wake-1.4 {the supply may come from the corner} -body {
    set env(SIGNOFF_VDDD) 1.2
    figures wake.tcl --data wake.dat
} -cleanup {
    unset env(SIGNOFF_VDDD)
} -result {t_valid_us 665.0000 motion_pulses 2}

test wake-1.5 {a dip of PD in the first ns is not the release} -body {
    wake wake_pd_start.dat
} -result {t_valid_us 665.0000 motion_pulses 0}

test wake-2.1 {VALID never rising fails} -body {
    wake wake_never.dat
} -result {failed: wake.tcl: VALID never rises after PD falls}

test wake-2.2 {PD never falling fails} -body {
    wake wake_no_release.dat
} -result {failed: wake.tcl: PD never falls}

test wake-2.3 {a missing column fails} -body {
    wake wake_no_valid.dat
} -match glob -result {failed: wake.tcl: no column v(valid) *}

test wake-2.4 {a missing file fails} -body {
    wake nothere.dat
} -match glob -result {failed: wake.tcl: cannot read *nothere.dat}

test wake-2.5 {a file without the wake-up's columns fails} -body {
    wake dir_two.dat
} -match glob -result {failed: wake.tcl: no column v(pd) *}

cleanupTests
