#!/usr/bin/env tclsh
# The model against the transistor channel: preferred charge of four edges at 100 us, 1 nA

source [file join [file dirname [info script]] run.tcl]

proc main {} {
    set dir $::env(SIGNOFF_DIR)
    file mkdir [file join $dir params]
    set scene [run::scene 100e-6 1e-9 0.6e-3]

    # Parameter benches and the transistor channel side by side
    # The pipe is opened for writing, because its output goes to a file; closing it
    # waits for the benches and raises their failure.
    set params_pipe [open [list |tclsh [file join $run::root model params.tcl] \
            --out [file join $dir params] --ibg 1n > [file join $dir params params.log] 2>@1] w]
    set transistors [run::four_edges [file join $dir transistors] run::transistor_dut $scene]

    if {[catch {close $params_pipe}]} {
        error "parameter benches failed, see [file join $dir params params.log]"
    }
    set params [params::marks [file join $dir params params.txt]]
    set model [run::four_edges [file join $dir model] [list run::model_dut $params] $scene]

    # Worst difference of the preferred charges, in percent of the transistors'
    set vddd $::env(SIGNOFF_VDDD)
    set worst ""
    foreach row [run::four_scores $transistors $vddd] other [run::four_scores $model $vddd] {
        lassign $row number direction polarity q_transistors null right
        lassign $other - - - q_model null_model right_model
        if {$q_transistors <= 0} {
            error "edge $number: no preferred charge on the transistors"
        }
        set error [expr {100.0 * abs($q_model - $q_transistors) / $q_transistors}]
        puts [format "# edge %d %s %s: transistors %.4g pC (%s), model %.4g pC (%s), %.2f %%" \
                $number $direction $polarity [expr {$q_transistors * 1e12}] \
                [expr {$right ? "right" : "wrong"}] [expr {$q_model * 1e12}] \
                [expr {$right_model ? "right" : "wrong"}] $error]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    dict for {name value} $params {
        puts "# parameter $name $value"
    }
    puts [format "charge_err_pct = %.4g" $worst]
}

if {[catch main message]} {
    puts stderr "model_agree: $message"
    exit 1
}
