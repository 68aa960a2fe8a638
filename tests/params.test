# Tests of the channel model's parameter measurement and its runner
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas params.tcl]
source [file join $root tests cases params_waves.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test params]

# A fresh folder for one case's files
proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Write one deck's synthetic waveforms with the options given and measure them:
# the figures, or the failure
proc measure {deck args} {
    set path [folder $deck]
    params_waves::$deck $path {*}$args
    if {[catch {
        params::$deck [wave::load [file join $path $deck.dat]] [params::marks [file join $path $deck.marks]]
    } result]} {
        return "failed: $result"
    }
    return $result
}

# Figures that differ from the expected ones by more than the relative tolerance
proc misses {figures expected tolerance} {
    if {[string match failed:* $figures]} {
        return $figures
    }
    set misses {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance * abs($value)} {
            lappend misses "$name [dict get $figures $name] not $value"
        }
    }
    return $misses
}

# The runner: its exit status and what it printed
proc runner {args} {
    if {![catch {exec tclsh [file join $::root model params.tcl] {*}$args 2>@1} output]} {
        return [list 0 $output]
    }
    if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "params.tcl did not run: $output"
    }
    list [lindex $::errorCode 2] [string map {"\nchild process exited abnormally" ""} $output]
}

# receptor and edge stage
test params-1.1 {known receptor and edge figures} -body {
    misses [measure receptor_edge] {
        vdda 1.2 i_ref 1e-9 v_ph 0.85 n_ut 0.04 c_ph 400e-15
        theta_on 6.5e-3 theta_on_pos 6e-3 theta_on_neg 7e-3
        theta_off 4.5e-3 theta_off_pos 4e-3 theta_off_neg 5e-3
        edge_gain 2e5 t_edge 4e-6
    } 0.005
} -result {}

test params-1.2 {the signs in the other order give the same means and swapped halves} -body {
    misses [measure receptor_edge on_neg 6e-3 on_pos 7e-3 off_neg 4e-3 off_pos 5e-3 gain_neg 3e5 gain_pos 1e5] {
        theta_on 6.5e-3 theta_on_pos 7e-3 theta_on_neg 6e-3
        theta_off 4.5e-3 theta_off_pos 5e-3 theta_off_neg 4e-3 edge_gain 2e5
    } 0.005
} -result {}

test params-1.3 {half the capacitance, a lower slope and a longer delay} -body {
    misses [measure receptor_edge c_ph 200e-15 n_ut 0.03 v_ph 0.9 delay 9e-6] {
        v_ph 0.9 n_ut 0.03 c_ph 200e-15 t_edge 9e-6
    } 0.005
} -result {}

test params-1.4 {another background scales i_ref and the fit's current} -body {
    misses [measure receptor_edge ibg 2e-9 c_ph 300e-15] {i_ref 2e-9 c_ph 300e-15 n_ut 0.04} 0.005
} -result {}

test params-1.5 {A and B swapped on the ramps fails on the sign of the difference} -body {
    measure receptor_edge swap_ramps 1
} -match glob -result {failed: E_AB switched on the neg ramp with VA - VB = 0.007 V}

test params-1.6 {EB in place of E finds no rising E} -body {
    measure receptor_edge invert_e 1
} -match glob -result {failed: no event: E_AB rising on the neg ramp *}

test params-1.7 {no E on the edge fails} -body {
    measure receptor_edge edge_never 1
} -match glob -result {failed: no event: E_AB rising on the edge *}

test params-1.8 {a run that stopped early fails} -body {
    measure receptor_edge stop_early 1
} -match glob -result {failed: the run stopped at 0.0023* s of 0.0029 s}

# detectors and correlation
set core_expected {
    vdda 1.2 w_off 60.05e-6 q_pref 1.8015e-12 i_r 30e-9 y_peak 1.0 y_th 0.4 x_peak 1.1
    w_on 1273.827e-6 y_dip -0.3 t_y_rec 9.05e-6 t_k 3e-6 t_clear 0.93636e-6
}

test params-2.1 {known detector and correlation figures} -body {
    misses [measure core_detectors] $core_expected 0.001
} -result {}

test params-2.2 {another threshold, peak and current; the pulse at t0 stays out of the charge} -body {
    misses [measure core_detectors y_th 0.6 y_peak 0.9 x_peak 0.8 i_r 20e-9] {
        w_off 33.383e-6 q_pref 0.66767e-12 i_r 20e-9 y_peak 0.9 y_th 0.6 x_peak 0.8
        w_on 501.1e-6 t_clear 0.55e-6
    } 0.001
} -result {}

test params-2.3 {Y_AB not pushed below VSSA fails} -body {
    measure core_detectors no_dip 1
} -match glob -result {failed: no event: Y_AB stayed above VSSA *}

