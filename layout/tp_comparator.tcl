source [file join [file dirname [info script]] draw.tcl]
set out [open_cell tp_comparator]

# preamplifier pair: ten fingers of 10/1, a dummy at each end tied to the tail,
# inp on fingers 1 2 7 8 and inn on 3 to 6, so both share one centroid
set l 1.0
place xpair sky130_fd_pr__nfet_01v8 0 0 {w 10 l 1 nf 10 guard 0}
foreach j {0 1 3 5 7 9 10} { via1 [strip 0 $l 10 $j] -3.0 }
hwire metal2 -3.0 [strip 0 $l 10 0] [strip 0 $l 10 10]
foreach j {2 8} { via1 [strip 0 $l 10 $j] 3.0 }
hwire metal2 3.0 -7.6 [strip 0 $l 10 8]
foreach j {4 6} { via1 [strip 0 $l 10 $j] 1.0 }
hwire metal2 1.0 [strip 0 $l 10 2] 7.6
foreach {k1 k2} {1 2 3 6 7 8} { hwire metal1 5.275 [expr {[gate 0 $l 10 $k1] - 0.3}] [expr {[gate 0 $l 10 $k2] + 0.3}] 0.23 }
foreach {j k} {0 0 10 9} {
    set xs [strip 0 $l 10 $j]; set xg [gate 0 $l 10 $k]
    rect metal1 [expr {$xs - 0.115 * ($xg > $xs ? 1 : -1)}] 4.7 [expr {($xs + $xg) / 2.0}] 5.42
}
foreach k {1 8} {
    set xg [gate 0 $l 10 $k]
    vwire metal1 $xg 5.275 5.825; via1 $xg 5.825
}
hwire metal2 5.825 -9.5 [gate 0 $l 10 8]
set xg [gate 0 $l 10 5]
vwire metal1 $xg 5.275 6.6; via1 $xg 6.6
hwire metal2 6.6 $xg 9.5

# preamplifier tail
place xpretail sky130_fd_pr__nfet_01v8 0 -14 {w 10 l 1 nf 8 guard 0}
foreach j {1 3 5 7} { via1 [strip 0 $l 8 $j] -11.5 }
hwire metal2 -11.5 [strip 0 $l 8 1] [strip 0 $l 8 7]
via2 0 -11.5; vwire metal3 0 -11.5 -3.0 0.4; via2 0 -3.0
foreach j {0 2 4 6 8} { via1 [strip 0 $l 8 $j] -16.5 }
hwire metal2 -16.5 [strip 0 $l 8 0] [strip 0 $l 8 8]
hwire metal1 -8.725 [expr {[gate 0 $l 8 0] - 0.3}] [expr {[gate 0 $l 8 7] + 0.3}] 0.23
set xg [gate 0 $l 8 3]
vwire metal1 $xg -8.725 -8.0; via1 $xg -8.0
hwire metal2 -8.0 $xg 34.0

