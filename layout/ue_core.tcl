# ue_core layout: kit generators on a fixed track plan, run by `make layout`

set out build/layout
file mkdir $out
drc off
snap internal
units microns

# Plan, in um
array set pitch {sdN 0.7 gN 0.7 sdP 0.7 gP 0.7 capLo 1.0 capHi 1.0}
set spine_pitch 1.2
set gap 0.4
set unit_w 6.28
set col_pitch [expr {$unit_w + 1.8}]

# Devices of each subcircuit from its schematic: name type w l D G S
proc read_devices {sub} {
    set devices {}
    set file [open cells/$sub.spice]
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^XM(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np])mos\s+w=([\d.]+)u\s+l=([\d.]+)u} \
                $line -> name d g s type w l]} {
            lappend devices [string tolower $name] $type $w $l $d $g $s
        }
    }
    close $file
    return $devices
}
foreach sub {ondet offdet corr} { set template($sub) [read_devices ue_$sub] }

# The ON detector's single small capacitor, beside the array
set file [open cells/ue_ondet.spice]
if {![regexp -line {^XC(?!1)\w*\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u} [read $file] -> k_top k_bottom k_w]} {
    error "no small capacitor in ue_ondet"
}
close $file

# Instances as in cells/ue_core.spice, and their mirror partners
array set instance {
    on_ab {ondet E E_AB X X_AB K K_AB CLR K_BC}
    on_bc {ondet E E_BC X X_BC K K_BC CLR K_AB}
    off_ab {offdet EB EB_AB Y Y_AB}
    off_bc {offdet EB EB_BC Y Y_BC}
    corr_r {corr X X_BC Y Y_AB M M_R S SR MR MR}
    corr_l {corr X X_AB Y Y_BC M M_L S SL MR ML}
}
set globals {VDDA VSSA VBN_ON VBN_OFF EN VBP_M}
set partner {corr_r corr_l off_ab off_bc on_ab on_bc corr_l corr_r off_bc off_ab on_bc on_ab}

# Left halves of the rows, left to right; the right halves are their mirror
# Each pulse stays at its own end, under its delay capacitor: the other
# location's clear stack sits with the pulse gate. The two ON sinks meet at the axis,
# with the OFF sinks beside them.
set row_n {
    tap on_ab.ds1 on_ab.ds2 tap on_ab.dn on_ab.nan on_ab.nbn on_ab.kn on_bc.clr3 on_bc.clr2
    on_bc.clr1 on_ab.pass2 on_ab.pass1 off_ab.pass2 off_ab.pass1 tap corr_r.inn corr_r.x1 corr_r.x2
    corr_r.x3 corr_r.x4 corr_r.y1 corr_r.bleed corr_r.y2 corr_r.y3 tap off_ab.sink tap on_ab.sink
    on_ab.foot
}
set row_p {
    tap on_ab.dp on_ab.df on_ab.nap on_ab.nbp on_ab.kp on_ab.charge tap on_ab.feed on_ab.up tap off_ab.up off_ab.feed
    tap corr_r.inp corr_r.starve corr_r.hold corr_r.load tap
}

# Bus order under and over the capacitor array: VSSA shields between the
# memory nodes, and each OFF node beside its own input
set bus_order {VSSA X_AB VSSA X_BC VSSA Y_AB EB_AB VSSA Y_BC EB_BC}

# Capacitor array: two rows of 60 fF units, the upper row the lower one turned
# about the centre, dummy columns at both ends
set cap_row {A B C D A B A B C D A B A B C D}
array set cap_net {A {X_AB VSSA} B {X_BC VSSA} C {Y_AB EB_AB} D {Y_BC EB_BC} dummy {VSSA VSSA}}

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc layer_bbox {layer x1 y1 x2 y2} {
    select clear
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    return [select bbox]
}

