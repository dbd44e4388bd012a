source [file join [file dirname [info script]] draw.tcl]
set out [open_cell tp_bias]

# core pair: xm1's unit in the middle row between two of xm2's, seven more of xm2 in the rows above and
# below, so that both share one centroid; every row ends in dummies tied to the strip beside them
set l 8.0
place xcore_a sky130_fd_pr__nfet_01v8 0 26.0 {w 8 l 8 nf 9 guard 0}
place xcore_c sky130_fd_pr__nfet_01v8 0 0 {w 8 l 8 nf 9 guard 0}
foreach {name x} {xcore_bl -26.0 xcore_bm 0 xcore_br 26.0} {
    place $name sky130_fd_pr__nfet_01v8 $x 13.0 {w 8 l 8 nf 3 guard 0}
}
# strips of each row by net, lines on metal2 at the given height; the lower row is the upper one mirrored
set rows {
    0 26.0 9 {source 24.0 {0 1 3 5 7} vbp 28.0 {2 4 6 8 9}}
    0 0.0 9 {source -2.0 {2 4 6 8 9} vbp 2.0 {0 1 3 5 7}}
    -26.0 13.0 3 {source 10.0 {0 1} vbp 16.0 {2 3}}
    0 13.0 3 {vss 12.0 {0 1} core 14.0 {2 3}}
    26.0 13.0 3 {vbp 16.0 {0 1} source 10.0 {2 3}}
}
foreach {x y nf nets} $rows {
    foreach {net yl strips} $nets {
        foreach j $strips { via1 [strip $x $l $nf $j] $yl }
    }
}
hwire metal2 24.0 [strip 0 $l 9 0] [strip 0 $l 9 7]
hwire metal2 28.0 [strip 0 $l 9 2] [strip 0 $l 9 9]
hwire metal2 -2.0 [strip 0 $l 9 2] [strip 0 $l 9 9]
hwire metal2 2.0 [strip 0 $l 9 0] [strip 0 $l 9 7]
hwire metal2 10.0 [strip -26.0 $l 3 0] [strip 26.0 $l 3 3]
hwire metal2 16.0 [strip -26.0 $l 3 2] [strip 26.0 $l 3 1]
hwire metal2 12.0 [strip 0 $l 3 0] [strip 0 $l 3 1]
hwire metal2 14.0 0 [strip 0 $l 3 3]
# dummy gates tied at their lower contact to the outer strip where that strip is vss or core, and dropped
# to the substrate tap below them where it is vbp or source. a dummy with its gate on vbp put about 2 pf
# from vbp to vss, so that vbp no longer followed vdd at 1 mhz and the bias currents carried vdd's ripple;
# those on source loaded the resistor's node alike.
set tapped_dummies {0 26.0 8 19.5 0 0.0 0 -6.995 -26.0 13.0 2 6.5 26.0 13.0 0 6.5
                 0 26.0 0 19.5 0 0.0 8 -6.995 -26.0 13.0 0 6.5 26.0 13.0 2 6.5}
foreach {x y nf} {0 26.0 9 0 0.0 9 -26.0 13.0 3 0 13.0 3 26.0 13.0 3} {
    foreach {j k} [list 0 0 $nf [expr {$nf - 1}]] {
        set xs [strip $x $l $nf $j]; set xg [gate $x $l $nf $k]
        set tap ""
        foreach {dx dy dk ty} $tapped_dummies { if {$dx == $x && $dy == $y && $dk == $k} { set tap $ty } }
        if {$tap eq ""} {
            rect metal1 [expr {$xs - 0.115 * ($xg > $xs ? 1 : -1)}] [expr {$y - 4.42}] [expr {($xs + $xg) / 2.0}] [expr {$y - 3.7}]
        } else {
            vwire metal1 $xg [expr {$y - 4.06}] $tap 0.3
        }
    }
}
# gates on core: a bar along each long row, the middle row joined on metal2
foreach y {26.0 0.0} {
    hwire metal1 [expr {$y + 4.275}] [expr {[gate 0 $l 9 1] - 0.3}] [expr {[gate 0 $l 9 7] + 0.3}] 0.23
}
foreach x {-26.0 0 26.0} { via1 $x 17.275 }
hwire metal2 17.275 -26.0 26.0
# trunks on metal3 through the middle: source, core, vbp and xm1's vss
vwire metal3 0 4.275 42.5
foreach y {4.275 30.275} { via12 0 $y }
foreach y {17.275 14.0 42.5} { via2 0 $y }
vwire metal3 2.0 2.0 50.32
foreach y {2.0 16.0 28.0 45.5} { via2 2.0 $y }
via12 2.0 50.32
vwire metal3 -2.0 -8.6 24.0
foreach y {-8.6 -2.0 10.0 24.0} { via2 -2.0 $y }
vwire metal3 -9.5 -6.995 12.0
via2 -9.5 12.0; via12 -9.5 -6.995
# substrate taps round the array and between its rows, so that no strip is 15 um from one
tapring p -41.2 -7.2 41.2 33.2
foreach y {6.5 19.5} { tapstrip p -40.995 $y 40.995 $y }

