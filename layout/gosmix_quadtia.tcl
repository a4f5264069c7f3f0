units microns
snap internal
load gosmix_quadtia

proc snap5 {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a pin is an m3 landing at (x, y) that a vertical m4 stub joins to its net's trunk
set pins {}
proc pin {net x y side {width 0.3} {landing m3}} {
    lappend ::pins [list $net [snap5 $x] [snap5 $y] $side $width $landing]
}

# m3 landings are drawn 0.5 um long toward the channel for the minimum area
proc landing {x y side} {
    set s [expr {$side eq "top" ? -1.0 : 1.0}]
    rect m3 [expr {$x - 0.15}] [expr {$y - $s * 0.15}] [expr {$x + 0.15}] [expr {$y + $s * 0.35}]
}

# device units: name, generator, parameters, nets (d g s, or top bottom), size
# mos units take the total width, the generator the finger width
proc mos {name type w l nf nets} {
    set wf [expr {$w / double($nf)}]
    set params [list w $wf l $l nf $nf guard 0 conn_gates 1]
    # from 0.42 um the generator's gate pads sit 0.1 um from full-length source and drain vias
    if {$l >= 0.42} { lappend params viasrc 90 viadrn 90 }
    list $name sg13_lv_$type $params $nets [list $wf $l $nf]
}
proc res {name type w l nets} {
    list $name $type [list w $w l $l guard 0 bar 0] $nets [list $w $l]
}
proc cap {name a nets} {
    list $name cap_cmim [list w $a l $a] $nets [list $a]
}
proc gap {width} { list gap $width }

# top row: tail mirrors and cmfb pair in one well, input sinks and quad, both pairs in a second well
set pd [list vdd vdd vdd]
set tails [list [mos dt1 pmos 12 0.26 2 $pd]]
for {set i 1} {$i <= 5} {incr i} { lappend tails [mos t2l$i pmos 48 0.26 8 {s2 ib vdd}] }
lappend tails [mos t1l1 pmos 48 0.26 8 {s1 ib vdd}] [mos t1l2 pmos 48 0.26 8 {s1 ib vdd}]
lappend tails [mos mpb pmos 16 0.26 4 {nb ib vdd}] [mos mpd pmos 16 0.26 4 {ib ib vdd}] \
    [mos mp3t pmos 4 0.26 1 {s3 ib vdd}]
lappend tails [mos t1r1 pmos 48 0.26 8 {s1 ib vdd}] [mos t1r2 pmos 48 0.26 8 {s1 ib vdd}]
for {set i 1} {$i <= 5} {incr i} { lappend tails [mos t2r$i pmos 48 0.26 8 {s2 ib vdd}] }
lappend tails [mos dt2 pmos 12 0.26 2 $pd]

set cmfb [list [mos d3l pmos 4 0.26 1 $pd]]
foreach {tag net} {a1 a b1 b b2 b a2 a} {
    if {$net eq "a"} { set n {d3a x s3} } else { set n {cmo vcm s3} }
    lappend cmfb [mos m3$tag pmos 4 0.26 1 $n]
}
lappend cmfb [mos d3r pmos 4 0.26 1 $pd]

proc pair {prefix nets_a nets_b} {
    set units [list [mos ${prefix}dl pmos 10 0.13 2 $::pd]]
    set i 0
    foreach side {a b b a a b b a} {
        incr i
        lappend units [mos $prefix$side$i pmos 20 0.13 4 [set nets_$side]]
    }
    lappend units [mos ${prefix}dr pmos 10 0.13 2 $::pd]
}
set stage2 [pair m2 {tn d1a s2} {tp d1b s2}]
set stage1 [pair m1 {d1a sp s1} {d1b sn s1}]

set qd [list vss vss vss]
set quad [list [mos qdl nmos 2 0.13 1 $qd]]
foreach {tag nets} {
    1a {lop rfp sp} 3a {lop rfn sn} 4a {lon rfp sn} 2a {lon rfn sp}
    2b {lon rfn sp} 4b {lon rfp sn} 3b {lop rfn sn} 1b {lop rfp sp}
} { lappend quad [mos q$tag nmos 2 0.13 1 $nets] }
lappend quad [mos qdr nmos 2 0.13 1 $qd]

set pmos_bias [concat $tails [list [gap 3]] $cmfb]
set pmos_pairs [concat $stage1 [list [gap 3]] $stage2]

# bottom row: compensation cap and cmfb loads, rsil array between the feedback and
# input caps, then the loads of both stages under the pairs; the input sinks go on
# the top row beside the quad, so sp and sn run alike
set comp [list [cap cc1 28.27 {cmo vss}] [cap cc2 28.27 {cmo vss}]]

set cmfbn [list [mos m3la nmos 2 0.26 1 {d3a d3a vss}] [mos m3lb nmos 2 0.26 1 {cmo d3a vss}]]

set sinks {}
set i 0
foreach net {sp sn sp sn sp sn nb x x nb sn sp sn sp sn sp} {
    incr i
    lappend sinks [mos sink$i nmos 5 0.5 1 [list $net nb vss]]
}

set nloads [list [mos mb1a nmos 55 0.5 11 {d1a nb vss}] [mos mb1b nmos 55 0.5 11 {d1b nb vss}] [gap 3]]
foreach {tag net} {a1 tn b1 tp b2 tp a2 tn} { lappend nloads [mos m2l$tag nmos 12 0.26 2 [list $net cmi vss]] }

set loads [list [res r1a rppd 1 5.5 {d1a vcm}] [res r1b rppd 1 5.5 {d1b vcm}]]
set capsl [list [cap cfa 10 {fbp sp}] [cap cia 16 {sp vss}]]
set capsr [list [cap cib 16 {sn vss}] [cap cfb 10 {fbn sn}]]

# rsil array of 102 um segments: rf in two and the cm sense in twelve, rf common-centroid
# at the pair axis and the sense mirrored outward; each resistor's segments are chained
# in x order, so only the two chain ends are terminals
set array [list [res rdl rsil 2 102 {vss vss}]]
for {set i 12} {$i > 6} {incr i -1} {
    lappend array [res rcb$i rsil 2 102 {}] [res rca$i rsil 2 102 {}]
}
lappend array [res rfa1 rsil 2 102 {}] [res rfb1 rsil 2 102 {}] \
    [res rfb2 rsil 2 102 {}] [res rfa2 rsil 2 102 {}]
for {set i 6} {$i > 0} {incr i -1} {
    lappend array [res rca$i rsil 2 102 {}] [res rcb$i rsil 2 102 {}]
}
lappend array [res rdr rsil 2 102 {vss vss}]

# placement: every unit is generated, then moved so that rows abut a channel at y = 0
# gencell names an instance only when it makes a new cell, so cells come from
# gencell_makecell and are placed apart, as identical uses on one spot are refused
set staging 0
proc generate {unit} {
    lassign $unit name gen params
    set cell [magic::gencell_makecell sg13g2::$gen {*}$params]
    set x [expr {5000 + 100 * [incr ::staging]}]
    box ${x}um 0um ${x}um 0um
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

set spacing 1.2
proc place_row {units side yedge} {
    set placed {}
    set x 0.0
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} { set x [expr {$x + [lindex $unit 1]}]; continue }
        lassign [generate $unit] w h
        set name [lindex $unit 0]
        set y [expr {$side eq "top" ? $yedge : $yedge - $h}]
        set ::where($name) [list $x $y $w $h]
        lappend placed $unit
        set x [expr {$x + $w + $::spacing}]
    }
    return $placed
}