test params-2.4 {no pulse on MR fails} -body {
    measure core_detectors no_pulse 1
} -match glob -result {failed: no event: MR rising after EB_AB *}

test params-2.5 {X_AB empty when E_BC rises fails} -body {
    measure core_detectors x_ab_empty 1
} -match glob -result {failed: no event: X_AB was not charged when E_BC rose *}

test params-2.6 {a run that stopped early fails} -body {
    measure core_detectors stop_early 1
} -match glob -result {failed: the run stopped at * s of 0.0038 s}

# files
test params-3.1 {a missing waveform file fails} -body {
    wave::load [file join $cases params_nothere.dat]
} -returnCodes error -match glob -result {cannot read *params_nothere.dat}

test params-3.2 {a garbled waveform file fails} -body {
    wave::load [file join $cases params_garbled.dat]
} -returnCodes error -match glob -result {*params_garbled.dat:5: not a number: 0.85x}

test params-3.3 {a garbled marks file fails} -body {
    params::marks [file join $cases params_garbled.marks]
} -returnCodes error -match glob -result {*params_garbled.marks:3: not a name and a number: t_back}

test params-3.4 {a missing marks file fails} -body {
    params::marks [file join $cases params_nothere.marks]
} -returnCodes error -match glob -result {cannot read *params_nothere.marks}

test params-3.5 {the other deck's waveforms lack the columns} -body {
    set path [folder swapped]
    params_waves::receptor_edge $path
    params::core_detectors [wave::load [file join $path receptor_edge.dat]] [params::marks [file join $path receptor_edge.marks]]
} -returnCodes error -match glob -result {no column v(eb_ab) *}

test params-3.6 {a log that stalled fails} -body {
    params::check_log [file join $cases params_stalled.log]
} -returnCodes error -result {params_stalled.log: doAnalyses: TRAN:  Timestep too small; time = 0.000305713, timestep = 1.25e-20: trouble with node "xcore.y_ab"}

test params-3.7 {a log without its analysis time fails} -body {
    params::check_log [file join $cases params_cut.log]
} -returnCodes error -result {params_cut.log: no analysis time, so the run did not end}

test params-3.8 {a log that ended gives its analysis time} -body {
    params::check_log [file join $cases params_good.log]
} -result 380.421

# numbers and decks
test params-4.1 {SPICE numbers} -body {
    lmap text {1n 100p 2.5meg 1e-9 3 10f} {format %.4g [params::spice_number $text]}
} -result {1e-09 1e-10 2.5e+06 1e-09 3 1e-14}

test params-4.2 {a word is not a number} -body {
    params::spice_number 1nA-ish
} -returnCodes error -result {not a number: 1na-ish}

test params-4.3 {a decay of 10 us is fitted as 10 us} -body {
    set t {}
    set x {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend t [expr {$i * 0.1e-6}]
        lappend x [expr {2.0 * exp(-$i * 0.1e-6 / 10e-6)}]
    }
    format %.4g [params::decay_time $t $x 2e-6 30e-6]
} -result 1e-05

test params-4.4 {a growing x is no decay} -body {
    params::decay_time {0 1e-6 2e-6 3e-6} {1 2 3 4} 0 3e-6
} -returnCodes error -match glob -result {no event: x does not decay *}

test params-4.5 {the deck takes the corner's files, the background and includes from the root} -body {
    set text [params::deck [file join $root model blocks receptor_edge.sp] /project /run/header.spice /run/cells.spice 1e-10]
    lmap line [split $text \n] {
        expr {[regexp {^\.(include|param ibg)} $line] ? $line : [continue]}
    }
} -result {{.include "/run/header.spice"} {.include "/run/cells.spice"} {.include "/project/benches/lib/bench.spice"} {.include "/project/cells/wires/ue_channel_wires.spice"} {.param ibg=1e-10}}

test params-4.6 {a template without the netlist's marker fails} -body {
    params::deck [file join $cases params_no_netlist.sp] /project /run/header.spice /run/cells.spice 1e-9
} -returnCodes error -match glob -result {*params_no_netlist.sp: needs exactly one netlist line}

test params-4.7 {every deck in model/blocks holds each marker once} -body {
    lmap template [lsort [glob [file join $root model blocks *.sp]]] {
        catch {params::deck $template /project /h /n 1e-9}
    }
} -result {0 0}

# the runner, up to the point where it would simulate
test params-5.1 {the runner fails without the corner's header} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set result [runner --out [folder runner]]
    array set env $saved
    set result
} -result {1 {params.tcl: SIGNOFF_HEADER must name the corner's readable file}}

test params-5.2 {the runner fails on a background that is not a number} -body {
    runner --out [folder runner] --ibg much
} -result {1 {params.tcl: not a number: much}}

test params-5.3 {the runner needs its run folder} -body {
    runner --ibg 1n
} -result {1 {params.tcl: give the run folder with --out}}

cleanupTests