# One cell per device size, drawn by the kit's generator; returns the cell,
# its half width and the via1 centres of the left contact, gate and right contact
# The generator's own vias sit too close on 0.15 um devices (M1.b, V1.b), so we
# draw it without them and put each via1 on a stretch of Metal1 away from the gate.
proc device_cell {type w l} {
    global cell_info
    set name [string map {. p} ue_${type}mos_w${w}_l${l}]
    if {[info exists cell_info($name)]} { return $cell_info($name) }
    load $name -quiet
    box values 0 0 0 0
    set generator [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] \
        [list w $w l $l topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    select top cell
    lassign [box values] x1 y1 x2 y2

    lassign [layer_bbox pc -0.01 -5 0.01 5] gx1 gy1 gx2 gy2
    rect m1 -0.13 $gy1 0.13 [expr {$gy2 + 0.4}]
    set gate [list 0 [expr {$gy2 + 0.25}]]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set ends {}
    foreach {lo hi} {-50 -0.01 0.01 50} {
        lassign [layer_bbox $contact $lo -5 $hi $gy1] cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2.0}]
        rect m1 [expr {$cx - 0.13}] [expr {$cy1 - 0.4}] [expr {$cx + 0.13}] $cy2
        lappend ends [list $cx [expr {$cy1 - 0.25}]]
    }
    foreach at [concat [list $gate] $ends] {
        lassign $at x y
        square via1 $x $y 0.2
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    set cell_info($name) [list $name [expr {max(-$x1, $x2)}] [lindex $ends 0] $gate [lindex $ends 1]]
    load ue_core -quiet
    return $cell_info($name)
}

proc cap_cell {w} {
    set name [string map {. p} ue_cmim_w$w]
    load $name -quiet
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $w doports 0]]
    load ue_core -quiet
    return $name
}

proc net_of {inst formal} {
    global instance globals
    set map [lrange $instance($inst) 1 end]
    if {[dict exists $map $formal]} { return [dict get $map $formal] }
    if {$formal in $globals} { return $formal }
    return $inst/$formal
}

# Row items as {type w l left-net gate-net right-net}, or tap
proc row_items {names mirrored} {
    global template instance partner
    set items {}
    foreach item $names {
        if {$item eq "tap"} { lappend items tap; continue }
        lassign [split $item .] inst dev
        if {$mirrored} { set inst [dict get $partner $inst] }
        set sub [lindex $instance($inst) 0]
        set at [lsearch -exact $template($sub) $dev]
        lassign [lrange $template($sub) $at+1 $at+6] type w l d g s
        set nets [list [net_of $inst $d] [net_of $inst $g] [net_of $inst $s]]
        if {$mirrored} { set nets [lreverse $nets] }
        lappend items [list $type $w $l {*}$nets]
    }
    return $items
}

# Place a row mirrored about x = 0: returns {placements terminals}
# Terminals are {net x dy channel}, dy from the row's origin.
proc place_row {names kind} {
    global gap
    set left_items [row_items $names 0]
    set right_items [row_items [lreverse $names] 1]
    set tap_half 0.5
    set width 0
    foreach item $left_items {
        if {$item eq "tap"} { set half $tap_half } else {
            set half [lindex [device_cell {*}[lrange $item 0 2]] 1]
        }
        set width [expr {$width + 2 * $half + $gap}]
    }
    set x [expr {-$width - $gap / 2.0}]
    set placed {}
    set terminals {}
    set supply [expr {$kind eq "n" ? "VSSA" : "VDDA"}]
    foreach item [concat $left_items $right_items] {
        if {$item eq "tap"} {
            set cx [expr {$x + $gap + $tap_half}]
            lappend placed [list tap $cx]
            lappend terminals [list $supply $cx 0 sd]
            set x [expr {$cx + $tap_half}]
            continue
        }
        lassign $item type w l dnet gnet snet
        lassign [device_cell $type $w $l] cell half left gate right
        set cx [expr {$x + $gap + $half}]
        lappend placed [list $cell $cx]
        lappend terminals [list $dnet [expr {$cx + [lindex $left 0]}] [lindex $left 1] sd]
        lappend terminals [list $gnet [expr {$cx + [lindex $gate 0]}] [lindex $gate 1] g]
        lappend terminals [list $snet [expr {$cx + [lindex $right 0]}] [lindex $right 1] sd]
        set x [expr {$cx + $half}]
    }
    return [list $placed $terminals]
}

