# Synthetic waveforms of the two parameter decks, with known parameters.
# tests/params.test writes them into its temporary folder with the options it needs.

namespace eval params_waves {}

# Piecewise-linear value of a list of time-value pairs at time x
proc params_waves::pwl {points x} {
    set t0 [lindex $points 0]
    set y0 [lindex $points 1]
    if {$x <= $t0} {
        return $y0
    }
    foreach {t1 y1} [lrange $points 2 end] {
        if {$x <= $t1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $y0
}

proc params_waves::write_data {path names rows} {
    set channel [open $path w]
    puts $channel [join [concat time $names] " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
}

proc params_waves::write_marks {path marks} {
    set channel [open $path w]
    dict for {name value} $marks {
        puts $channel "$name $value"
    }
    close $channel
}

# Receptor and edge stage: A alone moves, B sits at v_ph. A steps to i2 at
# t_step and alone by 10 % down at t_small, each with its exact decay. Options change the
# known figures or break one feature of the waveform.
proc params_waves::receptor_edge {folder args} {
    set o [dict merge {
        vdda 1.2 ibg 1e-9 v_ph 0.85 n_ut 0.04 c_ph 400e-15
        on_neg 7e-3 on_pos 6e-3 off_neg 5e-3 off_pos 4e-3 gain_neg 1e5 gain_pos 3e5 delay 4e-6
        swap_ramps 0 edge_never 0 invert_e 0 stop_early 0
    } $args]
    dict with o {}
    set marks [dict create ibg $ibg t_dark 100e-6 t_step 400e-6 t_small 550e-6 t_back 700e-6 t_ramp 1000e-6 \
        t_ramp_length 300e-6 t_low 2300e-6 t_edge 2600e-6 transit 100e-6 t_stop 2900e-6]
    dict with marks {}

    set i1 [expr {0.6 * $ibg}]
    set i2 [expr {1.4 * $ibg}]
    set v_high [expr {$v_ph - $n_ut * log(1.4)}]
    set v_low [expr {$v_high + $n_ut * log($i2 / $i1)}]
    set tau [expr {$c_ph * $n_ut / $i2}]
    set v_small [expr {$v_high + $n_ut * log(1.1)}]
    set tau_small [expr {$c_ph * $n_ut * 1.1 / $i2}]
    set swing 16e-3
    set rate [expr {$swing / $t_ramp_length}]

    # A: levels, the step's exact decay, ramps of 16 mV each way, a 30 mV edge over 20 us
    set a [list 0 $v_ph $t_dark $v_ph [expr {$t_dark + 1e-6}] $v_low $t_step $v_low]
    set r0 $t_ramp
    set r1 [expr {$r0 + $t_ramp_length}]
    set r2 [expr {$r1 + $t_ramp_length}]
    set r3 [expr {$r2 + $t_ramp_length}]
    set r4 [expr {$r3 + $t_ramp_length}]
    set ramps [list $t_back $v_small [expr {$t_back + 20e-6}] $v_ph $r0 $v_ph $r1 [expr {$v_ph - $swing}] $r2 $v_ph \
        $r3 [expr {$v_ph + $swing}] $r4 $v_ph $t_edge $v_ph [expr {$t_edge + 20e-6}] [expr {$v_ph - 0.03}]]

    # E: rising through 10 .. 90 % over the span that sets the gain, centred on theta;
    # falling within 0.1 us at theta off
    set e {0 0}
    foreach start [list $r0 $r2] middle [list $r1 $r3] on [list $on_neg $on_pos] \
            off [list $off_neg $off_pos] gain [list $gain_neg $gain_pos] {
        set centre [expr {$start + $on / $rate}]
        set span [expr {$vdda / ($gain * $rate)}]
        set fall [expr {$middle + ($swing - $off) / $rate}]
        lappend e [expr {$centre - $span / 2}] 0 [expr {$centre + $span / 2}] $vdda \
            [expr {$fall - 0.05e-6}] $vdda [expr {$fall + 0.05e-6}] 0
    }
    set theta_on [expr {0.5 * ($on_neg + $on_pos)}]
    set reach [expr {$t_edge + $theta_on / 0.03 * 20e-6}]
    if {!$edge_never} {
        lappend e [expr {$reach + $delay - 1e-9}] 0 [expr {$reach + $delay + 1e-9}] $vdda
    }

    set times {}
    for {set i 0} {$i <= round($t_stop / 5e-6)} {incr i} {
        lappend times [expr {$i * 5e-6}]
    }
    for {set i 0} {$i <= 1200} {incr i} {
        lappend times [expr {$t_step + $i * 0.25e-6}]
    }
    foreach {time -} [concat $a $ramps $e] {
        lappend times $time
    }
    set times [lsort -real -unique $times]
    if {$stop_early} {
        set times [lmap time $times {expr {$time < 0.8 * $t_stop ? $time : [continue]}}]
    }

    set rows {}
    foreach time $times {
        if {$time > $t_small && $time <= $t_back} {
            set x0 [expr {1 - 1 / 1.1}]
            set va [expr {$v_small + $n_ut * log(1 - $x0 * exp(-($time - $t_small) / $tau_small))}]
        } elseif {$time > $t_step && $time <= $t_small} {
            set x0 [expr {$i2 / $i1 - 1}]
            set va [expr {$v_high + $n_ut * log(1 + $x0 * exp(-($time - $t_step) / $tau))}]
        } elseif {$time <= $t_step} {
            set va [pwl $a $time]
        } else {
            set va [pwl $ramps $time]
        }
        set vb $v_ph
        set ve [pwl $e $time]
        if {$invert_e} {
            set ve [expr {$vdda - $ve}]
        }
        if {$swap_ramps && $time >= $t_ramp} {
            lassign [list $vb $va] va vb
        }
        lappend rows [list $time $vdda $va $vb $ve]
    }
    write_data [file join $folder receptor_edge.dat] {v(vdda) v(pha) v(phb) v(e_ab)} $rows
    write_marks [file join $folder receptor_edge.marks] $marks
}

# Detectors and correlation on a right edge, as piecewise-linear waveforms.
# A 30 nA pulse out of SR at t0 lies outside the window and must not count.
proc params_waves::core_detectors {folder args} {
    set o [dict merge {
        vdda 1.2 y_dip -0.3 y_peak 1.0 y_th 0.4 x_peak 1.1 i_r 30e-9
        no_dip 0 no_pulse 0 x_ab_empty 0 stop_early 0
    } $args]
    dict with o {}
    set marks [dict create t0 200e-6 t1 300e-6 t2 305e-6 t_stop 3800e-6]
    dict with marks {}
    set ns 1e-9

    # the stages: 50 % at 0.2 us after each mark, 20 ns edges
    set up [expr {$t0 + 0.2e-6}]
    set down [expr {$t2 + 0.2e-6}]
    set bc [expr {$t1 + 0.2e-6}]
    set e_ab [list 0 0 [expr {$up - 10*$ns}] 0 [expr {$up + 10*$ns}] $vdda \
        [expr {$down - 10*$ns}] $vdda [expr {$down + 10*$ns}] 0]
    set eb_ab [list 0 $vdda [expr {$up - 10*$ns}] $vdda [expr {$up + 10*$ns}] 0 \
        [expr {$down - 10*$ns}] 0 [expr {$down + 10*$ns}] $vdda]
    set e_bc [list 0 0 [expr {$bc - 10*$ns}] 0 [expr {$bc + 10*$ns}] $vdda]

    # Y_AB pushed down at t0, back to 0 over 10 us; at t2 up to y_peak, falling to 0 over 100 us
    set dip [expr {$no_dip ? 0.05 : $y_dip}]
    set jump [expr {$down + 50*$ns}]
    set y_ab [list 0 0 $up 0 [expr {$up + 50*$ns}] $dip [expr {$up + 50*$ns + 10e-6}] 0 \
        $down 0 $jump $y_peak [expr {$jump + 100e-6}] 0]
    set pulse_off [expr {$jump + 100e-6 * ($y_peak - $y_th) / $y_peak}]

    # MR high from 0.3 us after EB_AB rises until Y_AB reaches y_th
    set mr {0 0}
    set i_sr [list 0 0 $t0 0 [expr {$t0 + $ns}] $i_r [expr {$t0 + 10e-6}] $i_r [expr {$t0 + 10e-6 + $ns}] 0]
    if {!$no_pulse} {
        set pulse_on [expr {$down + 0.3e-6}]
        lappend mr [expr {$pulse_on - 10*$ns}] 0 [expr {$pulse_on + 10*$ns}] $vdda \
            [expr {$pulse_off - 10*$ns}] $vdda [expr {$pulse_off + 10*$ns}] 0
        lappend i_sr $down 0 [expr {$down + $ns}] $i_r $pulse_off $i_r [expr {$pulse_off + $ns}] 0
    }

    # X_AB filled at t0 and cleared over 1 us from 0.5 us after t1; X_BC filled at t1, empty after 2 ms
    set x_ab [list 0 0 [expr {$t0 + 0.3e-6}] 0 [expr {$t0 + 1.3e-6}] [expr {$x_ab_empty ? 0 : $x_peak}] \
        [expr {$t1 + 0.5e-6}] [expr {$x_ab_empty ? 0 : $x_peak}] [expr {$t1 + 1.5e-6}] 0]
    set full [expr {$t1 + 1.3e-6}]
    set x_bc [list 0 0 [expr {$t1 + 0.3e-6}] 0 $full $x_peak [expr {$full + 2e-3}] 0]
    set k_bc [list 0 0 [expr {$bc + 0.05e-6 - 10*$ns}] 0 [expr {$bc + 0.05e-6 + 10*$ns}] $vdda \
        [expr {$bc + 3.05e-6 - 10*$ns}] $vdda [expr {$bc + 3.05e-6 + 10*$ns}] 0]

    set waves [list $e_ab $eb_ab $e_bc $mr $i_sr $x_ab $x_bc $y_ab $k_bc]
    set times {}
    for {set i 0} {$i <= round($t_stop / 10e-6)} {incr i} {
        lappend times [expr {$i * 10e-6}]
    }
    foreach wave $waves {
        foreach {time -} $wave {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    if {$stop_early} {
        set times [lmap time $times {expr {$time < 0.5 * $t_stop ? $time : [continue]}}]
    }
    set rows {}
    foreach time $times {
        lappend rows [concat $time $vdda [lmap wave $waves {pwl $wave $time}]]
    }
    write_data [file join $folder core_detectors.dat] \
        {v(vdda) v(e_ab) v(eb_ab) v(e_bc) v(mr) i(vsr) v(xcore.x_ab) v(xcore.x_bc) v(xcore.y_ab) v(xcore.k_bc)} $rows
    write_marks [file join $folder core_detectors.marks] $marks
}
