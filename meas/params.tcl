# Parameters of the channel model from the two parameter decks' waveforms

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval params {}

# A number in SPICE notation (1n, 100p, 2.5meg, 1e-9)
proc params::spice_number {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "not a number: $text"
}

# The marks a deck writes beside its waveforms: one name and one number a line
proc params::marks {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set marks [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[llength $line] != 2 || ![wave::number [lindex $line 1]]} {
            error "$path:$number: not a name and a number: $line"
        }
        dict set marks [lindex $line 0] [expr {double([lindex $line 1])}]
    }
    return $marks
}

proc params::mark {marks name} {
    if {![dict exists $marks $name]} {
        error "no mark $name (have: [dict keys $marks])"
    }
    dict get $marks $name
}

# First crossing of level in a direction within [from, to]; none is a failure
proc params::first {t y level direction from to what} {
    set times [wave::crossings $t $y $level $direction $from $to]
    if {![llength $times]} {
        error "no event: $what (no [string map {rise rising fall falling} $direction] crossing\
            of [format %.4g $level] between [format %.6g $from] and [format %.6g $to] s)"
    }
    lindex $times 0
}

# Extreme of the samples within [from, to], and its time
proc params::extreme {t y from to kind} {
    set best {}
    set when {}
    foreach time $t value $y {
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        if {$best eq "" || ($kind eq "max" ? $value > $best : $value < $best)} {
            set best $value
            set when $time
        }
    }
    if {$best eq ""} {
        error "no samples between [format %.6g $from] and [format %.6g $to] s"
    }
    list $best $when
}

# Time constant of x decaying as exp(-t/tau): a least-squares line through
# ln(x) on an even grid over [from, to]. The samples themselves crowd where the
# edge stage switches, and would weigh that stretch alone.
proc params::decay_time {t x from to {points 50}} {
    if {!($from < $to)} {
        error "no event: no time to fit the decay between [format %.6g $from] and [format %.6g $to] s"
    }
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$from + ($to - $from) * $i / double($points)}]
        set value [wave::at $t $x $time]
        if {$value <= 0} {
            error "no event: x is not positive at [format %.6g $time] s"
        }
        set y [expr {log($value)}]
        set sum_t [expr {$sum_t + $time}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_ty [expr {$sum_ty + $time * $y}]
    }
    set n [expr {$points + 1}]
    set slope [expr {($n * $sum_ty - $sum_t * $sum_y) / ($n * $sum_tt - $sum_t * $sum_t)}]
    if {$slope >= 0} {
        error "no event: x does not decay between [format %.6g $from] and [format %.6g $to] s"
    }
    expr {-1.0 / $slope}
}

# The run must have reached its end, or the marks after it mean nothing
proc params::complete {t marks} {
    set stop [mark $marks t_stop]
    if {[lindex $t end] < $stop * (1 - 1e-6)} {
        error "the run stopped at [format %.6g [lindex $t end]] s of [format %.6g $stop] s"
    }
}