# Left-edge packing of segments into tracks
proc pack {segments} {
    set ends {}
    set packed {}
    foreach seg [lsort -real -index 1 $segments] {
        lassign $seg net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.6 > $lo} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        lappend packed [list $net $lo $hi $t]
    }
    return [list [llength $ends] $packed]
}

# Capacitor buses in bus_order, full width, then the rest packed after them
proc bus {segments} {
    global bus_order
    set lo 1e9; set hi -1e9
    foreach seg $segments {
        if {[lindex $seg 0] in $bus_order} {
            set lo [expr {min($lo, [lindex $seg 1])}]
            set hi [expr {max($hi, [lindex $seg 2])}]
        }
    }
    set placed {}
    set t 0
    foreach net $bus_order {
        if {[lsearch -exact -index 0 $segments $net] < 0} { continue }
        lappend placed [list $net $lo $hi $t]
        incr t
    }
    set rest {}
    foreach seg $segments {
        if {[lindex $seg 0] ni $bus_order} { lappend rest $seg }
    }
    lassign [pack $rest] count packed
    foreach seg $packed { lappend placed [lreplace $seg 3 3 [expr {[lindex $seg 3] + $t}]] }
    return [list [expr {$t + $count}] $placed]
}

# Draw
load ue_core -quiet
set unit_cell [cap_cell $unit_w]
set k_cell [cap_cell $k_w]

lassign [place_row $row_n n] placed_n terminals_n
lassign [place_row $row_p p] placed_p terminals_p

# Every device of the schematic placed once
set drawn {}
foreach item [concat $row_n $row_p] {
    if {$item eq "tap"} { continue }
    lassign [split $item .] inst dev
    lappend drawn $inst.$dev [dict get $partner $inst].$dev
}
foreach inst [array names instance] {
    foreach {dev type w l d g s} $template([lindex $instance($inst) 0]) {
        if {[llength [lsearch -all -exact $drawn $inst.$dev]] != 1} { error "$inst.$dev is not placed once" }
    }
}
if {[llength $drawn] != [llength [lsort -unique $drawn]]} { error "a device is placed twice" }

# Memory capacitors in as many units as the schematics give
foreach {sub key} {ue_ondet A ue_offdet C} {
    set file [open cells/$sub.spice]
    set given [regexp -all -line "^XC1\\w* .*cap_cmim w=${unit_w}u l=${unit_w}u" [read $file]]
    close $file
    if {$given != 2 * [llength [lsearch -all $cap_row $key]]} { error "$sub has $given units" }
}

# Terminals by channel: {net x y-or-dy}
set term {}
foreach t $terminals_n { lassign $t net x dy ch; dict lappend term ${ch}N [list $net $x $dy] }
foreach t $terminals_p { lassign $t net x dy ch; dict lappend term ${ch}P [list $net $x $dy] }

# Capacitor units: {cell xc row top-net bottom-net}
set units {}
set columns [expr {[llength $cap_row] + 2}]
for {set row 0} {$row < 2} {incr row} {
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {($c - ($columns - 1) / 2.0) * $col_pitch}]
        if {$c == 0 || $c == $columns - 1} {
            set key dummy
        } elseif {$row == 0} {
            set key [lindex $cap_row [expr {$c - 1}]]
        } else {
            set key [lindex $cap_row end-[expr {$c - 1}]]
        }
        lappend units [list $unit_cell $unit_w $xc $row {*}$cap_net($key)]
    }
}
set k_x [expr {($columns - 1) / 2.0 * $col_pitch + $unit_w / 2.0 + $k_w / 2.0 + 2.4}]
lappend units [list $k_cell $k_w -$k_x 0 [net_of on_ab $k_top] [net_of on_ab $k_bottom]]
lappend units [list $k_cell $k_w $k_x 0 [net_of on_bc $k_top] [net_of on_bc $k_bottom]]

# Tab stubs of each unit, the top plate's right of centre, the bottom plate's at the left edge
set cap_stub_x {}
foreach u $units {
    lassign $u cell w xc row top bottom
    set ch [expr {$row == 0 ? "capLo" : "capHi"}]
    set bot_x [expr {$xc - $w / 2.0}]
    set top_x [expr {$xc + 1.12}]
    dict lappend term $ch [list $top $top_x 0] [list $bottom $bot_x 0]
    lappend cap_stub_x $top_x $bot_x
}