proc shift_units {units dx} {
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} continue
        set name [lindex $unit 0]
        lassign $::where($name) x y w h
        set x [snap5 [expr {$x + $dx}]]
        set ::where($name) [list $x $y $w $h]
        select cell $name
        move to ${x}um ${y}um
    }
}

proc extent {units} {
    set lo 1e9; set hi -1e9; set bot 1e9; set top -1e9
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} continue
        lassign $::where([lindex $unit 0]) x y w h
        set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x + $w)}]
        set bot [expr {min($bot, $y)}]; set top [expr {max($top, $y + $h)}]
    }
    list $lo $bot $hi $top
}

proc centre {name} {
    lassign $::where($name) x y w h
    list [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# channel height from the nets that each row brings
proc row_nets {units} {
    set nets {}
    foreach unit $units {
        foreach net [lindex $unit 3] { if {$net ni $nets} { lappend nets $net } }
    }
    return $nets
}
set wide {vdd 2.0 vss 2.0}
set trunk_space 0.8
proc trunk_width {net} { expr {[dict exists $::wide $net] ? [dict get $::wide $net] : 0.4} }

# the quad's nets run nearest the top row, to keep its stubs short; a quiet net
# runs between the two halves of every tia pair
set trunk_order {vdd lop lon rfp rfn d1a ib d1b s2 tp vcm tn s1 sp vss sn nb fbp x fbn cmi s3 d3a cmo}

set top_units [concat $pmos_bias [list [gap 5]] $sinks [list [gap 3]] $quad [list [gap 5]] $pmos_pairs]
set bottom_units [concat $comp [list [gap 5]] $cmfbn [list [gap 5]] $capsl [list [gap 5]] $array \
    [list [gap 5]] $capsr [list [gap 5]] $loads [list [gap 4]] $nloads]
set upper_nets [lsort -unique [concat [row_nets $top_units] vss vdd]]
set lower_nets [lsort -unique [concat [row_nets $bottom_units] vss tp tn x]]
set channel 0.0
foreach net [concat $upper_nets $lower_nets] {
    set channel [expr {$channel + [trunk_width $net] + $trunk_space}]
}
set ytop [expr {$channel + 6.0}]

place_row $top_units top $ytop
place_row $bottom_units bottom -3.0

# the rsil array leaves room for its link tracks, the caps for their tabs
proc lower_to {units ytop} {
    foreach unit $units {
        set name [lindex $unit 0]
        lassign $::where($name) x y w h
        set ::where($name) [list $x [expr {$ytop - $h}] $w $h]
    }
}
lower_to $array -4.0
lower_to [concat $comp $capsl $capsr] -8.0

# the input pair and the rsil array share the axis x = 0
lassign [extent $stage1] lo bot hi
shift_units $top_units [expr {-($lo + $hi) / 2.0}]
lassign [extent $array] lo bot hi
shift_units $bottom_units [expr {-($lo + $hi) / 2.0}]

# mos pins: gate bar, drain and source straps on the channel side
proc mos_pins {unit side} {
    lassign $unit name gen params nets size
    if {[llength $nets] == 0} return
    lassign $size w l nf
    lassign [centre $name] xc yc
    set s [expr {$side eq "top" ? -1.0 : 1.0}]
    set pitch [expr {$l + 0.38}]
    lassign $nets nd ng ns

    set yg [expr {$yc + $s * ($w / 2.0 + 0.22)}]
    if {$nf == 1} {
        # single gate pads are too small for Metal2's minimum area
        set half [expr {max(0.1, ($l - 0.22) / 2.0)}]
        foreach dir {1 -1} {
            set yp [expr {$yc + $dir * ($w / 2.0 + 0.22)}]
            rect m2 [expr {$xc - $half}] [expr {$yp - $dir * 0.145}] [expr {$xc + $half}] [expr {$yp + $dir * 0.6}]
        }
    }
    square via2 $xc $yg 0.1
    landing $xc $yg $side
    pin $ng $xc $yg $side

    # drain and source stubs sit as far from the gate stub as the unit allows
    set off [expr {max(0.6, min(1.5, [lindex $::where($name) 2] / 2.0 - 0.3))}]
    foreach {net parity xs ys} [list $nd 0 [expr {$xc - $off}] [expr {$yc - $s * $w / 4.0}] \
                                     $ns 1 [expr {$xc + $off}] [expr {$yc + $s * $w / 4.0}]] {
        set lo $xs; set hi $xs
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xk [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            square via2 $xk $ys 0.1
            set lo [expr {min($lo, $xk)}]; set hi [expr {max($hi, $xk)}]
        }
        rect m3 [expr {$lo - 0.15}] [expr {$ys - 0.2}] [expr {$hi + 0.15}] [expr {$ys + 0.2}]
        pin $net $xs $ys $side
    }
}

# resistor heads: the near head lands in place, the far head's stub runs back over the body
proc head_y {name end} {
    lassign $::where($name) x y w h
    expr {$end eq "near" ? $y + $h - 0.15 : $y + 0.15}
}
proc res_pins {unit} {
    lassign $unit name gen params nets size
    lassign $size w l
    lassign [centre $name] xc
    set off [expr {$w > 1.5 ? 0.5 : 0.26}]
    set sw [expr {$w > 1.5 ? 0.3 : 0.26}]
    foreach net $nets end {near far} sign {-1 1} {
        if {$net eq ""} continue
        set x [expr {$xc + $sign * $off}]
        set y [head_y $name $end]
        square via2 $x $y 0.1
        landing $x $y bottom
        pin $net $x $y bottom $sw
    }
}

# cap tabs toward the channel: top plate by TopMetal1 and TopVia1, bottom plate by Metal5
proc cap_pins {unit} {
    lassign $unit name gen params nets size
    lassign $size a
    lassign [centre $name] xc yc
    lassign $nets ntop nbot
    set edge [expr {$yc + $a / 2.0}]
    set xt [expr {$xc - $a / 4.0}]
    rect m6 [expr {$xt - 1.0}] [expr {$edge - 1.5}] [expr {$xt + 1.0}] [expr {$edge + 4.0}]
    square via5 $xt [expr {$edge + 3.0}] 0.31
    square m5 $xt [expr {$edge + 3.0}] 0.7
    square via4 $xt [expr {$edge + 3.0}] 0.1
    pin $ntop $xt [expr {$edge + 3.0}] bottom 0.3 m5
    set xb [expr {$xc + $a / 4.0}]
    rect m5 [expr {$xb - 0.5}] [expr {$edge}] [expr {$xb + 0.5}] [expr {$edge + 3.5}]
    square via4 $xb [expr {$edge + 3.0}] 0.1
    pin $nbot $xb [expr {$edge + 3.0}] bottom 0.3 m5
}

foreach unit $top_units {
    if {[lindex $unit 0] ne "gap"} { mos_pins $unit top }
}
foreach unit $bottom_units {
    if {[lindex $unit 0] eq "gap"} continue
    switch -glob [lindex $unit 1] {
        sg13_* { mos_pins $unit bottom }
        r*     { res_pins $unit }
        cap_*  { cap_pins $unit }
    }
}

# chains: alternate far and near links between neighbours in x
proc link {x1 x2 yh ytrack} {
    set over [expr {$ytrack > $yh ? 0.15 : -0.15}]
    foreach x [list $x1 $x2] {
        rect m2 [expr {$x - 0.15}] $yh [expr {$x + 0.15}] [expr {$ytrack + $over}]
        square via2 $x $ytrack 0.1
    }
    rect m3 [expr {$x1 - 0.15}] [expr {$ytrack - 0.2}] [expr {$x2 + 0.15}] [expr {$ytrack + 0.2}]
}
foreach {prefix track ends} {rca 1.0 {x tp} rcb 2.0 {x tn} rfa 3.0 {fbp sp} rfb 4.0 {fbn sn}} {
    set segs {}
    foreach unit $array {
        if {[string match $prefix* [lindex $unit 0]]} { lappend segs [lindex $unit 0] }
    }
    set segs [lsort -command {apply {{p q} {
        expr {[lindex [centre $p] 0] < [lindex [centre $q] 0] ? -1 : 1}}}} $segs]
    for {set i 0} {$i < [llength $segs] - 1} {incr i} {
        set p [lindex $segs $i]; set q [lindex $segs [expr {$i + 1}]]
        set end [expr {$i % 2 == 0 ? "far" : "near"}]
        set yh [head_y $p $end]
        set yt [expr {$end eq "far" ? $yh - 0.4 - $track : $yh + 0.4 + $track}]
        link [expr {[lindex [centre $p] 0] + 0.5}] [expr {[lindex [centre $q] 0] + 0.5}] $yh $yt
    }
    foreach seg [list [lindex $segs 0] [lindex $segs end]] net $ends {
        set x [expr {[lindex [centre $seg] 0] - 0.5}]
        set y [head_y $seg near]
        square via2 $x $y 0.1
        landing $x $y bottom
        pin $net $x $y bottom
    }
}

# wells and substrate taps, each ring tied once to its rail
proc ring {units kind net side} {
    lassign [extent $units] lo bot hi top
    set lo [expr {$lo - 1.5}]; set hi [expr {$hi + 1.5}]
    set bot [expr {$bot - 1.5}]; set top [expr {$top + 1.5}]
    box [snap5 $lo]um [snap5 $bot]um [snap5 $hi]um [snap5 $top]um
    if {$kind eq "nwell"} { sg13g2::nwell_draw } else { sg13g2::subconn_guard_draw }
    set y [expr {$side eq "top" ? $bot : $top}]
    foreach x [list [expr {$lo + 0.6}] [expr {$hi - 0.6}]] {
        square m1 $x $y 0.2
        square via1 $x $y 0.1
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        square via2 $x $y 0.1
        landing $x $y $side
        pin $net $x $y $side
    }
}
ring $pmos_bias nwell vdd top
ring [concat $sinks $quad] psub vss top
ring $pmos_pairs nwell vdd top
ring $cmfbn psub vss bottom
ring $nloads psub vss bottom

# trunks: the upper half of the channel serves the top row, the lower half the bottom row
proc track_plan {nets ystart dir} {
    set y $ystart
    set plan {}
    foreach net $nets {
        set w [trunk_width $net]
        set y [expr {$y + $dir * ($w / 2.0)}]
        dict set plan $net [snap5 $y]
        set y [expr {$y + $dir * ($w / 2.0 + $::trunk_space)}]
    }
    return $plan
}
set lower_used {}; set upper_used {}
foreach p $pins {
    lassign $p net x y side
    if {$side eq "top"} { lappend upper_used $net } else { lappend lower_used $net }
}
proc in_order {nets} {
    set nets [lsort -unique $nets]
    set ordered {}
    foreach net $::trunk_order { if {$net in $nets} { lappend ordered $net } }
    foreach net $nets { if {$net ni $ordered} { lappend ordered $net } }
    return $ordered
}
set upper_used [in_order $upper_used]
set lower_used [in_order $lower_used]
set lower [track_plan $lower_used 1.0 1]
set upper [track_plan $upper_used [expr {$ytop - 2.5}] -1]

set span {}
set taken {}
foreach p $pins {
    lassign $p net x y side width layer
    set yt [dict get [expr {$side eq "top" ? $upper : $lower}] $net]
    rect m4 [expr {$x - $width / 2.0}] [expr {min($y, $yt) - 0.15}] [expr {$x + $width / 2.0}] [expr {max($y, $yt) + 0.15}]
    if {$layer eq "m3"} { square via3 $x $y 0.1 }
    square via3 $x $yt 0.1
    dict lappend span $side:$net $x
    lappend taken $x
}

# bridges join a net's two trunks where no stub runs
proc free_x {xmid} {
    for {set i 0} {$i < 4000} {incr i} {
        set x [snap5 [expr {$xmid + (($i % 2) ? 1 : -1) * ($i / 2) * 0.6}]]
        set clear 1
        foreach t $::taken { if {abs($t - $x) < 0.75} { set clear 0; break } }
        if {$clear} { return $x }
    }
    error "no free column near $xmid"
}
foreach net $lower_used {
    if {![dict exists $upper $net]} continue
    set xs [concat [dict get $span top:$net] [dict get $span bottom:$net]]
    set x [free_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    lappend taken $x
    set y1 [dict get $lower $net]; set y2 [dict get $upper $net]
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.15}] [expr {$x + 0.2}] [expr {$y2 + 0.15}]
    square via3 $x $y1 0.1
    square via3 $x $y2 0.1
    dict lappend span top:$net $x
    dict lappend span bottom:$net $x
}

foreach {side plan} [list top $upper bottom $lower] {
    dict for {net yt} $plan {
        set xs [dict get $span $side:$net]
        set w [trunk_width $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - $w / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + $w / 2.0}]
    }
}

# port labels on the trunks
set ports {lop lon rfp rfn sp sn fbp fbn tp tn cmo cmi vcm ib vdd vss}
set index 0
foreach net $ports {
    incr index
    if {[dict exists $lower $net]} { set side bottom; set yt [dict get $lower $net] } else { set side top; set yt [dict get $upper $net] }
    set x [tcl::mathfunc::min {*}[dict get $span $side:$net]]
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$yt - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$yt + 0.1}]]um
    label $net c m3
    port make $index
}

select top cell
save gosmix_quadtia
gds write gosmix_quadtia.gds
quit -noprompt
