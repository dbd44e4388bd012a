source [file join [file dirname [info script]] draw.tcl]
set out [open_cell tp_trim]

# left edge of the shifters' column, whose rails carry the supplies
set xc 76.5
proc lx {x} { global xc; return [expr {$xc + $x}] }

# one-finger transistor centred on (x, y), both gate contacts drawn; returns the left and right
# strip, the gate's x and its upper and lower contact
proc mos {name model w l x y} {
    place $name sky130_fd_pr__$model $x $y [list w $w l $l nf 1 guard 0]
    set sd [expr {$l / 2.0 + 0.145}]
    set dg [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set top [expr {$y + $w / 2.0 + $dg}]
    set bottom [expr {$y - $w / 2.0 - $dg}]
    if {$l < 0.2} {
        # a short gate's contacts are below the metal1 minimum area on their own
        rect metal1 [expr {$x - 0.145}] [expr {$bottom - 0.2}] [expr {$x + 0.145}] [expr {$bottom + 0.1}]
    }
    return [list [expr {$x - $sd}] [expr {$x + $sd}] $x $top $bottom]
}

# a row of transistors wired on metal3 tracks: gates rise to the tracks above the row, strips drop to
# the tracks below, and a net on both sides is joined by a metal2 riser at a free x between devices.
# devices: name model w l x left gate right; taps: net x of a tap strip crossing the tracks;
# joins, rails (metal4, via3 on each of the net's tracks) and ends (a track drawn on to x): net x
proc cellrow {y devices taps joins rails ends toporder bottomorder} {
    set pins {}
    foreach {name model w l x left g right} $devices {
        lassign [mos $name $model $w $l $x $y] xl xr xg top bottom
        set yv [expr {$w >= 1 ? $y - $w / 2.0 + 0.25 : $y}]
        foreach net [list $left $right] xs [list $xl $xr] side {-1 1} {
            if {$l < 0.2} {
                # strips of a short gate are too close for two via pads: each runs out on metal1
                set xp [expr {$x + $side * 0.55}]
                rect metal1 $xs [expr {$yv - 0.16}] $xp [expr {$yv + 0.16}]
                set xs $xp
            }
            via1 $xs $yv
            lappend pins $net bottom $xs $yv
        }
        if {$l < 0.2} {
            # the via sits above a short gate's contact, clear of the strips
            rect metal1 [expr {$xg - 0.145}] [expr {$top - 0.1}] [expr {$xg + 0.145}] [expr {$top + 0.4}]
            set top [expr {$top + 0.3}]
        }
        via1 $xg $top
        lappend pins $g top $xg $top
    }
    set tracks {}
    foreach net $toporder { dict set tracks $net,top [expr {$y + 4.0 + 0.7 * [lsearch $toporder $net]}] }
    foreach net $bottomorder { dict set tracks $net,bottom [expr {$y - 3.8 - 0.7 * [lsearch $bottomorder $net]}] }
    set span {}
    foreach {net side x yp} $pins {
        set yt [dict get $tracks $net,$side]
        vwire metal2 $x $yp $yt 0.2
        via2 $x $yt
        dict lappend span $net,$side $x
    }
    foreach {net x} $taps {
        set yt [dict get $tracks $net,bottom]
        via12 $x $yt
        dict lappend span $net,bottom $x
    }
    foreach {net x} $joins {
        set y1 [dict get $tracks $net,bottom]; set y2 [dict get $tracks $net,top]
        vwire metal2 $x $y1 $y2 0.2
        via2 $x $y1; via2 $x $y2
        dict lappend span $net,bottom $x; dict lappend span $net,top $x
    }
    foreach {net x} $rails {
        foreach side {top bottom} {
            if {[dict exists $tracks $net,$side]} {
                via3 $x [dict get $tracks $net,$side] 0.19
                dict lappend span $net,$side $x
            }
        }
    }
    foreach {net side x} $ends { dict lappend span $net,$side $x }
    dict for {key xs} $span {
        hwire metal3 [dict get $tracks $key] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
    }
    return $tracks
}

# resistor array: 78 bodies at a pitch of 1.89 um between end dummies, s a series unit and r a string
# segment, seg31 to seg1 from left to right and series unit 46 to 0 the same way. the series units are
# spread so that their centroid and the string's, each weighted by resistance with 0.93 um of head
# resistance on every body, both lie 9.15 um left of the array's centre.
set pattern dsssrsssrsssrsssrsssrsssrsssrsrsssrssrrsssrrsrssrsrrsrsssrsrrsrrsrsrrsrsrrssrrsd
# segment lengths, seg1 first, as in the schematic
set lengths {3.04 3.10 3.14 3.21 3.27 3.32 3.39 3.46 3.52 3.59 3.66 3.74 3.81 3.87 4.02 4.12 4.17 4.24
             4.31 4.64 7.21 7.44 7.66 7.90 8.21 8.77 15.07 16.03 17.00 17.95 19.29}
set unit 6.73
set pitch 1.89
proc slot {p} { global pitch; return [expr {($p - 39.5) * $pitch}] }
proc pad {l end} { return [expr {$end eq "far" ? $l / 2.0 + 1.0 : -$l / 2.0 - 1.0}] }
# link tracks on metal2: a for the string, b for the series resistor, c for vdd
set track {far,a 12.4 far,b 13.2 far,c 14.0 near,a -12.4 near,b -13.2}
set seg 31
set ser 46
foreach p [lsearch -all [split $pattern ""] *] {
    set x [slot $p]
    switch [string index $pattern $p] {
        d { set name xdummy_$p; set l $unit }
        r { set name xsegment$seg; set l [lindex $lengths [expr {$seg - 1}]]; dict set body seg$seg [list $x $l]; incr seg -1 }
        s { set name xseries$ser; set l $unit; dict set body ser$ser [list $x $l]; incr ser -1 }
    }
    place $name sky130_fd_pr__res_high_po_1p41 $x 0 [list w 1.41 l $l guard 0]
}
# one end of a body taken to its track
proc stub {key end t} {
    global body track
    lassign [dict get $body $key] x l
    set yt [dict get $track $end,$t]
    vwire metal1 $x [pad $l $end] $yt 0.5
    via1 $x $yt
    return $x
}
proc link {a b end t} {
    global track
    hwire metal2 [dict get $track $end,$t] [stub $a $end $t] [stub $b $end $t] 0.4
}
# string: t_i joins seg i+1 to seg i, at the near end for odd i
for {set i 1} {$i <= 30} {incr i} {
    link seg[expr {$i + 1}] seg$i [expr {$i % 2 ? "near" : "far"}] a
}
link ser46 seg31 near a
# series resistor: s_k joins unit k to unit k - 1, at the far end for even k
for {set k 1} {$k <= 46} {incr k} {
    link ser$k ser[expr {$k - 1}] [expr {$k % 2 ? "near" : "far"}] b
}
# the array's n-well on vdd, which is the resistors' body in the schematic, with a tap strip at each end
set xtap 76.5
rect nwell -77.2 -12.0 77.2 12.0
foreach side {-1 1} {
    set xs [expr {$side * $xtap}]
    tapline nsubdiff nsubdiffcont $xs -11.0 $xs 11.0
    vwire metal1 $xs 11.0 14.0 0.3
    via1 $xs 14.0
    # end dummies shorted to the tap strip
    set xd [slot [expr {$side > 0 ? 79 : 0}]]
    vwire metal1 $xd [pad $unit near] [pad $unit far] 1.0
    hwire metal1 0 $xd $xs 0.6
}
hwire metal2 14.0 -$xtap [lx 26.6] 0.4
# t0 is vdd: seg1's far end runs on to the right-hand tap strip
hwire metal2 12.4 [stub seg1 far a] $xtap 0.4
via1 $xtap 12.4
# vtrim from series unit 0 to its rail
hwire metal2 13.2 [stub ser0 far b] [lx 0.7] 0.4

# tap positions: each within its link, in the middle where the tree's spacing allows
set xt {}
for {set i 31} {$i >= 0} {incr i -1} {
    set lo [expr {[lindex [dict get $body [expr {$i == 31 ? "ser46" : "seg[expr {$i + 1}]"}]] 0] + 0.4}]
    set hi [expr {$i == 0 ? 74.0 : [lindex [dict get $body seg$i] 0] - 0.4}]
    set x [expr {round(100 * ($i == 0 ? $lo + 0.6 : ($lo + $hi) / 2.0)) / 100.0}]
    if {$i < 31} {
        # a pair's sources are 2.4 um apart at least, neighbouring pairs 1.2 um
        set x [expr {max($x, [dict get $xt [expr {$i + 1}]] + ($i % 2 ? 1.2 : 2.4))}]
    }
    if {$x > $hi} { error "tap $i does not fit its link" }
    dict set xt $i $x
}
# tap lines on metal3 in tap order, straight from their links to the tree's first level
set y0 -21.0
for {set i 0} {$i <= 31} {incr i} {
    set x [dict get $xt $i]
    set ya [dict get $track [expr {$i % 2 ? "near" : "far"}],a]
    via2 $x $ya
    vwire metal3 $x $ya [expr {$y0 + 4.5}] 0.3
}

# switch tree: level k's row at y0 - 17 k, its gates on buses q_k and qb_k below it, each pair's drains
# joined and dropped on metal3 to the source of the level below
set xbus 74.5
set sources {}
for {set i 0} {$i <= 31} {incr i} { lappend sources [dict get $xt $i] }
for {set k 0} {$k <= 4} {incr k} {
    set y [expr {$y0 - 17.0 * $k}]
    set yq [expr {$y - 6.5}]
    set yqb [expr {$y - 5.8}]
    set next {}
    set left 1e9
    for {set i 0} {$i < [llength $sources]} {incr i 2} {
        set xa [lindex $sources $i]; set xb [lindex $sources [expr {$i + 1}]]
        # even branch on the right, its drain to the left; odd branch mirrored
        set ca [expr {$xa - 0.395}]; set cb [expr {$xb + 0.395}]
        mos xl${k}_$i pfet_g5v0d10v5 10 0.5 $ca $y
        mos xl${k}_[expr {$i + 1}] pfet_g5v0d10v5 10 0.5 $cb $y
        foreach xs [list $xa $xb] { via12 $xs [expr {$y + 4.5}] }
        set da [expr {$xa - 0.79}]; set db [expr {$xb + 0.79}]
        set mid [expr {round(50 * ($da + $db)) / 100.0}]
        hwire metal1 [expr {$y - 4.0}] $db $da 0.32
        via12 $mid [expr {$y - 4.0}]
        lappend next $mid
        vwire metal1 $ca [expr {$y - 5.32}] $yq 0.3; via1 $ca $yq
        vwire metal1 $cb [expr {$y - 5.32}] $yqb 0.3; via1 $cb $yqb
        set left [expr {min($left, $cb)}]
    }
    hwire metal2 $yq $left $xbus 0.3
    hwire metal2 $yqb $left $xbus 0.3
    if {$k < 4} {
        foreach x $next { vwire metal3 $x [expr {$y - 4.0}] [expr {$y - 17.0 + 4.5}] 0.3 }
    }
    set sources $next
}
set xtap_node [lindex $sources 0]

# well demux and vdd ties at the axis, a on the left and b its mirror image; their gates rise to q5 and
# qb5 above, their wells drop to the capacitors below
set y5 -119.0
set y4 [expr {$y0 - 68.0}]
vwire metal3 $xtap_node [expr {$y4 - 4.0}] [expr {$y5 + 9.0}] 0.3
hwire metal3 [expr {$y5 + 9.0}] $xtap_node 0 0.3
vwire metal3 0 [expr {$y5 + 9.0}] [expr {$y5 + 3.0}] 0.3
via12 0 [expr {$y5 + 3.0}]
hwire metal1 [expr {$y5 + 3.0}] -1.0 1.0 0.3
set yq5 [expr {$y5 + 6.5}]
set yqb5 [expr {$y5 + 7.2}]
set ywell -170.5
foreach {side well sgate tgate} {-1 a q qb 1 b qb q} {
    set cs [expr {$side * 1.395}]
    set ct [expr {$side * 3.585}]
    mos xselect_$well pfet_g5v0d10v5 10 0.5 $cs $y5
    mos xtie_$well pfet_g5v0d10v5 4 0.5 $ct $y5
    set ds [expr {$side * 1.79}]; set dt [expr {$side * 3.19}]
    hwire metal1 [expr {$y5 - 1.2}] $ds $dt 0.3
    set xm [expr {$side * 2.49}]
    via123 $xm [expr {$y5 - 1.2}]
    set xw [expr {$side * 9.815}]
    hwire metal4 [expr {$y5 - 1.2}] $xm $xw 1.0
    vwire metal4 $xw [expr {$y5 - 1.2}] $ywell 1.0
    foreach {c w gate} [list $cs 10 $sgate $ct 4 $tgate] {
        set yb [expr {$gate eq "q" ? $yq5 : $yqb5}]
        vwire metal1 $c [expr {$y5 + $w / 2.0 + 0.32}] $yb 0.3
        via1 $c $yb
    }
    # tie source to vdd below
    set xs [expr {$side * 3.98}]
    via1 $xs [expr {$y5 - 1.7}]
    vwire metal2 $xs [expr {$y5 - 1.7}] -128.3 0.3
    via2 $xs -128.3
}
hwire metal2 $yq5 -1.395 $xbus 0.3
hwire metal2 $yqb5 -3.585 $xbus 0.3

# well pair on the tree's n-well, left of the demux where no q or qb line runs
set yw -106.0
tapline mvnsubdiff mvnsubdiffcont -38.6 [expr {$yw - 3.9}] -38.6 [expr {$yw + 3.0}]
cellrow $yw {
    xwell_trim pfet_g5v0d10v5 4 0.5 -44.0 vtrim vdd nwell
    xwell_core pfet_g5v0d10v5 4 0.5 -41.0 nwell vtrim vdd
} {nwell -38.6} {} {vtrim -47.0 vdd -48.6} {} {vdd vtrim} {nwell vtrim vdd}
foreach {x y} {-47.0 -127.2 -48.6 -128.3} {
    vwire metal4 $x [expr {$yw + 5.0}] $y 1.0
    via3 $x $y
}

# the tree's n-well, with a tap strip below each level and one above the demux, so that no
# p-diffusion is 15 um from a tap
rect nwell -74.5 -15.2 74.0 -125.0
for {set k 0} {$k <= 4} {incr k} {
    set y [expr {$y0 - 17.0 * $k - 9.0}]
    tapline mvnsubdiff mvnsubdiffcont -73.8 $y 73.3 $y
}
tapline mvnsubdiff mvnsubdiffcont -73.8 -111.0 73.3 -111.0

# supply lines under the demux: vtrim, and vdd running into the capacitors' bottom plate
hwire metal3 -127.2 -47.0 [lx 0.7] 0.4
hwire metal3 -128.3 -48.6 [lx 26.6] 0.4

# well capacitors, a on the left and b its mirror image, on one vdd bottom plate: 2.9 pf beside the
# well line and 1 pf outside it, joined on metal4
proc mim {xa ya xb yb} {
    set x1 [expr {min($xa,$xb)}]; set x2 [expr {max($xa,$xb)}]
    set y1 [expr {min($ya,$yb)}]; set y2 [expr {max($ya,$yb)}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcapcontact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
rect metal3 -74.5 -169.0 74.5 -128.3
foreach side {-1 1} {
    mim [expr {$side * 12.5}] -130.5 [expr {$side * 50.5}] -168.5
    mim [expr {$side * 52.0}] -130.5 [expr {$side * 74.0}] -152.5
    rect metal4 [expr {$side * 13.0}] -150.5 [expr {$side * 9.815}] -148.5
    rect metal4 [expr {$side * 50.0}] -142.5 [expr {$side * 52.5}] -140.5
}

# level shifters and the hold stage in a column on the trim rail, each shifter beside its own level,
# so that its q and qb run straight onto that level's buses. the column has one n-well on vtrim down its
# left, the substrate tap and nmos in the middle, and one n-well on vdd down its right for the inputs.
set shift {0 b0 1 b1 2 b2 3 b3 4 b4 5 sel}
# keep the substrate strip 0.18 um or more from the 5 V nmos's hvi, since it is a thin-oxide tap (diff/tap.23)
set xsub [lx 9.8]
foreach {k input} $shift {
    set ys [expr {$k < 5 ? $y0 - 17.0 * $k - 10.5 : $y5 + 2.5}]
    set tracks [cellrow $ys [list \
        xshift${k}_pull_q pfet_g5v0d10v5 1 1 [lx 2.6] vtrim qb q \
        xshift${k}_pull_qb pfet_g5v0d10v5 1 1 [lx 5.0] vtrim q qb \
        xshift${k}_hold_p pfet_g5v0d10v5 1 0.5 [lx 7.6] vtrim hold holdbar \
        xshift${k}_down_q nfet_g5v0d10v5 4 0.5 [lx 11.0] vss abar q \
        xshift${k}_clamp nfet_g5v0d10v5 4 0.5 [lx 13.2] q hold vss \
        xshift${k}_down_qb nfet_g5v0d10v5 6 0.5 [lx 15.4] qb a enable \
        xshift${k}_enable nfet_g5v0d10v5 6 0.5 [lx 17.6] enable holdbar vss \
        xshift${k}_hold_n nfet_g5v0d10v5 0.5 0.5 [lx 19.8] vss hold holdbar \
        xshift${k}_input_n nfet_01v8 0.5 0.15 [lx 22.2] vss a abar \
        xshift${k}_input_p pfet_01v8 1 0.15 [lx 25.0] abar a vdd \
    ] [list vtrim [lx 0.7] vss $xsub vdd [lx 26.6]] \
      [list q [lx 3.8] qb [lx 6.425] holdbar [lx 12.1] abar [lx 20.92]] \
      [list vtrim [lx 0.7] vss $xsub hold [lx 14.3] vdd [lx 26.6]] \
      [list q top $xbus qb top $xbus a top [lx 28.0]] \
      {q qb hold a abar holdbar} {q qb holdbar enable abar vss vtrim vdd}]
    via2 $xbus [dict get $tracks q,top]
    via2 $xbus [dict get $tracks qb,top]
    tag $input metal3 [lx 27.8] [dict get $tracks a,top] 1
}
set yh -138.0
set ytop [expr {$y0 - 10.5 + 7.7}]
set ybottom [expr {$y5 + 2.5 - 9.0}]
rect nwell [lx 0] [expr {$yh + 1.5}] [lx 8.9] $ytop
rect nwell [lx 23.7] $ybottom [lx 27.2] $ytop
tapline mvnsubdiff mvnsubdiffcont [lx 0.7] [expr {$yh - 0.9}] [lx 0.7] [expr {$ytop - 0.6}]
tapline psubdiff psubdiffcont $xsub [expr {$ybottom + 0.6}] $xsub [expr {$ytop - 0.6}]
tapline nsubdiff nsubdiffcont [lx 26.6] [expr {$ybottom + 0.6}] [lx 26.6] [expr {$ytop - 0.6}]

# hold stage below the shifters: the long pull-up in the column's vtrim well, the core-level pull-down
set tracks [cellrow $yh [list \
    xhold_up pfet_g5v0d10v5 0.42 20 [lx 11.5] vtrim vss hold \
    xhold_down nfet_g5v0d10v5 2 0.5 [lx 24.5] hold bias_ok vss \
] [list vss [lx 26.0]] {} [list vtrim [lx 0.7] hold [lx 14.3] vss $xsub] \
  [list bias_ok top [lx 28.0]] {bias_ok vss} {hold vtrim vss}]
tag bias_ok metal3 [lx 27.8] [dict get $tracks bias_ok,top] 1
rect nwell [lx 0] [expr {$yh - 1.5}] [lx 23.0] [expr {$yh + 1.5}]
# a second tap at the long pull-up's far end, which is 20 um from the column's strip
tapline mvnsubdiff mvnsubdiffcont [lx 22.4] [expr {$yh - 0.9}] [lx 22.4] [expr {$yh + 0.9}]
tapline psubdiff psubdiffcont [lx 26.0] [expr {$yh - 5.5}] [lx 26.0] [expr {$yh + 1.5}]

# rails down the column on metal4
set yrail [expr {$yh - 3.8 - 1.4}]
foreach {net x ytop_rail} [list vtrim [lx 0.7] 13.2 vss $xsub [expr {$y0 - 3.0}] hold [lx 14.3] [expr {$y0 - 3.0}] vdd [lx 26.6] 14.0] {
    vwire metal4 $x $ytop_rail $yrail 1.0
}
via2 [lx 0.7] 13.2; via3 [lx 0.7] 13.2
via2 [lx 26.6] 14.0; via3 [lx 26.6] 14.0
via3 [lx 0.7] -127.2
via3 [lx 26.6] -128.3

# ports
tag vdd metal4 [lx 26.6] 10.0 1
tag vtrim metal4 [lx 0.7] 10.0 1
tag vss metal4 $xsub [expr {$y0 - 4.0}] 1
tag wella metal4 -9.815 -170.2 1
tag wellb metal4 9.815 -170.2 1

write_cell tp_trim $out