# Spines on metal4 for nets in more than one channel, each at a free slot
# near the mean of its terminals and clear of the capacitor stubs
set channels {sdN gN sdP gP capLo capHi}
set spine {}
set used {}
set nets_in {}
foreach ch $channels {
    foreach t [dict get $term $ch] { dict set nets_in [lindex $t 0] $ch 1 }
}
foreach net [lsort [dict keys $nets_in]] {
    if {[dict size [dict get $nets_in $net]] < 2} { continue }
    set sum 0.0; set n 0
    foreach ch $channels {
        foreach t [dict get $term $ch] {
            if {[lindex $t 0] eq $net} { set sum [expr {$sum + [lindex $t 1]}]; incr n }
        }
    }
    set want [expr {round($sum / $n / $spine_pitch)}]
    for {set k 0} {1} {incr k} {
        set slot [expr {($want + ($k % 2 ? ($k + 1) / 2 : -$k / 2)) * $spine_pitch + 0.3}]
        if {$slot in $used} { continue }
        set clear 1
        foreach sx $cap_stub_x { if {abs($sx - $slot) < 0.75} { set clear 0; break } }
        if {$clear} { break }
    }
    lappend used $slot
    dict set spine $net $slot
}

# One segment a net in each channel, packed into tracks
array set tracks {}
foreach ch $channels {
    set spans {}
    foreach t [dict get $term $ch] {
        lassign $t net x
        if {![dict exists $spans $net]} { dict set spans $net [list $x $x] }
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    set segments {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {[dict exists $spine $net]} {
            set sx [dict get $spine $net]
            set lo [expr {min($lo, $sx)}]
            set hi [expr {max($hi, $sx)}]
        }
        if {$hi - $lo < 1.0} { set lo [expr {$lo - 0.5}]; set hi [expr {$hi + 0.5}] }
        lappend segments [list $net [expr {$lo - 0.2}] [expr {$hi + 0.2}]]
    }
    if {$ch in {capLo capHi}} {
        set tracks($ch) [bus $segments]
    } else {
        set tracks($ch) [pack $segments]
    }
}

# Heights, bottom to top
proc span {ch} { global tracks pitch; return [expr {([lindex $tracks($ch) 0] - 1) * $pitch($ch)}] }
set base(sdN) 0.0
set y_n [expr {[span sdN] + 1.2}]
set base(gN) [expr {$y_n + 1.2}]
set base(sdP) [expr {$base(gN) + [span gN] + 1.2}]
set y_p [expr {$base(sdP) + [span sdP] + 1.4}]
set base(gP) [expr {$y_p + 1.2}]
set base(capLo) [expr {$base(gP) + [span gP] + 1.2}]
set edge0 [expr {$base(capLo) + [span capLo] + 2.2}]
set edge1 [expr {$edge0 + 4 * ($unit_w / 2.0 + 0.6) + 0.6}]
set base(capHi) [expr {$edge1 + 2.2}]
set row_y(N) $y_n
set row_y(P) $y_p

proc track_y {ch net} {
    global tracks base pitch
    foreach seg [lindex $tracks($ch) 1] {
        if {[lindex $seg 0] eq $net} { return [expr {$base($ch) + [lindex $seg 3] * $pitch($ch)}] }
    }
    error "no track for $net in $ch"
}

# Devices and taps
foreach {placed y} [list $placed_n $y_n $placed_p $y_p] kind {n p} {
    foreach p $placed {
        lassign $p cell cx
        if {$cell eq "tap"} {
            set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
            set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
            rect $diff [expr {$cx - 0.5}] [expr {$y - 0.5}] [expr {$cx + 0.5}] [expr {$y + 0.5}]
            square $cont $cx $y 0.5
            square m1 $cx $y 0.6
            square via1 $cx $y 0.2
            continue
        }
        box values [snap $cx]um [snap $y]um [snap $cx]um [snap $y]um
        getcell $cell child 0 0
    }
}
set xs {}
foreach p $placed_p { lappend xs [lindex $p 1] }
rect nwell [expr {[tcl::mathfunc::min {*}$xs] - 6.5}] [expr {$y_p - 1.1}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 6.5}] [expr {$y_p + 1.0}]

