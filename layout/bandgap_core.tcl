set out $env(LAYOUT_GDS)
drc off
cellname rename (UNNAMED) bandgap_core
load bandgap_core
units internal
snap internal

set ports {VDD VSS gp g1 g2 vcp vcn ve1 vn r1 ve2 r2_drive r2_base iout}
# inner nets that benches probe, labelled so that a faulty layout still names them
set probes {ve0}

# pitches in um
set resistor_pitch 2.0
set copy_pitch 13.0
set replica_pitch 1.6
set pnp_pitch 6.44
set track_pitch 0.9
set spine_pitch 1.0

proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# device cells

proc device {name args} {
    box values 0 0 0 0
    magic::gencell sky130::$name proto {*}$args
    set cell [instance list celldef proto]
    select cell proto
    delete
    select clear
    return $cell
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

set cells(resistor) [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 42 guard 0]
set cells(copy) [device sky130_fd_pr__pfet_01v8 w 30 l 10 nf 1 guard 0]
set cells(copy_wide) [device sky130_fd_pr__pfet_01v8 w 48 l 10 nf 1 guard 0]
set cells(cascode) [device sky130_fd_pr__pfet_01v8 w 15 l 1 nf 1 guard 0]
set cells(cascode_wide) [device sky130_fd_pr__pfet_01v8 w 24 l 1 nf 1 guard 0]
set cells(sink) [device sky130_fd_pr__nfet_01v8 w 24 l 12 nf 1 guard 0]
set cells(sink_cascode) [device sky130_fd_pr__nfet_01v8 w 24 l 1 nf 1 guard 0]
set cells(replica) [device sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.5 nf 1 guard 0]
set cells(pnp) [device sky130_fd_pr__pnp_05v5_W3p40L3p40]

# width, length, gate contact offset beyond the channel
set sizes(copy) {30 10 0.32 p}
set sizes(copy_wide) {48 10 0.32 p}
set sizes(cascode) {15 1 0.32 p}
set sizes(cascode_wide) {24 1 0.32 p}
set sizes(sink) {24 12 0.275 n}
set sizes(sink_cascode) {24 1 0.275 n}
set sizes(replica) {0.42 0.5 0.275 n}

# symmetric interleave: half of each group spread evenly, the odd units in the middle, then the mirror

proc spread {names counts} {
    set total 0
    foreach n $counts { incr total $n }
    set placed [lrepeat [llength $counts] 0]
    set sequence {}
    for {set k 0} {$k < $total} {incr k} {
        set best -1
        set lead -1e9
        foreach name $names n $counts p $placed i [lsearch -all $names *] {
            if {$n == 0 || $p >= $n} continue
            set due [expr {($k + 1.0) * $n / $total - $p}]
            if {$due > $lead + 1e-9} { set lead $due; set best $i }
        }
        lappend sequence [lindex $names $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $sequence
}

proc interleave {groups} {
    set names {}
    set halves {}
    set middle {}
    foreach {name count} $groups {
        lappend names $name
        lappend halves [expr {$count / 2}]
        if {$count % 2} { lappend middle $name }
    }
    set half [spread $names $halves]
    return [concat $half $middle [lreverse $half]]
}

# terminals: x y net direction. a terminal is a via1 on the device's metal1 that rises on
# metal2 to the channel above its row or falls on metal4 to the channel below, so rising and
# falling stubs never meet. channels hold metal3 tracks, and nets that reach more than one
# channel, and the ports, run on metal4 spines left of the rows.

set terminals {}

proc terminal {x y net dir} {
    global terminals row_index
    lappend terminals [list [grid $x] [grid $y] $net $dir $row_index]
}

# resistor row: chains {name units first_net last_net}, two shorted dummies at each end

proc resistor_row {y chains} {
    global cells resistor_pitch
    set groups {}
    foreach chain $chains { lappend groups [lindex $chain 0] [lindex $chain 1] }
    set sequence [concat {dummy dummy} [interleave $groups] {dummy dummy}]
    foreach chain $chains { set unit([lindex $chain 0]) 0 }
    set x [expr {$resistor_pitch / 2.0}]
    foreach name $sequence {
        if {$name eq "dummy"} {
            set top VSS
            set bottom VSS
        } else {
            set chain [lsearch -inline -index 0 $chains $name]
            lassign $chain - n first last
            set k $unit($name)
            incr unit($name)
            set next [expr {$k == $n - 1 ? $last : "$name.$k"}]
            set previous [expr {$k == 0 ? $first : "$name.[expr {$k - 1}]"}]
            if {$k % 2 == 0} {
                set top $previous
                set bottom $next
            } else {
                set top $next
                set bottom $previous
            }
        }
        if {$y ne ""} { place $cells(resistor) $x $y }
        terminal $x 22.4 $top up
        terminal $x -22.4 $bottom down
        set x [expr {$x + $resistor_pitch}]
    }
    return {23.4 -23.9}
}

# strip of substrate or well taps along a row, tied up to net

proc tap_strip {y x1 x2 yt type net xs {fingers {}} {low 0}} {
    if {$type eq "p"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    if {$y ne ""} {
        set yy [expr {$y + $yt}]
        rect $diffusion $x1 [expr {$yy - 0.3}] $x2 [expr {$yy + 0.3}]
        rect $contact [expr {$x1 + 0.2}] [expr {$yy - 0.1}] [expr {$x2 - 0.2}] [expr {$yy + 0.1}]
        rect locali [expr {$x1 + 0.1}] [expr {$yy - 0.1}] [expr {$x2 - 0.1}] [expr {$yy + 0.1}]
        # fingers between the units keep every diffusion within the latch-up distance of a tap
        foreach x $fingers {
            rect $diffusion [expr {$x - 0.3}] [expr {$y + $low}] [expr {$x + 0.3}] $yy
            rect $contact [expr {$x - 0.1}] [expr {$y + $low + 0.2}] [expr {$x + 0.1}] [expr {$yy - 0.1}]
            rect locali [expr {$x - 0.1}] [expr {$y + $low + 0.1}] [expr {$x + 0.1}] $yy
        }
        foreach x $xs {
            square viali $x $yy 0.1
            rect metal1 [expr {$x - 0.16}] [expr {$yy - 0.16}] [expr {$x + 0.16}] [expr {$yy + 0.66}]
        }
    }
    foreach x $xs { terminal $x [expr {$yt + 0.5}] $net up }
}

# transistor row: units {kind source gate drain}, each unit in the same orientation

proc transistor_row {y units {pitch ""}} {
    global cells sizes copy_pitch
    if {$pitch eq ""} { set pitch $copy_pitch }
    set x [expr {$pitch / 2.0}]
    set high 0
    foreach unit $units {
        lassign $unit kind source gate drain
        lassign $sizes($kind) w l offset type
        set high [expr {max($high, $w / 2.0 + $offset)}]
        if {$y ne ""} { place $cells($kind) $x $y }
        set side [expr {$l / 2.0 + 0.145}]
        set reach [expr {$w > 1 ? $w / 2.0 - 0.2 : 0.05}]
        if {$kind eq "replica"} {
            terminal [expr {$x - $side}] [expr {-$reach}] $source down
        } else {
            terminal [expr {$x - $side}] $reach $source up
        }
        terminal $x [expr {$w / 2.0 + $offset}] $gate up
        terminal [expr {$x + $side}] [expr {-$reach}] $drain down
        set x [expr {$x + $pitch}]
    }
    set width [expr {$x - $pitch / 2.0}]
    set yt [expr {$high + 1.0}]
    set net [expr {$type eq "p" ? "VDD" : "VSS"}]
    set step [expr {$kind eq "replica" ? 8 : 1}]
    set taps {}
    set fingers {}
    for {set k 0} {$k <= [llength $units]} {incr k $step} { lappend taps [expr {$k * $pitch}] }
    if {$kind ne "replica"} { set fingers $taps }
    tap_strip $y -0.3 [expr {$width + 0.3}] $yt $type $net $taps $fingers [expr {-$high + 0.3}]
    if {$type eq "p" && $y ne ""} {
        rect nwell -0.9 [expr {$y - $high - 0.6}] [expr {$width + 0.9}] [expr {$y + $yt + 0.5}]
    }
    return [list [expr {$yt + 1.0}] [expr {-$high - 1.6}]]
}

# pnp array, 8 x 8 at the kit's step: Q1 at the centre, Q0 around it, Q2 and dummies on the ring

proc pnp_net {row column} {
    set unit [list $row $column]
    if {$unit in {{3 3} {3 4} {4 3} {4 4}}} { return ve1 }
    if {$row >= 1 && $row <= 6 && $column >= 1 && $column <= 6} { return ve0 }
    if {$unit in {{0 3} {7 4} {4 0} {3 7}}} { return ve2 }
    return dummy
}

proc pnp_array {y} {
    global cells pnp_pitch
    set offsets {ve0 -1.0 ve1 0.0 ve2 1.0}
    set top [expr {7 * $pnp_pitch + 6.7}]
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set x [expr {$column * $pnp_pitch}]
            set ybase [expr {$row * $pnp_pitch - $top}]
            set net [pnp_net $row $column]
            if {$y ne ""} {
                place $cells(pnp) $x [expr {$y + $ybase}]
                # base to the collector ring, and a dummy's emitter to its base
                set yb [expr {$y + $ybase + 3.2}]
                rect locali [expr {$x + 0.45}] $yb [expr {$x + 1.25}] [expr {$yb + 0.3}]
                rect locali [expr {$x + 5.45}] $yb [expr {$x + 6.25}] [expr {$yb + 0.3}]
                if {$net eq "dummy"} { rect locali [expr {$x + 1.2}] $yb [expr {$x + 1.9}] [expr {$yb + 0.3}] }
            }
            if {$net ne "dummy"} {
                terminal [expr {$x + 3.35 + [dict get $offsets $net]}] [expr {$ybase + 3.35}] $net up
            }
        }
    }
    set taps {}
    for {set column 0} {$column < 8} {incr column} { lappend taps [expr {$column * $pnp_pitch + 5.7}] }
    tap_strip $y 0.0 [expr {$top}] 1.5 n VSS $taps
    return [list 3.0 [expr {-$top - 0.5}]]
}

# the rows

proc copy_rows {groups main_kind cascode_kind cascode_gate dummy_net} {
    set counts {}
    foreach group $groups { lappend counts [lindex $group 0] [lindex $group 1] }
    set pattern [concat dummy [interleave $counts] dummy]
    set main {}
    set cascode {}
    foreach name $pattern {
        if {$name eq "dummy"} {
            lappend main [list $main_kind $dummy_net $dummy_net $dummy_net]
            lappend cascode [list $cascode_kind $dummy_net $dummy_net $dummy_net]
            continue
        }
        lassign [lsearch -inline -index 0 $groups $name] - - source gate drain output
        lappend main [list $main_kind $source $gate $drain]
        lappend cascode [list $cascode_kind $drain $cascode_gate $output]
    }
    return [list $main $cascode]
}

# group: name units source gate drain cascode_drain
lassign [copy_rows {
    {MP0 7 sp0 gp dq0 vn} {MP1 14 sp1 gp dq1 ve1} {MP2 11 sp2 gp dq2p ve2} {MPM 6 spm gp dpm iout}
} copy cascode vcp VDD] gp_main gp_cascode
lassign [copy_rows {
    {MG1O 18 s1o g1 dio iout} {MG1Q 5 s1q g1 dq2i ve2} {MG1R 5 s1r g1 dr1 r1}
} copy_wide cascode_wide vcp VDD] g1_main g1_cascode
lassign [copy_rows {
    {MG2R 10 s2r g2 dr2 r2_drive} {MG2S 10 s2s g2 ds2 nd}
} copy_wide cascode_wide vcp VDD] g2_main g2_cascode
# the sink: cascode above, drain up in both rows
lassign [copy_rows {
    {MN 5 ns nd sn ns} {MNO 18 nso nd sno nso}
} sink sink_cascode vcn VSS] sink_main sink_cascode
set sink_cascode [lmap unit $sink_cascode {
    lassign $unit kind - gate source
    list $kind [dict get {ns nd nso iout VSS VSS} $source] $gate $source
}]
set replica_units [lrepeat 192 {replica lk VSS r1}]

proc chains {prefix count units first last} {
    set list {}
    foreach letter [lrange {A B C D E F G H} 0 [expr {$count - 1}]] {
        lappend list [list $prefix$letter $units $first $last]
    }
    return $list
}

set rows [list \
    [list resistors [concat [chains RP0 2 24 VDD sp0] [chains RP1 3 18 VDD sp1] [chains RP2 2 15 VDD sp2] [chains RPM 2 28 VDD spm]]] \
    [list transistors $gp_main] \
    [list transistors $gp_cascode] \
    [list resistors [concat [chains RG1O 8 10 VDD s1o] [chains RG1Q 2 9 VDD s1q] [chains RG1R 4 18 VDD s1r]]] \
    [list transistors $g1_main] \
    [list transistors $g1_cascode] \
    [list resistors [concat [chains RG2R 4 24 VDD s2r] [chains RG2S 4 24 VDD s2s]]] \
    [list transistors $g2_main] \
    [list transistors $g2_cascode] \
    [list transistors $sink_cascode 15.0] \
    [list transistors $sink_main 15.0] \
    [list resistors [concat [chains RN 3 27 sn VSS] [chains RNO 4 10 sno VSS]]] \
    [list resistors [concat {{R0 5 vn r0p}} [chains R0P 4 3 r0p ve0] {{R1 30 r1 VSS} {R2 35 r2_base VSS}}]] \
    [list replicas $replica_units] \
    [list pnp {}] \
]

proc build_row {row y} {
    global replica_pitch
    lassign $row kind data pitch
    switch $kind {
        resistors { return [resistor_row $y $data] }
        transistors { return [transistor_row $y $data $pitch] }
        replicas { return [transistor_row $y $data $replica_pitch] }
        pnp { return [pnp_array $y] }
    }
}

# first pass: terminals and heights of the rows

set row_index 0
foreach row $rows {
    lappend extents [build_row $row ""]
    incr row_index
}
set layout_terminals $terminals

# a terminal going up lands in the channel above its row, one going down in the channel below

foreach t $layout_terminals {
    lassign $t x y net dir index
    set channel [expr {$dir eq "up" ? $index : $index + 1}]
    lappend members($channel) [list $x $net $dir]
    dict lappend net_channels $net $channel
}
set spines {}
foreach net [lsort [dict keys $net_channels]] {
    set reached [lsort -unique [dict get $net_channels $net]]
    if {[llength $reached] > 1 || $net in $ports} { lappend spines $net }
}
set spines [concat $ports [lmap net $spines { if {$net in $ports} continue; set net }]]
set index 0
foreach net $spines {
    set spine_x($net) [expr {-2.0 - $index * $spine_pitch}]
    incr index
}

# tracks: each net of a channel on one track, packed from the left

set nchannels [expr {[llength $rows] + 1}]
for {set c 0} {$c < $nchannels} {incr c} {
    set spans [dict create]
    if {![info exists members($c)]} { set members($c) {} }
    foreach m $members($c) {
        lassign $m x net
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        if {[info exists spine_x($net)]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list $spine_x($net) $hi]
        }
    }
    set ends {}
    set order [lsort -real -index 1 [lmap net [dict keys $spans] { list $net [lindex [dict get $spans $net] 0] }]]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] lo hi
        set track -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $lo - 1.0} { set track $k; break }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $hi
        } else {
            lset ends $track $hi
        }
        set track_of($c,$net) $track
        set span_of($c,$net) [list $lo $hi]
    }
    set ntracks($c) [llength $ends]
}

