#!/usr/bin/env tclsh
# Mean current drawn from a supply over a window

source [file join [file dirname [info script]] wave.tcl]

wave::main supply.tcl {
    set options [wave::options $argv {
        --data chan.dat --column i(vdda) --from "" --to "" --name "" --unit nA
    }]
    dict with options {}
    set scales {nA 1e9 uA 1e6}
    if {![dict exists $scales ${--unit}]} {
        error "unit must be nA or uA, not ${--unit}"
    }
    if {![wave::number ${--from}] || ![wave::number ${--to}]} {
        error "give the window as --from and --to in seconds"
    }
    if {${--name} eq ""} {
        error "give the figure's name with --name"
    }

    set data [wave::load [wave::path ${--data}]]
    set t [wave::column $data time]
    set current [wave::column $data ${--column}]

    # A source delivering current reads negative
    set mean [expr {-[wave::mean $t $current ${--from} ${--to}]}]
    puts [format "%s = %.6g" ${--name} [expr {$mean * [dict get $scales ${--unit}]}]]
}
