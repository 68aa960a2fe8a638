#!/usr/bin/env tclsh
# Wake-up levels against clock cycles, from the counts in ue_seq: tclsh wake_sequence.tcl RTL OUT

if {[llength $argv] != 2} {
    puts stderr "usage: wake_sequence.tcl RTL OUT"
    exit 2
}
lassign $argv rtl out

if {[catch {open $rtl} file]} {
    puts stderr "wake_sequence.tcl: cannot read $rtl"
    exit 1
}
set text [read $file]
close $file

# Counts and synchroniser depth
foreach name {RESET_CYCLES SETTLE_CYCLES ENABLE_CYCLES} {
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value]} {
        puts stderr "wake_sequence.tcl: no parameter $name in $rtl"
        exit 1
    }
    set count($name) $value
}
if {![regexp {logic\s*\[(\d+):0\]\s+sync\s*;} $text -> top]} {
    puts stderr "wake_sequence.tcl: no synchroniser register sync in $rtl"
    exit 1
}
set stages [expr {$top + 1}]

# Rising clock edges after the release, numbered from 1. The counter loads 0 on
# the edge after the synchroniser's last one, and that edge raises RST_PR.
set rise [expr {$stages + 1}]
set fall [expr {$rise + $count(RESET_CYCLES)}]
set enable [expr {$fall + $count(SETTLE_CYCLES)}]
set valid [expr {$enable + $count(ENABLE_CYCLES)}]

# The channel benches release PD 2.5 us before a clock edge, so edge n comes at
# n - 0.75 cycles; the diagram uses the same phase as the wake bench.
set phase 0.25
proc at {edge} {
    expr {$::phase + $edge - 1}
}

set start -5
set stop 110
set file [open $out w]
puts $file "# make datasheet_plots: doc/plots/wake_sequence.tcl from $rtl"
puts $file "# RESET_CYCLES $count(RESET_CYCLES), SETTLE_CYCLES $count(SETTLE_CYCLES),\
    ENABLE_CYCLES $count(ENABLE_CYCLES), synchroniser of $stages stages"
puts $file "# RST_PR edges $rise to $fall, EN_DET edge $enable, VALID edge $valid;\
    PD released at cycle 0, first clock edge at cycle $phase"

# One block a signal: cycle, level
set signals [list \
    PD [list 0 1] \
    RST_PR [list [at $rise] 0 [at $fall] 1] \
    EN_DET [list [at $enable] 0] \
    VALID [list [at $valid] 0]]
set separator ""
foreach {name changes} $signals {
    puts $file "$separator# $name"
    set separator "\n\n"
    set level [expr {$name eq "PD"}]
    puts $file "$start $level"
    foreach {time before} $changes {
        puts $file "$time $before"
        set level [expr {!$before}]
        puts $file "$time $level"
    }
    puts $file "$stop $level"
}

# Labels: cycle, signal's row from the top, text
puts $file "\n\n# events"
foreach {edge row} [list $rise 1 $fall 1 $enable 2 $valid 3] {
    puts $file "[at $edge] $row \"[format %g [at $edge]]\""
}
close $file
