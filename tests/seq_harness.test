# The sequencer in ngspice through d_cosim and its bridges
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
set vvp [file join $root build rtl ue_seq.vvp]
set folder [file join $root build test seq_harness]

# Run the deck in a fresh folder with the project root filled in
proc simulate {} {
    if {![file exists $::vvp]} {
        error "no $::vvp: run make rtl"
    }
    file delete -force $::folder
    file mkdir $::folder
    file copy [file join $::root tests cases seq_harness.sp] $::folder

    # ngspice lowercases the path in sim_args, so the design is linked into the
    # run folder under a lowercase name rather than named by its absolute path
    file link -symbolic [file join $::folder ue_seq.vvp] $::vvp
    set channel [open [file join $::root benches lib ue_seq.spice]]
    set harness [string map {$ROOT/build/rtl/ue_seq.vvp ue_seq.vvp} [read $channel]]
    close $channel
    set channel [open [file join $::folder ue_seq.spice] w]
    puts -nonewline $channel $harness
    close $channel

    # ngspice carries on when d_cosim cannot start the design, so read its log
    set here [pwd]
    cd $::folder
    set failed [catch {exec ngspice -b seq_harness.sp 2>@1} log]
    cd $here
    if {$failed || [regexp -line {^.*(Error|Unable to open|Cannot open|failed).*$} $log line]} {
        error "ngspice failed: [expr {$failed ? $log : $line}]"
    }
    wave::load [file join $::folder seq.dat]
}

proc first {name direction {from 0}} {
    lindex [wave::crossings $::t $::v($name) $::middle $direction $from] 0
}

proc count {name from to} {
    wave::pulses $::t $::v($name) $::low $::high $from $to
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

set simulated [expr {![catch {simulate} data]}]
if {$simulated} {
    set t [wave::column $data time]
    foreach name {pd mr ml rst_pr en_det valid mot_r mot_l} {
        set v($name) [wave::column $data v($name)]
    }
    lassign [wave::levels 1.2] low middle high

    set release [first pd fall]
    set reset_start [first rst_pr rise]
    set reset_end [first rst_pr fall]
    set enable [first en_det rise]
    set ready [first valid rise]
    set sleep [first pd rise]
    set again [first valid rise $sleep]
}

test seq-0.1 {the deck runs and writes its waveforms} -body {
    if {!$simulated} {
        error $data
    }
    llength $t
} -match regexp -result {^[0-9]{4,}$}

test seq-1.1 {the model calls the design in the build folder by the project root} -body {
    set channel [open [file join $root benches lib ue_seq.spice]]
    set text [read $channel]
    close $channel
    regexp -line {sim_args=\["\$ROOT/build/rtl/ue_seq.vvp"\]} $text
} -result 1

test seq-2.1 {during power-down every output sits low, the receptor reset too} -body {
    lmap name {rst_pr en_det valid mot_r mot_l} {
        format %.2f [wave::at $t $v($name) 50e-6]
    }
} -result {0.00 0.00 0.00 0.00 0.00}

test seq-2.2 {RST_PR rises on the third clock after release, behind the two-flop synchroniser} -body {
    set delay [expr {($reset_start - $release) * 1e6}]
    expr {$delay > 20 && $delay < 30.1}
} -result 1

test seq-2.6 {RST_PR is held exactly 10 cycles} -body {
    near [expr {($reset_end - $reset_start) * 1e6}] 100 0.1
} -result 1

test seq-2.3 {EN_DET rises 50 cycles after RST_PR is released} -body {
    near [expr {($enable - $reset_end) * 1e6}] 500 0.1
} -result 1

test seq-2.4 {VALID rises 5 cycles after EN_DET} -body {
    near [expr {($ready - $enable) * 1e6}] 50 0.1
} -result 1

test seq-2.5 {wake.tcl reads the wake-up from the same file} -body {
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $root meas wake.tcl] --vddd 1.2 --data seq.dat]
    regexp -line {^t_valid_us = (\S+)$} $output -> figure
    expr {$figure > 670 && $figure < 680.1 && [near $figure [expr {($ready - $release) * 1e6}] 0.001]}
} -result 1

test seq-3.1 {MR pulses before VALID do not reach MOT_R} -body {
    list [count mr 0 $ready] [count mot_r 0 $ready]
} -result {6 0}

test seq-3.2 {after VALID, MOT_R follows MR and MOT_L follows ML} -body {
    list [count mr $ready $sleep] [count mot_r $ready $sleep] \
        [count ml $ready $sleep] [count mot_l $ready $sleep]
} -result {2 2 1 1}

test seq-3.3 {the ML pulse before VALID does not reach MOT_L} -body {
    list [count ml 0 $ready] [count mot_l 0 $ready]
} -result {1 0}

test seq-4.1 {PD clears VALID and EN_DET within 20 ns, 2 us before a clock edge} -body {
    set delays [lmap {name direction} {valid fall en_det fall} {
        expr {([first $name $direction $sleep] - $sleep) * 1e9}
    }]
    expr {[tcl::mathfunc::max {*}$delays] < 20 && [tcl::mathfunc::min {*}$delays] > 0}
} -result 1

test seq-4.2 {a second wake-up takes as long as the first} -body {
    set second_release [first pd fall $sleep]
    set first_wake [expr {$ready - $release}]
    set second_wake [expr {$again - $second_release}]
    expr {abs($second_wake - $first_wake) < 10.1e-6}
} -result 1

test seq-4.4 {RST_PR stays low through the second power-down} -body {
    list [format %.2f [wave::at $t $v(rst_pr) [expr {$sleep + 1e-6}]]] \
        [expr {[first rst_pr rise $sleep] > [first pd fall $sleep]}]
} -result {0.00 1}

test seq-4.3 {no motion output between the second power-down and its VALID} -body {
    list [count mr $sleep $again] [count mot_r $sleep $again] [count mot_l $sleep $again]
} -result {7 0 0}

cleanupTests
