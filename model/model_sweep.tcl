#!/usr/bin/env tclsh
# The model alone over transit (20 us to 2 ms) against background (100 pA to 10 nA)

source [file join [file dirname [info script]] run.tcl]

# Three points a decade, from low to low * 100
proc decades {low} {
    lmap step {0 1 2 3 4 5 6} {format %.4g [expr {$low * 10 ** ($step / 3.0)}]}
}

proc main {} {
    set dir $::env(SIGNOFF_DIR)
    set params_dir [file join $dir params]
    file mkdir $params_dir
    if {[catch {exec tclsh [file join $run::root model params.tcl] --out $params_dir --ibg 1n \
            > [file join $params_dir params.log] 2>@1}]} {
        error "parameter benches failed, see [file join $params_dir params.log]"
    }
    set params [params::marks [file join $params_dir params.txt]]
    set vddd $::env(SIGNOFF_VDDD)

    # Each edge runs to its end, the ON memory runs out and the receptors settle
    # (five time constants at the edge's low level) before the next one starts.
    # A point is two runs side by side, right and left.
    set rows {}
    foreach transit [decades 20e-6] {
        foreach ibg [decades 100e-12] {
            set tau [expr {[dict get $params c_ph] * [dict get $params n_ut] / (0.6 * $ibg)}]
            set spacing [expr {2.2 * $transit + [dict get $params w_on] + 5 * $tau}]
            set point [file join $dir [format "t%.4g_i%.4g" $transit $ibg]]
            set pipes [run::four_edges $point [list run::model_dut $params] \
                    [run::scene $transit $ibg $spacing]]
            lappend rows [list $transit $ibg [run::four_scores $pipes $vddd]]
        }
    }

    # One line an edge for the datasheet's plots
    set csv [open [file join $dir sweep.csv] w]
    puts $csv "transit_s,background_a,direction,polarity,q_pref_c,q_null_c,correct"
    set all_right 0
    set correct_2ms ""
    foreach row $rows {
        lassign $row transit ibg edges
        set right 1
        foreach edge $edges {
            lassign $edge number direction polarity preferred null correct
            puts $csv [join [list $transit $ibg $direction $polarity $preferred $null $correct] ,]
            set right [expr {$right && $correct}]
        }
        incr all_right $right
        if {$transit == 2e-3 && $ibg == 1e-10} {
            set correct_2ms $right
        }
    }
    close $csv
    if {$correct_2ms eq ""} {
        error "no point at 2 ms and 100 pA in the sweep"
    }
    puts "# points with all four edges right: $all_right of [llength $rows]"
    puts "correct_2ms = $correct_2ms"
}

if {[catch main message]} {
    puts stderr "model_sweep: $message"
    exit 1
}
