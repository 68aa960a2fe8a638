#!/usr/bin/env tclsh
# Direction score of a channel bench: gated pulses and stack charge for each edge

source [file join [file dirname [info script]] wave.tcl]

# Edges file: one line per edge, <start in s> <R|L> <bright|dark>, in time order
proc read_edges {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set edges {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 3} {
            error "$path:$number: expected <start> <R|L> <bright|dark>: $line"
        }
        lassign $line start direction polarity
        if {![wave::number $start] || $direction ni {R L} || $polarity ni {bright dark}} {
            error "$path:$number: expected <start> <R|L> <bright|dark>: $line"
        }
        if {[llength $edges] && $start <= [lindex $edges end 0]} {
            error "$path:$number: edge does not start after the one before"
        }
        lappend edges [list $start $direction $polarity]
    }
    if {![llength $edges]} {
        error "$path: no edges"
    }
    return $edges
}

wave::main direction.tcl {
    set options [wave::options $argv {
        --data chan.dat --edges edges.dat --vddd "" --correct correct --null null_ratio --until ""
        --right v(mot_r) --left v(mot_l) --table ""
    } {--all --single}]
    lassign [wave::levels [wave::supply $options]] low middle high

    # One threshold at half the supply, as the sequencer's input sees MR and ML
    if {[dict get $options --single]} {
        set low $middle
        set high $middle
    }

    set data [wave::load [wave::path [dict get $options --data]]]
    set edges [read_edges [wave::path [dict get $options --edges]]]
    set t [wave::column $data time]
    set current(R) [wave::column $data i(vsr)]
    set current(L) [wave::column $data i(vsl)]
    set motion(R) [wave::column $data [dict get $options --right]]
    set motion(L) [wave::column $data [dict get $options --left]]

    # Score each edge over its window, up to the next edge's start
    set correct 0
    set worst ""
    set undefined {}
    # The last window runs to --until, where a later scene follows in the same run
    set until [dict get $options --until]
    if {$until eq ""} {
        set until [lindex $t end]
    } elseif {![wave::number $until] || $until <= [lindex $edges end 0] || $until > [lindex $t end]} {
        error "--until must lie after the last edge and inside the data: $until"
    }
    set ends [concat [lmap edge [lrange $edges 1 end] {lindex $edge 0}] $until]
    set rows {}
    set number 0
    foreach edge $edges to $ends {
        incr number
        lassign $edge from preferred polarity
        set null [expr {$preferred eq "R" ? "L" : "R"}]
        foreach side {R L} {
            set charge($side) [wave::integral $t $current($side) $from $to]
            set pulses($side) [wave::pulses $t $motion($side) $low $high $from $to]
        }

        set right [expr {$pulses($preferred) > 0 && $pulses($null) == 0
                         && $charge($null) < $charge($preferred)}]
        incr correct $right
        lappend rows [format "%d %s %s %.6g %.6g %d" $number $preferred $polarity \
                $charge($preferred) $charge($null) $right]
        if {$charge($preferred) > 0} {
            set ratio [expr {$charge($null) / $charge($preferred)}]
            if {$worst eq "" || $ratio > $worst} {
                set worst $ratio
            }
            set shown [format %.4f $ratio]
        } else {
            lappend undefined $number
            set shown "undefined"
        }

        puts [format "# edge %d %s %s from %.6g s to %.6g s: Q_R %.4g pC, Q_L %.4g pC,\
                pulses R %d L %d, null ratio %s, %s" $number $preferred $polarity $from $to \
                [expr {$charge(R) * 1e12}] [expr {$charge(L) * 1e12}] $pulses(R) $pulses(L) \
                $shown [expr {$right ? "right" : "wrong"}]]
    }

    # Each edge's charges for the model's comparisons: number, direction, polarity,
    # preferred and null charge in C, and 1 for the right direction
    if {[dict get $options --table] ne ""} {
        set channel [open [wave::path [dict get $options --table]] w]
        puts $channel [join $rows \n]
        close $channel
    }

    # Figures
    if {[dict get $options --all]} {
        set correct [expr {$correct == [llength $edges]}]
    }
    puts "[dict get $options --correct] = $correct"
    if {[dict get $options --null] ne ""} {
        if {[llength $undefined]} {
            error "no null ratio: no preferred charge on edge [join $undefined {, }]"
        }
        puts "[dict get $options --null] = [format %.6g $worst]"
    }
}