# Capacitor units and their tabs
foreach u $units {
    lassign $u cell w xc row top bottom
    set half [expr {$w / 2.0 + 0.6}]
    if {$row == 0} {
        set edge $edge0; set dir -1; set yc [expr {$edge0 + $half}]
    } else {
        set edge $edge1; set dir 1; set yc [expr {$edge1 - $half}]
    }
    box values [snap $xc]um [snap $yc]um [snap $xc]um [snap $yc]um
    getcell $cell child 0 0
    set via_y [expr {$edge + $dir * 1.42}]
    set plate [expr {$yc + $dir * ($w / 2.0 - 0.7)}]
    rect m6 [expr {$xc + 0.3}] $plate [expr {$xc + 1.94}] [expr {$edge + $dir * 2.24}]
    square via5 [expr {$xc + 1.12}] $via_y 0.62
    square via4 [expr {$xc + 1.12}] $via_y 0.2
    set bx [expr {$xc - $half + 0.6}]
    rect m5 [expr {$xc - $half}] [expr {$edge - $dir * 0.5}] [expr {$xc - $half + 1.2}] [expr {$edge + $dir * 1.72}]
    square via4 $bx $via_y 0.2
    set ch [expr {$row == 0 ? "capLo" : "capHi"}]
    foreach x [list [expr {$xc + 1.12}] $bx] net [list $top $bottom] {
        set ty [track_y $ch $net]
        rect m4 [expr {$x - 0.15}] [expr {$via_y - $dir * 0.15}] [expr {$x + 0.15}] [expr {$ty + $dir * 0.15}]
        square via3 $x $ty 0.2
    }
}

# Stubs from device and tap contacts to their tracks
foreach ch {sdN gN sdP gP} {
    set y0 $row_y([string index $ch end])
    foreach t [dict get $term $ch] {
        lassign $t net x dy
        set yv [expr {$y0 + $dy}]
        set ty [track_y $ch $net]
        set s [expr {$ty < $yv ? -0.15 : 0.15}]
        rect m2 [expr {$x - 0.1}] [expr {$yv - $s}] [expr {$x + 0.1}] [expr {$ty + $s}]
        square via2 $x $ty 0.2
    }
}

# Tracks
foreach ch $channels {
    foreach seg [lindex $tracks($ch) 1] {
        lassign $seg net lo hi t
        set ty [expr {$base($ch) + $t * $pitch($ch)}]
        rect m3 $lo [expr {$ty - 0.1}] $hi [expr {$ty + 0.1}]
    }
}

# Spines
dict for {net sx} $spine {
    set ys {}
    foreach ch $channels {
        foreach seg [lindex $tracks($ch) 1] {
            lassign $seg name lo hi t
            if {$name ne $net} { continue }
            set ty [expr {$base($ch) + $t * $pitch($ch)}]
            lappend ys $ty
            square via3 $sx $ty 0.2
        }
    }
    rect m4 [expr {$sx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$sx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Labels on metal3: ports in order, then inner nets
set ports {E_AB EB_AB E_BC EB_BC M_R M_L MR ML SR SL EN VBN_ON VBN_OFF VBP_M VDDA VSSA}
set inner {X_AB X_BC Y_AB Y_BC K_AB K_BC}
set index 0
foreach net [concat $ports $inner] {
    set found 0
    foreach ch $channels {
        foreach seg [lindex $tracks($ch) 1] {
            lassign $seg name lo hi t
            if {$name ne $net} { continue }
            set x [snap [expr {$lo + 0.05}]]
            set y [snap [expr {$base($ch) + $t * $pitch($ch)}]]
            box values ${x}um ${y}um ${x}um ${y}um
            label $net c metal3
            if {$net in $ports} {
                select clear
                select area label
                port make [incr index]
            }
            set found 1
            break
        }
        if {$found} { break }
    }
    if {!$found} { error "no track to label $net" }
}

select top cell
puts "ue_core bbox [box values]"
gds write $out/ue_core.gds
quit -noprompt
