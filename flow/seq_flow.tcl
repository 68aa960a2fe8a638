#!/usr/bin/env tclsh
# ue_seq through OpenROAD-flow-scripts on ihp-sg13g2, and the routed design's figures

package require Tcl 8.6
package require json

namespace eval seqflow {
    variable here [file dirname [file normalize [info script]]]
    variable corners {slow fast}
}

# Command line
proc seqflow::options {arguments} {
    set options [dict create --work "" --cores 2 --reports "" --logs ""]
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {![dict exists $options $key]} {
            error "unknown option $key (known: [dict keys $options])"
        }
        if {![llength $arguments]} {
            error "option $key needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {([dict get $options --reports] eq "") != ([dict get $options --logs] eq "")} {
        error "--reports and --logs go together"
    }
    set cores [dict get $options --cores]
    if {![string is integer -strict $cores] || $cores < 1 || $cores > 2} {
        error "--cores must be 1 or 2"
    }
    return $options
}

proc seqflow::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Nanoseconds in one time unit of an OpenSTA report, from its report_units line
proc seqflow::time_scale {text path} {
    if {![regexp -line {^\s*time\s+(\S+)\s*$} $text -> unit]} {
        error "$path: no time unit"
    }
    if {![regexp {^([0-9.]*)(fs|ps|ns|us)$} $unit -> count prefix]} {
        error "$path: unknown time unit $unit"
    }
    if {$count eq ""} {
        set count 1
    }
    if {![string is double -strict $count] || $count <= 0} {
        error "$path: unknown time unit $unit"
    }
    expr {$count * [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3} $prefix]}
}

# Worst setup and hold slack of each corner, in ns, from the paths that
# corner_checks.tcl writes: a dict of corner, then setup and hold
proc seqflow::corner_slacks {path} {
    set text [read_file $path]
    set scale [time_scale $text $path]

    set slacks [dict create]
    set corner ""
    set type ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"

        if {[regexp {^corner\M} $line]} {
            if {![regexp {^corner (\w+)$} $line -> corner]} {
                error "$where: cannot read the corner heading"
            }
            set type ""
            continue
        }
        if {[regexp {Path Type:} $line]} {
            if {![regexp {^\s*Path Type: (max|min)\s*$} $line -> type]} {
                error "$where: unknown path type"
            }
            continue
        }
        if {[regexp {Corner:} $line]} {
            if {![regexp {^\s*Corner: (\w+)\s*$} $line -> path_corner] || $path_corner ne $corner} {
                error "$where: path of another corner than the heading's ($corner)"
            }
            continue
        }
        if {[regexp {slack \(} $line]} {
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "$where: cannot read the slack"
            }
            if {$corner eq "" || $type eq ""} {
                error "$where: slack outside a path of a known corner and type"
            }
            if {($slack < 0) != ($verdict eq "VIOLATED")} {
                error "$where: slack $slack marked $verdict"
            }
            set check [dict get {max setup min hold} $type]
            set slack [expr {$slack * $scale}]
            if {![dict exists $slacks $corner $check] || $slack < [dict get $slacks $corner $check]} {
                dict set slacks $corner $check $slack
            }
            set type ""
        }
    }
    return $slacks
}

# Worst over the expected corners; every corner needs a setup and a hold path
proc seqflow::worst_slacks {slacks corners path} {
    foreach corner [dict keys $slacks] {
        if {$corner ni $corners} {
            error "$path: corner $corner is not one of $corners"
        }
    }
    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "$path: no $check path at corner $corner"
            }
            set slack [dict get $slacks $corner $check]
            if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
                dict set worst $check $slack
            }
        }
    }
    return $worst
}

# The flow's own worst slacks over all corners, in the same session and unit
proc seqflow::flow_slacks {path scale} {
    if {[catch {json::json2dict [read_file $path]} metrics]} {
        error "$path: $metrics"
    }
    set slacks [dict create]
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
            error "$path: no $key"
        }
        dict set slacks $check [expr {[dict get $metrics $key] * $scale}]
    }
    return $slacks
}

# Detailed route's last violation count, which must match its report
proc seqflow::drc_count {log report} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} [read_file $log]]
    if {![llength $counts]} {
        error "$log: no violation count of detailed route"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^violation type:} [read_file $report]]
    if {$listed != $count} {
        error "$report lists $listed violations, $log counts $count"
    }
    return $count
}