# decision pair: two rows of 4/1.5 fingers, A B in the lower row and B A in the upper,
# with dummies at the row ends tied to the drain beside them
set l 1.5
foreach {row y left right} {1 10.5 dec_a dec_b 2 17.5 dec_b dec_a} {
    place xdec$row sky130_fd_pr__nfet_01v8 0 $y {w 4 l 1.5 nf 4 guard 0}
    foreach {j k} {0 0 4 3} {
        set xs [strip 0 $l 4 $j]; set xg [gate 0 $l 4 $k]
        rect metal1 [expr {$xs - 0.115 * ($xg > $xs ? 1 : -1)}] [expr {$y + 1.7}] [expr {($xs + $xg) / 2.0}] [expr {$y + 2.42}]
    }
    via1 0 [expr {$y - 1.0}]
    hwire metal2 [expr {$y - 1.0}] -9.5 9.5
    via2 -9.5 [expr {$y - 1.0}]; via2 9.5 [expr {$y - 1.0}]
}
# lower row: dec_a on the left strips, dec_b on the right
foreach j {0 1} { via1 [strip 0 $l 4 $j] 11.5 }
foreach j {3 4} { via1 [strip 0 $l 4 $j] 11.5 }
hwire metal2 11.5 -5.0 [strip 0 $l 4 1]
hwire metal2 11.5 [strip 0 $l 4 3] 5.0
via2 -5.0 11.5; via2 5.0 11.5
set xa [gate 0 $l 4 1]; set xb [gate 0 $l 4 2]
vwire metal1 $xa 12.775 13.4; via1 $xa 13.4; hwire metal2 13.4 $xa 7.6; via2 7.6 13.4
vwire metal1 $xb 12.775 14.1; via1 $xb 14.1; hwire metal2 14.1 -7.6 $xb; via2 -7.6 14.1
# upper row: dec_b on the left strips, dec_a on the right
foreach j {0 1} { via1 [strip 0 $l 4 $j] 18.7 }
foreach j {3 4} { via1 [strip 0 $l 4 $j] 17.7 }
hwire metal2 18.7 [strip 0 $l 4 0] 5.0
hwire metal2 17.7 -5.0 [strip 0 $l 4 4]
via2 5.0 18.7; via2 -5.0 17.7
vwire metal1 $xa 19.775 20.4; via1 $xa 20.4; hwire metal2 20.4 -7.6 $xa; via2 -7.6 20.4
vwire metal1 $xb 19.775 20.4; via1 $xb 20.4; hwire metal2 20.4 $xb 7.6; via2 7.6 20.4

# pre_n and pre_p trunks, mirror images about the axis
vwire metal3 -7.6 -52.0 20.4 0.4
vwire metal3 7.6 -52.0 20.4 0.4
via2 -7.6 3.0; via2 7.6 1.0
vwire metal3 -5.0 11.5 31.0 0.4
vwire metal3 5.0 11.5 31.0 0.4
# the tail's riser beside pre_p has a twin beside pre_n, so that both trunks see the same neighbour
vwire metal3 -9.5 -12.0 16.3 0.4
vwire metal3 9.5 -12.0 16.3 0.4

# decision tail
set l 1.0
place xdectail sky130_fd_pr__nfet_01v8 16.5 -14 {w 8 l 1 nf 5 guard 0}
foreach j {1 3 5} { via1 [strip 16.5 $l 5 $j] -12.0 }
hwire metal2 -12.0 9.5 [strip 16.5 $l 5 5]
via2 9.5 -12.0
foreach j {0 2 4} { via1 [strip 16.5 $l 5 $j] -16.0 }
hwire metal2 -16.0 [strip 16.5 $l 5 0] [strip 16.5 $l 5 4]
hwire metal1 -9.725 [expr {[gate 16.5 $l 5 0] - 0.3}] [expr {[gate 16.5 $l 5 4] + 0.3}] 0.23
vwire metal1 16.5 -9.725 -8.0; via1 16.5 -8.0

# preamplifier loads: each of rpre_n and rpre_p in two halves, interdigitated as A B B A between dummies,
# with the halves joined at the bottom and pre_n, pre_cm, pre_p, pre_cm along the top
set yr -33.32
set top [expr {$yr + 7.07}]
set bottom [expr {$yr - 7.07}]
place xrload sky130_fd_pr__res_high_po_1p41 0 $yr {w 1.41 l 12.14 nx 6 guard 0}
via1 -2.835 -25.5; hwire metal2 -25.5 -7.6 -2.835; via2 -7.6 -25.5
via1 0.945 -25.5; hwire metal2 -25.5 0.945 7.6; via2 7.6 -25.5
via1 -0.945 -26.9; via1 2.835 -26.9; hwire metal2 -26.9 -0.945 3.8
hwire metal1 $bottom -0.945 0.945 0.6
via1 -2.835 $bottom; via1 2.835 $bottom; hwire metal2 $bottom -2.835 2.835
foreach x {-4.725 4.725} {
    vwire metal1 $x $bottom $top 0.4
    hwire metal1 $yr $x [expr {$x < 0 ? -6.4 : 6.4}] 0.4
}
tapstrip p -6.4 -41.0 -6.4 -25.8
tapstrip p 6.4 -41.0 6.4 -25.8
via1 -6.4 -38.0; via1 6.4 -38.0; hwire metal2 -38.0 -6.4 6.4
hwire metal1 $yr -12.0 -6.4 0.4; via12 -12.0 $yr