# second pass: rows and channels from the top down

set y 0.0
set terminals {}
set row_index 0
for {set c 0} {$c < $nchannels} {incr c} {
    set channel_top($c) $y
    set y [expr {$y - $ntracks($c) * $track_pitch - 0.6}]
    if {$c == [llength $rows]} break
    lassign [lindex $extents $c] above below
    set y [expr {$y - $above}]
    set row_y($c) $y
    set row_index $c
    build_row [lindex $rows $c] $y
    set y [expr {$y + $below}]
}
set bottom $y

proc track_y {c net} {
    global channel_top track_of track_pitch
    return [expr {$channel_top($c) - 0.5 - $track_of($c,$net) * $track_pitch}]
}

foreach key [array names track_of] {
    lassign [split $key ,] c net
    lassign $span_of($c,$net) lo hi
    set yt [track_y $c $net]
    rect metal3 [expr {$lo - 0.25}] [expr {$yt - 0.2}] [expr {$hi + 0.25}] [expr {$yt + 0.2}]
    if {[info exists spine_x($net)]} {
        square via3 $spine_x($net) $yt 0.16
        lappend spine_ys($net) $yt
    }
}

foreach t $terminals {
    lassign $t x y net dir index
    set y [expr {$row_y($index) + $y}]
    square via1 $x $y 0.13
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    if {$dir eq "up"} {
        set yt [track_y $index $net]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.2}]
        rect metal2 [expr {$x - 0.15}] [expr {$yt - 0.2}] [expr {$x + 0.15}] [expr {$yt + 0.2}]
        square via2 $x $yt 0.15
        rect metal3 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
    } else {
        set yt [track_y [expr {$index + 1}] $net]
        rect metal2 [expr {$x - 0.13}] [expr {$y + 0.16}] [expr {$x + 0.13}] [expr {$y - 0.8}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.8}] [expr {$x + 0.15}] [expr {$y - 0.4}]
        square via2 $x [expr {$y - 0.6}] 0.15
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y - 1.4}]
        square via3 $x [expr {$y - 1.2}] 0.16
        rect metal4 [expr {$x - 0.17}] [expr {$y - 1.03}] [expr {$x + 0.17}] [expr {$yt - 0.17}]
        square via3 $x $yt 0.16
    }
}

foreach net $spines {
    set ys [lsort -real $spine_ys($net)]
    set x $spine_x($net)
    rect metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.4}]
    if {$net in $ports || $net in $probes} {
        set yl [lindex $ys end]
        box values [grid [expr {$x - 0.2}]]um [grid [expr {$yl - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$yl + 0.2}]]um
        label $net c metal4
    }
}

set index 1
foreach net $ports {
    select clear
    findlabel $net
    port make $index
    incr index
}

select top cell
puts "bandgap_core: [box width] x [box height], [llength $terminals] terminals, [llength $spines] spines"
gds write $out
quit -noprompt
