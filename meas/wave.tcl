# Waveform reading and measurement for the post scripts

namespace eval wave {}

# Read a wrdata file (wr_singlescale, wr_vecnames) into a dict of columns by name
proc wave::load {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    set names [string tolower [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path: the first row must name time and at least one vector"
    }

    set width [llength $names]
    set rows {}
    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path:$number: [llength $line] fields where $width are named"
        }
        if {[regexp -nocase {nan|inf} $line] || [catch {tcl::mathop::+ {*}$line}]} {
            foreach value $line {
                if {![number $value]} {
                    error "$path:$number: not a number: $value"
                }
            }
            error "$path:$number: not a row of numbers"
        }
        if {[lindex $line 0] < $previous} {
            error "$path:$number: time runs backwards"
        }
        set previous [lindex $line 0]
        lappend rows $line
    }
    if {$number < 3} {
        error "$path: fewer than two rows of data"
    }

    set data [dict create]
    set index 0
    foreach name $names {
        dict set data $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $data
}

# A finite number, so not NaN or infinity
proc wave::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc wave::column {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} {
        error "no column $name (have: [dict keys $data])"
    }
    dict get $data $name
}

# Linear interpolation of y at time x
proc wave::at {t y x} {
    set i [lsearch -bisect -real $t $x]
    if {$i < 0} {
        return [lindex $y 0]
    }
    if {$i >= [llength $t] - 1} {
        return [lindex $y end]
    }
    lassign [lrange $t $i $i+1] t0 t1
    lassign [lrange $y $i $i+1] y0 y1
    if {$t1 == $t0} {
        return $y1
    }
    expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}
}

# A window must lie within the data and hold some time
proc wave::window {t from to} {
    if {!($from < $to) || $from < [lindex $t 0] || $to > [lindex $t end]} {
        error "empty window from $from to $to (data from [lindex $t 0] to [lindex $t end])"
    }
    list $from $to
}

# Trapezoid integral of y over [from, to]
proc wave::integral {t y from to} {
    lassign [window $t $from $to] from to
    set first [expr {[lsearch -bisect -real $t $from] + 1}]
    set sum 0.0
    set t0 $from
    set y0 [at $t $y $from]
    foreach t1 [lrange $t $first end] y1 [lrange $y $first end] {
        if {$t1 >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
        set t0 $t1
        set y0 $y1
    }
    set y1 [at $t $y $to]
    expr {$sum + 0.5 * ($y0 + $y1) * ($to - $t0)}
}

# Mean of y over [from, to]
proc wave::mean {t y from to} {
    lassign [window $t $from $to] from to
    expr {[integral $t $y $from $to] / ($to - $from)}
}

# Times at which y crosses level in one direction (rise or fall), within [from, to]
proc wave::crossings {t y level direction {from -Inf} {to Inf}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times {}
    set t0 [lindex $t 0]
    set y0 [lindex $y 0]
    foreach t1 [lrange $t 1 end] y1 [lrange $y 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$y0 < $level && $y1 >= $level}]
        } else {
            set crossed [expr {$y0 > $level && $y1 <= $level}]
        }
        if {$crossed} {
            set x [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
            if {$x >= $from && $x <= $to} {
                lappend times $x
            }
        }
        set t0 $t1
        set y0 $y1
    }
    return $times
}

# Pulses within [from, to): a pulse is counted when y rises above high after
# having been below low, so ringing around one threshold is not counted twice.
proc wave::pulses {t y low high from to} {
    lassign [window $t $from $to] from to
    set armed [expr {[at $t $y $from] <= $low}]
    set first [expr {[lsearch -bisect -real $t $from] + 1}]
    set count 0
    foreach time [lrange $t $first end] value [lrange $y $first end] {
        if {$time >= $to} {
            break
        }
        if {$armed && $value >= $high} {
            incr count
            set armed 0
        } elseif {!$armed && $value <= $low} {
            set armed 1
        }
    }
    return $count
}

# Logic levels: half the supply, with hysteresis of a tenth of it either side
proc wave::levels {supply} {
    list [expr {0.4 * $supply}] [expr {0.5 * $supply}] [expr {0.6 * $supply}]
}

# Command line of --name value pairs over defaults; flags take no value
proc wave::options {arguments defaults {flags {}}} {
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {$key in $flags} {
            dict set options $key 1
        } elseif {![dict exists $defaults $key]} {
            error "unknown option $key (known: [concat [dict keys $defaults] $flags])"
        } elseif {![llength $arguments]} {
            error "option $key needs a value"
        } else {
            set arguments [lassign $arguments value]
            dict set options $key $value
        }
    }
    return $options
}

# A file in the run folder ($SIGNOFF_DIR), unless the path is absolute
proc wave::path {name} {
    if {[file pathtype $name] eq "absolute"} {
        return $name
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    file join $::env(SIGNOFF_DIR) $name
}

# Supply for the logic thresholds: --vddd, else the corner's SIGNOFF_VDDD
proc wave::supply {options} {
    set supply [dict get $options --vddd]
    if {$supply eq "" && [info exists ::env(SIGNOFF_VDDD)]} {
        set supply $::env(SIGNOFF_VDDD)
    }
    if {![number $supply] || $supply <= 0} {
        error "no logic supply: give --vddd or set SIGNOFF_VDDD"
    }
    return $supply
}

# Run a script body; any error goes to stderr with a non-zero exit
proc wave::main {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
}