place xrcm sky130_fd_pr__res_high_po_1p41 0 -55 {w 1.41 l 20 guard 0}
# pre_cm rises on both sides so that it passes pre_n and pre_p alike
hwire metal2 -26.9 -3.8 -0.945
foreach x {-3.8 3.8} { via2 $x -26.9; vwire metal3 $x -26.9 -44.0; via2 $x -44.0 }
hwire metal2 -44.0 -3.8 3.8; via1 0 -44.0
via1 0 -66.0; hwire metal2 -66.0 0 45.0; via2 45.0 -66.0

# hysteresis switches either side of the pair
single xhystn nfet 1 0.15 -13.5 0 1.6
single xhystp nfet 1 0.15 13.5 0 1.6
hwire metal2 0 -12.2 -7.6; via2 -7.6 0
hwire metal2 0 12.2 7.6; via2 7.6 0
foreach x {-14.8 14.8} { via2 $x 0; vwire metal3 $x 0 -1.5; via3 $x -1.5 }
hwire metal4 -1.5 -14.8 33.5
via2 -13.5 1.6; via3 -13.5 1.6
via2 13.5 1.6; vwire metal3 13.5 1.6 2.4; via3 13.5 2.4
hwire metal4 1.6 -13.5 42.0
hwire metal4 2.4 13.5 43.0

# preamplifier capacitor as two anti-parallel halves below the loads, each with its top plate
# on the trunk beside it and its bottom plate on the far trunk, bottom-plate straps facing out
place xcpre_n sky130_fd_pr__cap_mim_m3_1 -15.92 -52.0 {w 11.98 l 11.98} 1
place xcpre_p sky130_fd_pr__cap_mim_m3_1 15.92 -52.0 {w 11.98 l 11.98}
foreach side {-1 1} {
    set x [expr {$side * 7.6}]
    via3 $x -52.0; hwire metal4 -52.0 $x [expr {$side * 10.0}] 0.5
    vwire metal3 [expr {$side * 10.0}] -46.2 -41.5 0.4
}
via2 -10.0 -41.5; hwire metal2 -41.5 -10.0 7.6; via2 7.6 -41.5
via2 10.0 -42.5; hwire metal2 -42.5 -7.6 10.0; via2 -7.6 -42.5

# bias and hysteresis tail
single xbiasnd nfet 8 1 24.0 -14.0 -8.0
single xbiasin nfet 2 1 28.0 -14.0 -9.0
single xhysttail nfet 0.75 1 32.0 -14.0 -8.0
via2 25.3 -14.0; vwire metal3 25.3 -14.0 -8.0; via2 25.3 -8.0
hwire metal2 -9.0 28.0 36.0
foreach x {22.7 26.7 30.7} { vwire metal2 $x -14.0 -17.0 }
hwire metal2 -17.0 -12.0 34.0
rect metal2 -5.31 -17.0 -5.01 -16.5
rect metal2 18.3 -17.0 18.6 -16.0
via2 -12.0 -17.0
via2 33.3 -14.0; vwire metal3 33.3 -14.0 -1.5; via3 33.3 -1.5
via2 29.3 -14.0; vwire metal3 29.3 -14.0 21.0

# substrate taps around the nmos
tapstrip p -6.0 -21.0 34.0 -21.0
foreach x {-6.0 12.3 22.7 26.7 30.7} { vwire metal1 $x -21.0 -17.0 0.3; via1 $x -17.0 }
tapstrip p -10.0 -9.0 -10.0 22.0
hwire metal1 10.0 -12.0 -10.0 0.4; via12 -12.0 10.0
tapstrip p 11.0 -17.0 11.0 22.0
via1 11.0 -17.0

