#!/usr/bin/env tclsh
# Run every test file; a failure fails the run unless tests/known_misses lists it

set here [file dirname [file normalize [info script]]]

# Known misses: a test name first on each line, then the reason
set misses {}
set listing [file join $here known_misses]
if {[file exists $listing]} {
    set channel [open $listing]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex [split $line] 0]
        }
    }
    close $channel
}

set passed 0
set failures {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output

    # A file that stops before its summary counts as one failure under its own name
    if {![regexp -line {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+\d+$} \
            $output -> count]} {
        lappend failures $name
        continue
    }
    incr passed $count
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failures $test
    }
    # A skipped test is not a pass
    foreach {- test} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED} $output] {
        lappend failures $test
    }
}

set unexpected {}
foreach test $failures {
    if {$test in $misses} {
        puts "known miss: $test"
    } else {
        lappend unexpected $test
        puts "FAILED: $test"
    }
}
foreach test $misses {
    if {$test ni $failures} {
        puts "listed as a known miss but passed: $test"
    }
}

puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $unexpected] > 0}]
