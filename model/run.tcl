# Runs of the channel, on transistors or as the Verilog-A model, on four edges

source [file join [file dirname [file dirname [file normalize [info script]]]] meas params.tcl]

namespace eval run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model ue_channel.osdi]
}

# ngspice start-up file of a run folder: the kit's compact models and ours
proc run::spiceinit {dir} {
    variable osdi
    if {![file exists $osdi]} {
        error "no compiled model $osdi: run make model"
    }
    set lines [list "set num_threads=1"]
    foreach path [lsort [glob -directory \
            [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]] {
        lappend lines "osdi '$path'"
    }
    lappend lines "osdi '$osdi'"
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# The transistor channel: the cells of $SIGNOFF_NETLIST, ue_channel above them
proc run::transistor_dut {dir} {
    variable root
    set channel [open [file join $root cells ue_channel.spice]]
    set text [read $channel]
    close $channel

    # The netlist holds ue_core's extraction, so the schematic's include goes
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> name]} {
            if {$name eq "ue_core.spice"} {
                continue
            }
            set line ".include [file join $root cells $name]"
        }
        lappend lines $line
    }
    set channel [open [file join $dir dut.spice] w]
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel [join $lines \n]
    close $channel
    return ue_channel
}

# The model with its parameters, under the pins of ue_channel
proc run::model_dut {params dir} {
    set names {
        n_ut v_ph i_ref c_ph vdda theta_on theta_off edge_gain t_edge t_k w_on w_off
        x_peak y_peak y_th t_clear y_dip t_y_rec i_r
    }
    set values {}
    foreach name $names {
        if {![dict exists $params $name]} {
            error "no model parameter $name"
        }
        set model_name [expr {$name eq "vdda" ? "vdda_ref" : $name}]
        lappend values "+ $model_name=[dict get $params $name]"
    }
    set pins "VDDA VSSA PD IREF PHA PHB PHC RST_PR EN_DET MR ML SR SL"
    set channel [open [file join $dir dut.spice] w]
    puts $channel ".subckt ue_channel_model $pins"
    puts $channel "Nchannel $pins ue_channel_va_params"
    puts $channel ".model ue_channel_va_params ue_channel_va"
    puts $channel [join $values \n]
    puts $channel ".ends ue_channel_model"
    close $channel
    return ue_channel_model
}

# Two edges, bright then dark, moving to one side: the deck and its edge list in dir
proc run::edges_deck {dir channel scene side} {
    variable root
    set template [open [file join $root model edges.sp]]
    set text [read $template]
    close $template
    set pins [dict get {R "pha phb phc" L "phc phb pha"} $side]
    set map [list @HEADER@ $::env(SIGNOFF_HEADER) @LIB@ [file join $root benches lib bench.spice] \
            @DUT@ [file join $dir dut.spice] @CHANNEL@ $channel @PINS@ $pins]
    foreach key {ibg transit te1 te2 tstop tstep tmax} {
        lappend map @[string toupper $key]@ [dict get $scene $key]
    }
    set deck [open [file join $dir edges.sp] w]
    puts -nonewline $deck [string map $map $text]
    close $deck

    set edges [open [file join $dir edges.dat] w]
    puts $edges "[dict get $scene te1] $side bright"
    puts $edges "[dict get $scene te2] $side dark"
    close $edges
}

# Two edges at transit and ibg, each given spacing to clear. The photodiodes'
# first ramp, a fifth of the transit from time zero, ends before the first edge.
proc run::scene {transit ibg spacing} {
    set start [expr {max(0.3e-3, $transit / 5 + 0.1e-3)}]
    set scene [dict create ibg $ibg transit $transit te1 $start te2 [expr {$start + $spacing}] \
            tstop [expr {$start + 2 * $spacing}] tstep [expr {$transit / 200}] \
            tmax [expr {min($transit / 100, 10e-6)}]]
    dict map {key value} $scene {format %.6g $value}
}

# The four edges (right bright, right dark, left bright, left dark) as two runs,
# in dir/R and dir/L; dut is a command that writes a folder's channel and names it
proc run::four_edges {dir dut scene} {
    set pipes {}
    foreach side {R L} {
        set folder [file join $dir $side]
        file mkdir $folder
        edges_deck $folder [{*}$dut $folder] $scene $side
        lappend pipes $folder [start $folder edges.sp]
    }
    return $pipes
}

# Wait for the two runs and score them: the four edges' table rows, in order
proc run::four_scores {pipes vddd} {
    foreach {folder pipe} $pipes {
        finish $folder $pipe
    }
    set rows {}
    set number 0
    foreach {folder pipe} $pipes {
        foreach row [score $folder $vddd] {
            lset row 0 [incr number]
            lappend rows $row
        }
    }
    return $rows
}

# Start ngspice on a deck in its folder; returns the open pipe
proc run::start {dir deck} {
    spiceinit $dir
    open [list |sh -c "cd '$dir' && exec ngspice -b '$deck' > run.log 2>&1"] r
}

# Wait for a run, and fail where ngspice did
proc run::finish {dir pipe} {
    read $pipe
    if {[catch {close $pipe} message]} {
        error "ngspice failed in $dir: [tail $dir]"
    }
    if {[catch {params::check_log [file join $dir run.log]} message]} {
        error "ngspice in $dir: $message"
    }
    if {![file exists [file join $dir chan.dat]]} {
        error "ngspice in $dir wrote no chan.dat"
    }
}

proc run::tail {dir} {
    set log [open [file join $dir run.log]]
    set lines [split [string trim [read $log]] \n]
    close $log
    join [lrange $lines end-5 end] \n
}

# Score a finished four-edge run; returns the edge table's rows
proc run::score {dir vddd} {
    variable root
    exec tclsh [file join $root meas direction.tcl] --data [file join $dir chan.dat] \
        --edges [file join $dir edges.dat] --right v(mr) --left v(ml) --single \
        --null "" --vddd $vddd --table [file join $dir table.txt] > [file join $dir score.log]
    set channel [open [file join $dir table.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    return $rows
}