# wells A and B, mirror images, each with an n-tap ring on its own port and a p-tap ring
set yw 30.0
foreach {side net vnet cnet} {-1 wella dec_a dec_b 1 wellb dec_b dec_a} {
    set xd [expr {$side * 7.2}]
    set xc [expr {$side * 3.6}]
    set flip [expr {$side > 0}]
    foreach {name x} [list xload_d$net $xd xload_c$net $xc] {
        place $name sky130_fd_pr__pfet_01v8 $x $yw {w 5 l 0.15 nf 2 guard 0} $flip
        set g [expr {$x - $side * 0.24}]
        set o [expr {$x + $side * 0.24}]
        rect poly [expr {$o - 0.075}] [expr {$yw + 2.5}] [expr {$o + 0.075}] [expr {$yw + 2.955}]
        rect poly [expr {min($o,$g) - 0.085}] [expr {$yw + 2.685}] [expr {max($o,$g) + 0.085}] [expr {$yw + 2.955}]
        foreach d {-1 1} {
            set xs [expr {$x + $d * 0.48}]
            hwire metal1 [expr {$yw - 1.5}] $xs [expr {$x + $d * 1.2}]
            via1 [expr {$x + $d * 1.2}] [expr {$yw - 1.5}]
        }
        via1 $x [expr {$yw + 1.0}]
        rect metal1 [expr {$o - 0.145}] [expr {$yw - 3.02}] [expr {$o + 0.145}] [expr {$yw - 2.705}]
        vwire metal1 $g [expr {$yw + 2.82}] [expr {$yw + 3.37}]
        via1 $g [expr {$yw + 3.37}]
    }
    hwire metal2 [expr {$yw - 1.5}] [expr {$side * 2.4}] [expr {$side * 8.4}]
    hwire metal2 [expr {$yw + 1.0}] $xc $xd
    via2 [expr {$side * 5.0}] [expr {$yw + 1.0}]
    set gd [expr {$xd - $side * 0.24}]
    vwire metal2 $gd [expr {$yw + 1.0}] [expr {$yw + 3.37}]
    via2 [expr {$side * 8.4}] [expr {$yw - 1.5}]
    vwire metal3 [expr {$side * 8.4}] [expr {$yw - 1.5}] 37.5
    via3 [expr {$side * 8.4}] 37.5
    set x1 [expr {$side * 1.4}]; set x2 [expr {$side * 10.2}]
    rect nwell $x1 [expr {$yw - 4.2}] $x2 [expr {$yw + 5.0}]
    tapring n [expr {min($x1,$x2) + 0.18}] [expr {$yw - 4.02}] [expr {max($x1,$x2) - 0.18}] [expr {$yw + 4.82}]
    tapring p [expr {min($x1,$x2) - 0.81}] [expr {$yw - 5.01}] [expr {max($x1,$x2) + 0.81}] [expr {$yw + 5.81}]
}
# cross-coupled gates, mirror images: each drops on metal3 to the dummy tie of the upper
# decision row's outer strip, which carries the other side's drain
foreach side {-1 1} {
    set x [expr {$side * (3.6 - 0.24)}]
    via12 $x 33.37
    vwire metal3 $x 19.56 33.37 0.4
    via12 $x 19.56
}
hwire metal1 [expr {$yw - 4.8}] -0.8 0.8 0.3
hwire metal1 [expr {$yw - 4.0}] -12.0 -10.8 0.4; via12 -12.0 [expr {$yw - 4.0}]
vwire metal3 -12.0 -33.32 26.0 0.4