# Receptor and edge stage (receptor_edge.sp)
proc params::receptor_edge {data marks} {
    set t [wave::column $data time]
    set supply [wave::column $data v(vdda)]
    set va [wave::column $data v(pha)]
    set vb [wave::column $data v(phb)]
    set e [wave::column $data v(e_ab)]
    complete $t $marks
    foreach name {ibg t_dark t_step t_small t_back t_ramp t_ramp_length t_edge transit} {
        set $name [mark $marks $name]
    }
    set vdda [wave::mean $t $supply [lindex $t 0] [lindex $t end]]
    set diff [lmap a $va b $vb {expr {$a - $b}}]
    set spread [lmap value $diff {expr {abs($value)}}]

    # steady levels, each over the last tenth of its phase
    set i1 [expr {0.6 * $ibg}]
    set i2 [expr {1.4 * $ibg}]
    set v_ph [wave::mean $t $va [expr {0.5 * $t_dark}] $t_dark]
    set v_low [wave::mean $t $va [expr {$t_step - 0.1 * ($t_step - $t_dark)}] $t_step]
    set v_high [wave::mean $t $va [expr {$t_small - 0.1 * ($t_small - $t_step)}] $t_small]
    set v_small [wave::mean $t $va [expr {$t_back - 0.1 * ($t_back - $t_small)}] $t_back]
    set n_ut [expr {($v_low - $v_high) / log($i2 / $i1)}]
    if {$n_ut <= 0} {
        error "receptor A does not fall with light: [format %.4g $v_low] V at i1, [format %.4g $v_high] V at i2"
    }

    # receptor time constant after A alone steps from i2 to i2/1.1: 1 - exp((V -
    # V_final)/nU_T) decays from 1 - 1/1.1 with tau = C nU_T / I_final
    set i_small [expr {$i2 / 1.1}]
    set x [lmap v $va {expr {1 - exp(($v - $v_small) / $n_ut)}}]
    set x0 [wave::at $t $x [expr {$t_small + 1e-6}]]
    set fit_from [first $t $x [expr {0.8 * $x0}] fall $t_small $t_back "x at 0.8 of its start"]
    set fit_to [first $t $x [expr {0.2 * $x0}] fall $fit_from $t_back "x at 0.2 of its start"]
    set tau [decay_time $t $x $fit_from $fit_to]
    set c_ph [expr {$tau * $i_small / $n_ut}]

    # thresholds on the slow ramps: A brighter than B first (VA - VB negative)
    set level [expr {0.5 * $vdda}]
    set figures [dict create]
    foreach sign {neg pos} start [list $t_ramp [expr {$t_ramp + 2 * $t_ramp_length}]] {
        set middle [expr {$start + $t_ramp_length}]
        set end [expr {$middle + $t_ramp_length}]
        set rise [first $t $e $level rise $start $middle "E_AB rising on the $sign ramp"]
        set fall [first $t $e $level fall $middle $end "E_AB falling on the $sign return ramp"]
        foreach name {on off} time [list $rise $fall] {
            set value [wave::at $t $diff $time]
            if {($sign eq "neg") != ($value < 0)} {
                error "E_AB switched on the $sign ramp with VA - VB = [format %.4g $value] V"
            }
            dict set figures theta_${name}_$sign [expr {abs($value)}]
        }

        # gain between 10 and 90 % of E on the rising ramp
        # The input's change over E's rise is the ramp's slope just before it times
        # the rise time: E's own rise kicks the receptors back by about 18 uV at
        # fast, more than the ramp moves them in that time.
        set low [first $t $e [expr {0.1 * $vdda}] rise $start $middle "E_AB at 10 % on the $sign ramp"]
        set high [first $t $e [expr {0.9 * $vdda}] rise $low $middle "E_AB at 90 % on the $sign ramp"]
        set before [expr {max($start, $low - 20e-6)}]
        set slope [expr {([wave::at $t $spread $low] - [wave::at $t $spread $before]) / ($low - $before)}]
        set change [expr {$slope * ($high - $low)}]
        if {$change <= 0} {
            error "abs(VA - VB) did not grow while E_AB rose on the $sign ramp ([format %.3g $change] V)"
        }
        dict set figures gain_$sign [expr {0.8 * $vdda / $change}]
    }
    dict with figures {}
    set theta_on [expr {0.5 * ($theta_on_pos + $theta_on_neg)}]
    set theta_off [expr {0.5 * ($theta_off_pos + $theta_off_neg)}]
    set edge_gain [expr {0.5 * ($gain_pos + $gain_neg)}]

    # delay of E_AB on a 40 % edge
    set reach [first $t $spread $theta_on rise $t_edge [expr {$t_edge + $transit}] "abs(VA - VB) at theta_on on the edge"]
    set switch [first $t $e $level rise $t_edge [expr {$t_edge + $transit}] "E_AB rising on the edge"]
    set t_edge_delay [expr {$switch - $reach}]
    if {$t_edge_delay <= 0} {
        error "E_AB rose [format %.3g [expr {-$t_edge_delay}]] s before abs(VA - VB) reached theta_on"
    }

    dict create vdda $vdda i_ref $ibg v_ph $v_ph n_ut $n_ut c_ph $c_ph \
        theta_on $theta_on theta_on_pos $theta_on_pos theta_on_neg $theta_on_neg \
        theta_off $theta_off theta_off_pos $theta_off_pos theta_off_neg $theta_off_neg \
        edge_gain $edge_gain t_edge $t_edge_delay
}