# pmos units xm3, xm4 and xm5 as A B C C B A in pairs of fingers about shared drains, so that all three
# share one centroid, between dummies tied to vdd
set l 4.0
set yp 44.0
place xpmos sky130_fd_pr__pfet_01v8 0 $yp {w 12 l 4 nf 14 guard 0}
foreach {net y strips} {vdd 39.5 {0 1 3 5 7 9 11 13 14} core 42.5 {2 12} vbp 45.5 {4 10} vbn 48.5 {6 8}} {
    foreach j $strips { via1 [strip 0 $l 14 $j] $y }
}
hwire metal2 42.5 [strip 0 $l 14 2] [strip 0 $l 14 12]
hwire metal2 45.5 [strip 0 $l 14 4] 42.6
hwire metal2 48.5 [strip 0 $l 14 6] 43.4
hwire metal1 [expr {$yp + 6.32}] [expr {[gate 0 $l 14 1] - 0.3}] [expr {[gate 0 $l 14 12] + 0.3}] 0.23
foreach {j k} {0 0 14 13} {
    set xs [strip 0 $l 14 $j]; set xg [gate 0 $l 14 $k]
    rect metal1 [expr {$xs - 0.115 * ($xg > $xs ? 1 : -1)}] [expr {$yp - 6.42}] [expr {($xs + $xg) / 2.0}] [expr {$yp - 5.7}]
}
rect nwell -33.38 35.02 33.38 53.58
tapring n -33.2 35.2 33.2 53.4
hwire metal2 39.5 -32.995 44.2
via1 -32.995 39.5; via1 32.995 39.5

# xrs in six segments in series, with a dummy either side tied to vss so that the outer segments etch as
# the inner ones; the generator centres each head contact 0.9975 past the end of the body
set lr 27.285
set yr -27.0
set top [expr {$yr + $lr / 2.0 + 0.9975}]
set bottom [expr {$yr - $lr / 2.0 - 0.9975}]
place xrs sky130_fd_pr__res_high_po_2p85 -25.0 $yr [list w 2.85 l $lr nx 8 guard 0]
foreach {i y} [list 1 $bottom 2 $top 3 $bottom 4 $top 5 $bottom 6 $top] {
    hwire metal1 $y [rstrip -25.0 2.85 8 $i] [rstrip -25.0 2.85 8 [expr {$i + 1}]] 1.0
}
set xs [rstrip -25.0 2.85 8 1]
via1 $xs $top; vwire metal2 $xs $top -8.6
hwire metal2 -8.6 $xs -2.0
vwire metal1 [rstrip -25.0 2.85 8 7] $top -6.995 0.4
tapstrip p -39.8 -43.5 -39.8 -7.0
foreach y [list $top $bottom] { hwire metal1 $y -39.8 [rstrip -25.0 2.85 8 0] 0.4 }
hwire metal1 $bottom [rstrip -25.0 2.85 8 7] -11.0 0.4
vwire metal1 -11.0 $bottom -6.995 0.4

# xrv in twenty segments in series, level and vss both at the top
set lv 29.08
set yv -27.22
set top [expr {$yv + $lv / 2.0 + 0.9975}]
set bottom [expr {$yv - $lv / 2.0 - 0.9975}]
place xrv sky130_fd_pr__res_high_po_0p35 0 $yv [list w 0.35 l $lv nx 20 guard 0]
for {set i 0} {$i < 19} {incr i} {
    set y [expr {$i % 2 ? $top : $bottom}]
    hwire metal1 $y [rstrip 0 0.35 20 $i] [rstrip 0 0.35 20 [expr {$i + 1}]] 0.5
}
vwire metal1 [rstrip 0 0.35 20 0] $top -6.995 0.25
set xl [rstrip 0 0.35 20 19]
via1 $xl -11.2; vwire metal2 $xl -11.2 -24.2; via2 $xl -24.2