# buffer in its own well on vdd: pmos row above a routing channel, nmos row below
set prow 32.0
set nrow 15.0
set pads {}
foreach {name w l x} {xbiaspd 4 1 19.0 xbiaspm 4 1 22.9 xbufpa 5 0.15 26.8 xbufpb 5 0.15 30.7 xinv1p 1 0.15 34.6 xinv2p 2 0.15 38.5} {
    dict set pads $name [single $name pfet $w $l $x $prow]
    vwire metal1 [expr {$x - 1.3}] $prow 36.2
}
foreach {name w l x} {xbufnd 4 1 28.75 xbufnm 4 1 32.65 xinv1n 0.5 0.15 36.55 xinv2n 1 0.15 40.45} {
    dict set pads $name [single $name nfet $w $l $x $nrow]
    vwire metal1 [expr {$x - 1.3}] 12.0 $nrow
}
rect nwell 16.5 28.4 42.0 36.8
tapstrip n 17.0 36.2 41.5 36.2
vwire metal1 17.2 36.2 37.5; via123 17.2 37.5
tapstrip p 26.5 12.0 43.0 12.0

set chan {bias_p 21.0 out 21.7 out_b 22.4 dec_a 23.1 vdd 23.8 dec_b 24.5 buf_m 25.2 bias_l 25.9 buf 26.6 vss 27.3}
# pins of each net in the buffer block: device and terminal (0 source, 1 drain, 2 gate)
set pins {
    bias_p {xbiaspd 1 xbiaspd 2 xbiaspm 2}
    bias_l {xbiaspm 1}
    dec_a {xbufpa 2}
    dec_b {xbufpb 2}
    buf {xbufpa 1 xbufnm 1 xinv1p 2 xinv1n 2}
    buf_m {xbufpb 1 xbufnd 1 xbufnd 2 xbufnm 2}
    out_b {xinv1p 1 xinv1n 1 xinv2p 2 xinv2n 2}
    out {xinv2p 1 xinv2n 1}
    vdd {xbiaspd 0 xbiaspm 0 xbufpa 0 xbufpb 0 xinv1p 0 xinv2p 0}
    vss {xbufnd 0 xbufnm 0 xinv1n 0 xinv2n 0}
}
# dec_a's row runs on past its pin to where dec_b's ends, so that both carry the same load to the supplies
set ends {bias_p {29.3} out {42.0} out_b {43.0} bias_l {15.5} dec_a {16.8 30.7} dec_b {17.8} vdd {45.0} vss {10.8}}
foreach {net y} $chan {
    set xs {}
    if {[dict exists $ends $net]} { set xs [dict get $ends $net] }
    foreach {dev term} [dict get $pins $net] {
        set p [dict get $pads $dev]
        set x [lindex $p [expr {2 * $term}]]
        set yp [lindex $p [expr {2 * $term + 1}]]
        vwire metal2 $x $yp $y
        via2 $x $y
        lappend xs $x
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.38
}
via2 45.0 23.8
vwire metal3 45.0 -66.0 37.5 0.4
via3 45.0 37.5
hwire metal4 37.5 -8.4 45.0 0.5
via12 10.8 27.3
vwire metal3 42.0 1.6 21.7; vwire metal3 43.0 2.4 22.4
via3 42.0 1.6; via3 43.0 2.4
via3 33.3 -1.5
vwire metal3 15.5 -8.0 25.9; via2 15.5 -8.0
via3 -5.0 23.1; via3 5.0 24.5
hwire metal4 23.1 -5.0 17.8; hwire metal4 24.5 -5.0 17.8
via3 16.8 23.1 0.21; via3 17.8 24.5 0.21

# ports and probed nets
tag vdd metal4 0 37.5 1
tag vss metal2 -8.5 -17.0 1
tag inp metal2 -9.5 5.825 1
tag inn metal2 9.5 6.6 1
tag wella metal1 -9.815 30.0 1
tag wellb metal1 9.815 30.0 1
tag vbn metal2 36.0 -9.0 1
tag out metal3 40.0 21.7 1
tag pre_n metal3 -7.6 -10.0
tag pre_p metal3 7.6 -10.0
tag dec_a metal3 -5.0 22.0
tag dec_b metal3 5.0 22.0
tag buf metal3 30.0 23.8

write_cell tp_comparator $out