# Detectors and correlation cell on a preferred right edge (core_detectors.sp)
proc params::core_detectors {data marks} {
    set t [wave::column $data time]
    set supply [wave::column $data v(vdda)]
    set e_ab [wave::column $data v(e_ab)]
    set eb_ab [wave::column $data v(eb_ab)]
    set e_bc [wave::column $data v(e_bc)]
    set mr [wave::column $data v(mr)]
    set i_sr [wave::column $data i(vsr)]
    set x_ab [wave::column $data v(xcore.x_ab)]
    set x_bc [wave::column $data v(xcore.x_bc)]
    set y_ab [wave::column $data v(xcore.y_ab)]
    set k_bc [wave::column $data v(xcore.k_bc)]
    complete $t $marks
    foreach name {t0 t1 t2 t_stop} {
        set $name [mark $marks $name]
    }
    set vdda [wave::mean $t $supply [lindex $t 0] [lindex $t end]]
    set half [expr {0.5 * $vdda}]

    # ON-set of AB at t0: Y_AB pushed below VSSA
    set ab_on [first $t $e_ab $half rise $t0 $t1 "E_AB rising at t0"]
    set ab_off_b [first $t $eb_ab $half fall $t0 $t1 "EB_AB falling at t0"]
    lassign [extreme $t $y_ab $ab_on $t1 min] y_dip dip_time
    if {$y_dip >= 0} {
        error "no event: Y_AB stayed above VSSA after E_AB rose (least [format %.4g $y_dip] V)"
    }
    set recovered [first $t $y_ab [expr {$y_dip / 10}] rise $dip_time $t1 "Y_AB back above y_dip/10"]
    set t_y_rec [expr {$recovered - $ab_off_b}]

    # ON-set of BC at t1: its pulse, X_BC filled, X_AB cleared
    set bc_on [first $t $e_bc $half rise $t1 $t2 "E_BC rising at t1"]
    set k_up [first $t $k_bc $half rise $t1 $t_stop "K_BC rising after t1"]
    set k_down [first $t $k_bc $half fall $k_up $t_stop "K_BC falling after its rise"]
    set t_k [expr {$k_down - $k_up}]
    lassign [extreme $t $x_bc $t1 $t_stop max] x_peak x_peak_time

    # OFF-set of AB at t2: the right cell's pulse
    set ab_off [first $t $eb_ab $half rise $t2 $t_stop "EB_AB rising at t2"]
    set pulse_on [first $t $mr $half rise $ab_off $t_stop "MR rising after EB_AB"]
    set pulse_off [first $t $mr $half fall $pulse_on $t_stop "MR falling after its rise"]
    set w_off [expr {$pulse_off - $ab_off}]
    lassign [extreme $t $y_ab $t2 $t_stop max] y_peak
    set y_th [wave::at $t $y_ab $pulse_off]
    set q_pref [wave::integral $t $i_sr [expr {$t2 - 1e-6}] [expr {min($ab_off + 2 * $w_off, $t_stop)}]]
    if {$q_pref <= 0} {
        error "no event: no charge left by SR over the pulse ([format %.3g $q_pref] C)"
    }
    set i_r [expr {$q_pref / $w_off}]

    # the memories against the stack's threshold
    set run_out [first $t $x_bc $y_th fall $x_peak_time $t_stop "X_BC falling through y_th"]
    set w_on [expr {$run_out - $bc_on}]
    set x_ab_before [wave::at $t $x_ab $bc_on]
    if {$x_ab_before <= $y_th} {
        error "no event: X_AB was not charged when E_BC rose ([format %.4g $x_ab_before] V)"
    }
    set cleared [first $t $x_ab $y_th fall $bc_on $t_stop "X_AB falling through y_th"]
    set t_clear [expr {$cleared - $bc_on}]

    dict create vdda $vdda w_off $w_off q_pref $q_pref i_r $i_r y_peak $y_peak y_th $y_th \
        x_peak $x_peak w_on $w_on y_dip $y_dip t_y_rec $t_y_rec t_k $t_k t_clear $t_clear
}

# The deck from its template: the corner's header and cells in place of the two
# markers, the background current, and the other includes taken from the root
proc params::deck {template root header netlist ibg} {
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set lines {}
    set found {}
    foreach line [split $text \n] {
        if {$line eq ".include SIGNOFF_HEADER"} {
            set line ".include \"$header\""
            lappend found header
        } elseif {$line eq ".include SIGNOFF_NETLIST"} {
            set line ".include \"$netlist\""
            lappend found netlist
        } elseif {[regexp {^\.param ibg=\S+$} $line]} {
            set line ".param ibg=$ibg"
            lappend found ibg
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file join $root $path]\""
        }
        lappend lines $line
    }
    foreach marker {header netlist ibg} {
        if {[llength [lsearch -all $found $marker]] != 1} {
            error "$template: needs exactly one $marker line"
        }
    }
    join $lines \n
}

# A log that names a failure voids the run, whatever ngspice's exit status was.
# Returns the analysis time that the deck's rusage printed.
proc params::check_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach pattern {{timestep too small} {simulation\(s\) aborted} {\merror\M} {singular matrix}
            {no such vector} {could not find include file} {unknown subckt}} {
        if {[regexp -nocase -line -- "^.*(?:$pattern).*$" $text line]} {
            error "[file tail $path]: $line"
        }
    }
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "[file tail $path]: no analysis time, so the run did not end"
    }
    return $seconds
}

# The parameter file: one name and value a line, in SI units
proc params::write {path figures} {
    set channel [open $path w]
    dict for {name value} $figures {
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel
}
