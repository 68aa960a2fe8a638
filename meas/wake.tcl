#!/usr/bin/env tclsh
# Wake-up time and quiet after VALID on a static scene

source [file join [file dirname [info script]] wave.tcl]

wave::main wake.tcl {
    set options [wave::options $argv {--data chan.dat --vddd ""}]
    lassign [wave::levels [wave::supply $options]] low middle high

    set data [wave::load [wave::path [dict get $options --data]]]
    set t [wave::column $data time]
    set pd [wave::column $data v(pd)]
    set valid [wave::column $data v(valid)]

    # The release is PD's last fall before VALID rises: at slow, PD dips for a
    # few ns at the start of the run.
    set falls [wave::crossings $t $pd $middle fall]
    if {![llength $falls]} {
        error "PD never falls"
    }
    set ready [lindex [wave::crossings $t $valid $middle rise [lindex $falls 0]] 0]
    if {$ready eq ""} {
        error "VALID never rises after PD falls"
    }
    foreach fall $falls {
        if {$fall <= $ready} {
            set release $fall
        }
    }

    # The gated output rises with VALID when a motion node is already high, so
    # a node high at that moment counts as one pulse.
    set pulses 0
    foreach name {v(mr) v(ml)} {
        set motion [wave::column $data $name]
        set count [wave::pulses $t $motion $low $high $ready [lindex $t end]]
        if {[wave::at $t $motion $ready] >= $middle} {
            incr count
        }
        puts "# $name pulses after VALID: $count"
        incr pulses $count
    }

    puts [format "t_valid_us = %.4f" [expr {($ready - $release) * 1e6}]]
    puts "motion_pulses = $pulses"
}
