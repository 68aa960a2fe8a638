# Tests of the supply current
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

proc supply {args} {
    figures supply.tcl --data supply.dat {*}$args
}

test supply-1.1 {50 nA drawn reads +50 in nA} -body {
    supply --from 0.2e-3 --to 0.8e-3 --name ivdda_na
} -result {ivdda_na 50}

test supply-1.2 {1 uA drawn reads +1 in uA} -body {
    supply --from 1.2e-3 --to 1.8e-3 --name ivdda_ua --unit uA
} -result {ivdda_ua 1}

test supply-1.3 {a window across the step takes the mean of both halves} -body {
    supply --from 0.5e-3 --to 1.5e-3 --name ivdda_na
} -result {ivdda_na 525}

test supply-1.4 {another column by name} -body {
    supply --from 0.5e-3 --to 1.5e-3 --name ivddd_ua --unit uA --column i(vddd)
} -result {ivddd_ua 1}

test supply-2.1 {a window past the data fails} -body {
    supply --from 0.5e-3 --to 2.5e-3 --name ivdda_na
} -match glob -result {failed: supply.tcl: empty window *}

test supply-2.2 {an empty window fails} -body {
    supply --from 0.5e-3 --to 0.5e-3 --name ivdda_na
} -match glob -result {failed: supply.tcl: empty window *}

test supply-2.3 {a missing window fails} -body {
    supply --name ivdda_na
} -result {failed: supply.tcl: give the window as --from and --to in seconds}

test supply-2.4 {a missing column fails} -body {
    supply --from 0.2e-3 --to 0.8e-3 --name ivdda_na --column i(vx)
} -match glob -result {failed: supply.tcl: no column i(vx) *}

test supply-2.5 {a garbled number fails} -body {
    figures supply.tcl --data supply_garbled.dat --from 0.2e-3 --to 0.8e-3 --name ivdda_na
} -match glob -result {failed: *supply_garbled.dat:4: not a number: --1e-6}

test supply-2.6 {a unit other than nA or uA fails} -body {
    supply --from 0.2e-3 --to 0.8e-3 --name ivdda_na --unit mA
} -result {failed: supply.tcl: unit must be nA or uA, not mA}

test supply-2.7 {a missing figure name fails} -body {
    supply --from 0.2e-3 --to 0.8e-3
} -result {failed: supply.tcl: give the figure's name with --name}

test supply-2.8 {a missing file fails} -body {
    figures supply.tcl --data nothere.dat --from 0.2e-3 --to 0.8e-3 --name ivdda_na
} -match glob -result {failed: supply.tcl: cannot read *nothere.dat}

cleanupTests
