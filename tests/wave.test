# Tests of the waveform library
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
set cases [file join $root tests cases]

set data [wave::load [file join $cases dir_two.dat]]
set t [wave::column $data time]
set right [wave::column $data i(vsr)]
set left [wave::column $data i(vsl)]
set motion [wave::column $data v(mot_r)]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test wave-1.1 {every column is read, by name and in any case} -body {
    list [dict keys $data] [llength $t] [llength [wave::column $data I(VSL)]]
} -result {{time v(mot_r) v(mot_l) i(vsr) i(vsl)} 10 10}

test wave-1.2 {a missing column fails and names the columns there are} -body {
    wave::column $data i(vdda)
} -returnCodes error -match glob -result {no column i(vdda) (have: time *}

test wave-2.1 {a pulse of 20 nA for 50 us integrates to 1.000 pC} -body {
    near [wave::integral $t $right 0 1e-3] 1e-12 1e-16
} -result 1

test wave-2.2 {the null pulse of 0.4 nA for 50 us integrates to 0.020 pC} -body {
    near [wave::integral $t $left 0 1e-3] 0.02e-12 1e-17
} -result 1

test wave-2.3 {a window ending inside the pulse takes the part before its end} -body {
    near [wave::integral $t $right 0 125.0005e-6] 0.5e-12 1e-16
} -result 1

test wave-2.4 {a window between the pulses holds no charge} -body {
    wave::integral $t $right 200e-6 1000e-6
} -result 0.0

test wave-2.5 {mean current over the pulse's flat part} -body {
    near [wave::mean $t $right 110e-6 140e-6] 20e-9 1e-15
} -result 1

test wave-2.6 {interpolation halfway up the pulse's 1 ns edge, and clamping outside the data} -body {
    list [format %.3g [wave::at $t $right 100e-6]] [wave::at $t $right -1] [wave::at $t $motion 1]
} -result {1e-08 0 0}

test wave-3.1 {an empty window fails} -body {
    wave::integral $t $right 1e-3 1e-3
} -returnCodes error -match glob -result {empty window *}

test wave-3.2 {a window past the end of the data fails} -body {
    wave::mean $t $right 1e-3 3e-3
} -returnCodes error -match glob -result {empty window *}

test wave-4.1 {rising and falling crossings at half the supply} -body {
    lmap time [concat [wave::crossings $t $motion 0.6 rise] [wave::crossings $t $motion 0.6 fall]] {
        format %.4g [expr {$time * 1e6}]
    }
} -result {100 150}

test wave-4.2 {crossings outside the window are left out} -body {
    wave::crossings $t $motion 0.6 rise 120e-6
} -result {}

test wave-4.3 {a direction other than rise or fall fails} -body {
    wave::crossings $t $motion 0.6 up
} -returnCodes error -result {direction must be rise or fall, not up}

test wave-5.1 {one pulse per output in its own window} -body {
    list [wave::pulses $t $motion 0.48 0.72 0 1e-3] [wave::pulses $t $motion 0.48 0.72 1e-3 2e-3] \
        [wave::pulses $t [wave::column $data v(mot_l)] 0.48 0.72 1e-3 2e-3]
} -result {1 0 1}

test wave-5.2 {ringing inside the hysteresis band counts once, a low glitch not at all} -body {
    set ringing [wave::load [file join $cases dir_ringing.dat]]
    set time [wave::column $ringing time]
    list [wave::pulses $time [wave::column $ringing v(mot_r)] 0.48 0.72 0 1e-3] \
        [wave::pulses $time [wave::column $ringing v(mot_l)] 0.48 0.72 0 1e-3]
} -result {1 0}

test wave-6.1 {a non-numeric field fails with its line} -body {
    wave::load [file join $cases dir_garbled.dat]
} -returnCodes error -match glob -result {*dir_garbled.dat:8: not a number: 2O-9}

test wave-6.2 {a short row fails} -body {
    wave::load [file join $cases dir_short_row.dat]
} -returnCodes error -match glob -result {*dir_short_row.dat:8: 4 fields where 5 are named}

test wave-6.3 {NaN fails} -body {
    wave::load [file join $cases dir_nan.dat]
} -returnCodes error -match glob -result {*dir_nan.dat:8: not a number: nan}

test wave-6.4 {a missing file fails} -body {
    wave::load [file join $cases nothere.dat]
} -returnCodes error -match glob -result {cannot read *nothere.dat}

test wave-6.5 {a file with names and no data fails} -body {
    wave::load [file join $cases dir_header_only.dat]
} -returnCodes error -match glob -result {*dir_header_only.dat: fewer than two rows of data}

test wave-7.1 {logic levels for a 1.2 V supply} -body {
    wave::levels 1.2
} -result {0.48 0.6 0.72}

cleanupTests
