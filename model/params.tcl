#!/usr/bin/env tclsh
# Simulate the parameter decks at the corner in $SIGNOFF_HEADER and write params.txt

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas params.tcl]

set decks {receptor_edge core_detectors}

wave::main params.tcl {
    set options [wave::options $argv {--out "" --ibg 1n}]
    dict with options {}
    if {${--out} eq ""} {
        error "give the run folder with --out"
    }
    set ibg [params::spice_number ${--ibg}]
    if {$ibg <= 0} {
        error "--ibg must be a positive current, not ${--ibg}"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "$name must name the corner's readable file"
        }
    }
    file mkdir ${--out}
    set out [file normalize ${--out}]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]

    # both decks at once, each in the run folder
    set runs {}
    foreach deck $decks {
        set text [params::deck [file join $root model blocks $deck.sp] $root $header $netlist $ibg]
        set channel [open [file join $out $deck.sp] w]
        puts $channel $text
        close $channel
        foreach stale [glob -nocomplain -directory $out $deck.dat $deck.marks $deck.log] {
            file delete $stale
        }
    }
    set here [pwd]
    cd $out
    foreach deck $decks {
        dict set runs $deck [open |[list ngspice -b $deck.sp >& $deck.log] w]
    }
    cd $here

    set failures {}
    foreach deck $decks {
        if {[catch {close [dict get $runs $deck]} message]} {
            lappend failures "$deck: ngspice failed ([file join $out $deck.log]): $message"
            continue
        }
        if {[catch {params::check_log [file join $out $deck.log]} seconds]} {
            lappend failures $seconds
            continue
        }
        puts "$deck.sp: [format %.1f $seconds] s of analysis"
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # measurements
    set figures [dict create]
    foreach deck $decks {
        set data [wave::load [file join $out $deck.dat]]
        set marks [params::marks [file join $out $deck.marks]]
        set figures [dict merge $figures [params::$deck $data $marks]]
    }

    # The model reads the parameters alone; the two signs of each threshold are printed beside them.
    set model {}
    dict for {name value} $figures {
        if {![string match theta_*_pos $name] && ![string match theta_*_neg $name]} {
            dict set model $name $value
        }
    }
    params::write [file join $out params.txt] $model
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
