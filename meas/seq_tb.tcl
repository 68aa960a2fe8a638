#!/usr/bin/env tclsh
# Sequencer testbench and reset test in Icarus, and their figures

source [file join [file dirname [info script]] wave.tcl]

namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Top and sources of each run
    variable runs {
        seq_tb {
            top ue_seq_tb
            sources {rtl/tb/ue_seq_tb.sv rtl/tb/ue_channel_model.sv rtl/ue_seq.sv}
        }
        seq_reset {
            top ue_seq_reset_tb
            sources {rtl/tb/ue_seq_reset_tb.sv rtl/ue_seq.sv}
        }
    }
}

# Compile and run one testbench in the run folder; the log's path
proc seq::simulate {name} {
    variable root
    variable runs
    dict with runs $name {}
    set binary [wave::path $name.vvp]
    set log [wave::path $name.log]
    set compile_log [wave::path $name.compile.log]
    file delete $binary $log $compile_log

    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $binary {*}$paths >& $compile_log}]} {
        error "iverilog failed on $top: [seq::tail $compile_log]"
    }
    if {[catch {exec vvp -n $binary >& $log}]} {
        error "vvp failed on $top: [seq::tail $log]"
    }
    return $log
}

# Last lines of a log, for an error message
proc seq::tail {path} {
    if {[catch {open $path} channel]} {
        return "no log"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    join [lrange $lines end-4 end] " | "
}

# Summary of a testbench log: the total checked and the count of misses, each
# printed once, the count as the last figure. The total must not be 0, and the
# log must hold one line starting with marker for each miss.
proc seq::summary {path total count marker} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set figures {}
    set cases {}
    foreach line $lines {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {[string match "$marker *" $line]} {
            lappend cases $line
        }
    }

    foreach name [list $total $count] {
        set values {}
        foreach {key value} $figures {
            if {$key eq $name} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "$path: [llength $values] lines '$name = N', where one is wanted"
        }
        set value [lindex $values 0]
        if {![regexp {^[0-9]+$} $value]} {
            error "$path: $name is not a count: $value"
        }
        set found($name) [scan $value %d]
    }
    if {[lindex $figures end-1] ne $count} {
        error "$path: '$count = N' is not the last figure"
    }
    if {$found($total) == 0} {
        error "$path: $total is 0, so nothing was checked"
    }
    if {[llength $cases] != $found($count)} {
        error "$path: $count is $found($count), but [llength $cases] lines start with $marker"
    }
    list $found($total) $found($count) $cases
}

# The first ten misses as comments
proc seq::excerpt {lines log} {
    foreach line [lrange $lines 0 9] {
        puts "#   $line"
    }
    if {[llength $lines] > 10} {
        puts "#   and [expr {[llength $lines] - 10}] more in $log"
    }
}

wave::main seq_tb.tcl {
    set options [wave::options $argv {--bench "" --reset ""}]
    dict with options {}

    # Given logs are read as they are; otherwise both testbenches run here
    if {${--bench} eq "" && ${--reset} eq ""} {
        set bench_log [seq::simulate seq_tb]
        set reset_log [seq::simulate seq_reset]
    } elseif {${--bench} eq "" || ${--reset} eq ""} {
        error "give both --bench and --reset, or neither"
    } else {
        set bench_log [wave::path ${--bench}]
        set reset_log [wave::path ${--reset}]
    }

    lassign [seq::summary $bench_log checks failures FAIL] checks failures failed
    lassign [seq::summary $reset_log outputs_checked unknown_outputs UNKNOWN] looked unknown seen

    # Nothing is printed until both logs have been read
    puts "# testbench: $checks checks, $failures failed"
    seq::excerpt $failed $bench_log
    puts "# reset test: $looked output bits read, $unknown unknown"
    seq::excerpt $seen $reset_log
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}