# Nets that break the antenna rule after detailed route, from its last check
proc seqflow::antenna_count {log report} {
    set text [read_file $log]
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $text]
    if {![llength $nets] || ![llength $pins]} {
        error "$log: no antenna check"
    }
    read_file $report
    return [lindex $nets end]
}

# Slew, capacitance and fanout violations of the routed design
proc seqflow::electrical_counts {path} {
    set text [read_file $path]
    set counts [dict create]
    foreach {name label} {slew {max slew} cap {max cap} fanout {max fanout}} {
        set found [regexp -all -inline -line "^$label violation count (\\S+)\$" $text]
        if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
            error "$path: cannot read the $label violation count"
        }
        dict set counts $name [lindex $found 1]
    }
    return $counts
}

# Every figure of a finished run, from its report and log folders
proc seqflow::figures {reports logs} {
    variable corners

    set checks [file join $reports 6_corner_checks.rpt]
    set slacks [corner_slacks $checks]
    set worst [worst_slacks $slacks $corners $checks]

    # The flow's metrics keep six significant digits
    set scale [time_scale [read_file $checks] $checks]
    set json [file join $logs 6_report.json]
    set flow [flow_slacks $json $scale]
    foreach check {setup hold} {
        set slack [dict get $worst $check]
        if {abs([dict get $flow $check] - $slack) > 1e-3 + 1e-5 * abs($slack)} {
            error "$json: worst $check slack [dict get $flow $check] ns,\
                but [dict get $worst $check] ns over the corners in $checks"
        }
    }

    set log [file join $logs 5_2_route.log]
    set drc [drc_count $log [file join $reports 5_route_drc.rpt]]
    set antenna [antenna_count $log [file join $reports drt_antennas.log]]
    set electrical [electrical_counts [file join $reports 6_finish.rpt]]

    dict create slacks $slacks worst $worst drc $drc antenna $antenna electrical $electrical \
        violations [expr {$drc + $antenna + [tcl::mathop::+ {*}[dict values $electrical]]}]
}

proc seqflow::print {figures} {
    dict for {corner slack} [dict get $figures slacks] {
        puts [format "# %s: setup %.4f ns, hold %.4f ns" $corner \
            [dict get $slack setup] [dict get $slack hold]]
    }
    set electrical [dict get $figures electrical]
    puts "# violations: detailed route [dict get $figures drc],\
        antenna nets [dict get $figures antenna], max slew [dict get $electrical slew],\
        max cap [dict get $electrical cap], max fanout [dict get $electrical fanout]"

    puts [format "setup_slack_ns = %.4f" [dict get $figures worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures worst hold]]
    puts "route_violations = [dict get $figures violations]"
}

# Children's CPU seconds so far, from /proc
proc seqflow::child_cpu {} {
    set stat [read_file /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ) $stat] + 2}] end]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    expr {double($ticks) / [exec getconf CLK_TCK]}
}

# A fresh run of the stock flow up to its final report in WORK_HOME
proc seqflow::run {work cores} {
    variable here
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
    }
    # Only a folder of an earlier run is emptied
    if {[llength [glob -nocomplain -directory $work *]] && ![file exists [file join $work flow.log]]} {
        error "$work holds other files than an earlier run of the flow"
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # An outer make's flags and variables would reach the flow's own make
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }

    set start [clock milliseconds]
    set cpu [child_cpu]
    set failed [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work \
            NUM_CORES=$cores finish >& $log
    }]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[child_cpu] - $cpu}]
    puts [format "# flow: %.0f s wall, %.0f s CPU on %d cores, in %s" $wall $cpu $cores $work]
    if {$failed} {
        set lines [split [string trimright [read_file $log]] \n]
        error "the flow failed, see $log:\n[join [lrange $lines end-19 end] \n]"
    }
}

proc seqflow::main {arguments} {
    variable here
    set options [options $arguments]
    set reports [dict get $options --reports]
    set logs [dict get $options --logs]

    if {$reports eq ""} {
        set work [dict get $options --work]
        if {$work eq ""} {
            if {[info exists ::env(SIGNOFF_DIR)]} {
                set work [file join $::env(SIGNOFF_DIR) seq_flow]
            } else {
                set work [file join [file dirname $here] build seq_flow]
            }
        }
        set work [file normalize $work]
        run $work [dict get $options --cores]
        set reports [file join $work reports ihp-sg13g2 ue_seq base]
        set logs [file join $work logs ihp-sg13g2 ue_seq base]
    }
    print [figures $reports $logs]
}

if {[catch {seqflow::main $::argv} message]} {
    puts stderr "seq_flow.tcl: $message"
    exit 1
}