# start-up, supply sense and bias_ok logic: pmos in their own well above a routing channel, nmos below
set pads {}
foreach {name w l x y} {xmv1 0.42 4 14.5 -12.0 xms1 0.42 15 26.0 -12.0 xmo1 0.84 0.15 36.6 -12.0 xmx1 0.42 15 30.0 -16.0} {
    dict set pads $name [single $name pfet $w $l $x $y]
}
foreach {name w l x} {xm6 2 1 13.5 xms2 2 1 18.5 xms3 2 1 23.5 xmx3 0.42 1 28.5 xmx2 0.42 1 33.5 xmo2 0.42 0.15 39.5} {
    dict set pads $name [single $name nfet $w $l $x -29.5]
}
rect nwell 11.02 -19.58 41.48 -9.62
tapring n 11.2 -19.4 41.3 -9.8
tapstrip p 10.2 -32.5 42.0 -32.5
# pads that go straight to a supply: device, terminal (0 source, 2 gate) and the rail's height
foreach {dev term y} {xmv1 0 -10.005 xms1 0 -10.005 xmo1 0 -10.005 xmx1 0 -19.195
                      xmv1 2 -6.995 xms1 2 -6.995 xmx1 2 -6.995
                      xm6 0 -32.5 xms2 0 -32.5 xms3 0 -32.5 xmx3 0 -32.5 xmo2 0 -32.5} {
    set p [dict get $pads $dev]
    set x [lindex $p [expr {2 * $term}]]
    vwire metal2 $x [lindex $p [expr {2 * $term + 1}]] $y
    via1 $x $y
}
vwire metal2 10.2 -32.5 -6.995
via1 10.2 -32.5; via1 10.2 -6.995
hwire metal2 -14.0 41.095 44.2
via1 41.095 -14.0

set chan {vbp -21.0 vbn -21.8 sense -22.6 ready -23.4 level -24.2 both -25.0 bias_ok -25.8}
# pins of each net in the logic block: device and terminal (0 source, 1 drain, 2 gate)
set pins {
    vbp {xms3 1}
    vbn {xm6 1 xm6 2 xms2 2 xmx3 2}
    sense {xms1 1 xms2 1 xms3 2}
    ready {xmx1 1 xmo1 2 xmx2 1 xmo2 2}
    level {xmv1 1 xmx2 2}
    both {xmx3 1 xmx2 0}
    bias_ok {xmo1 1 xmo2 1}
}
# vbp and vbn run on to the risers beside the arrays, vbp's line above vbn's so that neither crosses the other
set ends {vbp {42.6} vbn {43.4} level {7.885} ready {36.0}}
foreach {net y} $chan {
    set xs {}
    if {[dict exists $ends $net]} { set xs [dict get $ends $net] }
    foreach {dev term} [dict get $pins $net] {
        set p [dict get $pads $dev]
        set x [lindex $p [expr {2 * $term}]]
        vwire metal2 $x [lindex $p [expr {2 * $term + 1}]] $y
        via2 $x $y
        lappend xs $x
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
}
# risers on metal3 from the pmos lines to the logic block
via2 42.6 45.5; vwire metal3 42.6 -21.0 45.5
via2 43.4 48.5; vwire metal3 43.4 -21.8 48.5
via2 44.2 39.5; vwire metal3 44.2 -38.0 39.5
via2 44.2 -14.0

# hold capacitor with its bottom plate on vdd and its top plate dropping to ready
place xcx sky130_fd_pr__cap_mim_m3_1 36.0 -38.0 {w 5 l 5}
hwire metal3 -38.0 39.0 44.2 0.4
via3 36.0 -23.4 0.21
vwire metal4 36.0 -38.0 -23.4 0.4

# ports
tag vdd metal1 0 53.195 1
tag vss metal1 -40.995 13.0 1
tag vbn metal3 43.4 10.0 1
tag vbp metal3 42.6 10.0 1
tag bias_ok metal3 39.0 -25.8 1

write_cell tp_bias $out
