#!/usr/bin/env tclsh
# Model sweep tables for the datasheet plots: tclsh model_sweep.tcl CSV CHARGE MAP

if {[llength $argv] != 3} {
    puts stderr "usage: model_sweep.tcl CSV CHARGE MAP"
    exit 2
}
lassign $argv source charge_out map_out

proc fail {message} {
    puts stderr "model_sweep.tcl: $message"
    exit 1
}

# Engineering notation for the plot's key: 1e-10 -> 100 pA
proc amps {value} {
    foreach {scale prefix} {1e-9 n 1e-12 p 1e-15 f} {
        if {$value >= $scale * 0.9995} {
            return "[format %g [expr {$value / $scale}]] ${prefix}A"
        }
    }
    return "[format %g $value] A"
}

if {[catch {open $source} file]} {
    fail "cannot read $source"
}
set lines [split [read $file] \n]
close $file

# Comment lines, then the header
set run ""
set number 0
foreach line $lines {
    incr number
    if {[string match #* $line]} {
        if {$run eq ""} {
            set run [string trim [string range $line 1 end]]
        }
        continue
    }
    break
}
set header "transit_s,background_a,direction,polarity,q_pref_c,q_null_c,correct"
if {[string trim $line] ne $header} {
    fail "line $number: header is not $header"
}

# One line an edge
set transits {}
set backgrounds {}
foreach line [lrange $lines $number end] {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    set fields [split [string trim $line] ,]
    if {[llength $fields] != 7} {
        fail "line $number: [llength $fields] fields, not 7"
    }
    lassign $fields transit background direction polarity q_pref q_null correct
    foreach value [list $transit $background $q_pref $q_null] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "line $number: $value is not a number"
        }
    }
    if {$transit <= 0 || $background <= 0} {
        fail "line $number: transit and background must be above zero"
    }
    if {$direction ni {R L}} {
        fail "line $number: direction $direction is not R or L"
    }
    if {$polarity ni {bright dark}} {
        fail "line $number: polarity $polarity is not bright or dark"
    }
    if {$correct ni {0 1}} {
        fail "line $number: correct $correct is not 0 or 1"
    }
    set transit [format %.6g $transit]
    set background [format %.6g $background]
    set key [list $transit $background $direction $polarity]
    if {[info exists edge($key)]} {
        fail "line $number: a second $direction $polarity edge at $transit s, $background A"
    }
    set edge($key) [list $q_pref $q_null $correct]
    if {$transit ni $transits} {
        lappend transits $transit
    }
    if {$background ni $backgrounds} {
        lappend backgrounds $background
    }
}
if {![array size edge]} {
    fail "no edges in $source"
}
set transits [lsort -real $transits]
set backgrounds [lsort -real $backgrounds]

# Every point of the grid needs all four edges
foreach transit $transits {
    foreach background $backgrounds {
        foreach direction {R L} {
            foreach polarity {bright dark} {
                if {![info exists edge([list $transit $background $direction $polarity])]} {
                    fail "no $direction $polarity edge at $transit s, $background A"
                }
            }
        }
    }
}

# Least and largest preferred charge of the four edges, and how many were right
foreach transit $transits {
    foreach background $backgrounds {
        set charges {}
        set right 0
        foreach direction {R L} {
            foreach polarity {bright dark} {
                lassign $edge([list $transit $background $direction $polarity]) q_pref q_null correct
                lappend charges [expr {$q_pref * 1e12}]
                incr right $correct
            }
        }
        set charges [lsort -real $charges]
        set point([list $transit $background]) [list [lindex $charges 0] [lindex $charges end] $right]
    }
}

set origin "# make datasheet_plots: doc/plots/model_sweep.tcl from [file tail $source]"
if {$run ne ""} {
    append origin " ($run)"
}

# Charge: one block a background, its name first for the key
set file [open $charge_out w]
puts $file $origin
puts $file "# transit_s, least and largest preferred charge of the four edges (pC), edges right of 4"
set separator ""
foreach background $backgrounds {
    puts -nonewline $file $separator
    set separator "\n\n"
    puts $file "\"[amps $background]\""
    foreach transit $transits {
        puts $file "$transit [join $point([list $transit $background])]"
    }
}
close $file

# Map: one line a point
set file [open $map_out w]
puts $file $origin
puts $file "# transit_s, background_a, edges right of 4"
set all 0
foreach transit $transits {
    foreach background $backgrounds {
        set right [lindex $point([list $transit $background]) 2]
        puts $file "$transit $background $right"
        if {$right == 4} {
            incr all
        }
    }
}
close $file

# Summary for the datasheet's text
puts "transits = [llength $transits] ([lindex $transits 0] to [lindex $transits end] s)"
puts "backgrounds = [llength $backgrounds] ([amps [lindex $backgrounds 0]] to [amps [lindex $backgrounds end]])"
puts "points_all_right = $all of [expr {[llength $transits] * [llength $backgrounds]}]"
set least ""
foreach background $backgrounds {
    set longest none
    foreach transit $transits {
        lassign $point([list $transit $background]) low high right
        if {$right == 4} {
            set longest "$transit s"
        }
        if {$least eq "" || $low < [lindex $least 0]} {
            set least [list $low $transit $background]
        }
    }
    puts "longest transit with all four right at [amps $background] = $longest"
}
lassign $least low transit background
puts "least preferred charge = [format %.3g $low] pC at $transit s, [amps $background]"
