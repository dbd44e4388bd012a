source [file join [file dirname [info script]] draw.tcl]
set out [open_cell tp_opamp]

# tail and its reference: twelve fingers of 4/2, a dummy at each end on vss, the diode's two fingers
# at the centre with two pairs of tail fingers on either side, so the diode and the tail's eight
# fingers share one centroid
set l 2.0
place xtail sky130_fd_pr__nfet_01v8 0 0 {w 4 l 2 nf 12 guard 0}
foreach j {0 1 3 5 7 9 11 12} { via1 [strip 0 $l 12 $j] -1.0 }
hwire metal2 -1.0 [strip 0 $l 12 0] [strip 0 $l 12 12]
foreach j {2 4 8 10} { via1 [strip 0 $l 12 $j] 1.0 }
hwire metal2 1.0 [strip 0 $l 12 2] [strip 0 $l 12 10]
hwire metal1 2.275 [gate 0 $l 12 1] [gate 0 $l 12 10] 0.23
rect metal1 -0.115 1.9 0.115 2.39
tie 0 0 nfet 4 $l 12 0 0 -1
tie 0 0 nfet 4 $l 12 12 11 -1
foreach x {-13.74 -2.29 2.29 13.74} { vwire metal2 $x -1.0 -4.5; via1 $x -4.5 }

# input pair, source halves: ten fingers of 12/1.5, a dummy at each end tied to the tail,
# inp on fingers 1 2 7 8 and inn on 3 to 6, so both share one centroid
set l 1.5
place xsource sky130_fd_pr__nfet_01v8 0 12 {w 12 l 1.5 nf 10 guard 0}
foreach j {0 1 3 5 7 9 10} { via1 [strip 0 $l 10 $j] 8.0 }
hwire metal2 8.0 [strip 0 $l 10 0] [strip 0 $l 10 10]
foreach j {2 8} { via1 [strip 0 $l 10 $j] 12.0 }
hwire metal2 12.0 [strip 0 $l 10 2] 16.5
foreach j {4 6} { via1 [strip 0 $l 10 $j] 14.0 }
hwire metal2 14.0 [strip 0 $l 10 4] [strip 0 $l 10 6]
foreach {k1 k2} {1 2 3 6 7 8} { hwire metal1 18.275 [gate 0 $l 10 $k1] [gate 0 $l 10 $k2] 0.23 }
tie 0 12 nfet 12 $l 10 0 0 -1
tie 0 12 nfet 12 $l 10 10 9 -1
via2 0 1.0; vwire metal3 0 1.0 8.0; via2 0 8.0

# input pair, drain halves: four groups of two 12/0.5 fingers between dummies tied to the split,
# inp's groups outside and inn's inside, so both share one centroid. the groups stand apart, since
# no strip is common to both sides.
set l 0.5
foreach {n gx side} {1 -6.75 1 2 -2.25 2 3 2.25 2 4 6.75 1} {
    place xdrain$n sky130_fd_pr__nfet_01v8 $gx 28 {w 12 l 0.5 nf 4 guard 0}
    foreach j {0 1 3 4} { via1 [strip $gx $l 4 $j] [expr {$side == 1 ? 25.0 : 27.0}] }
    via1 $gx [expr {$side == 1 ? 31.0 : 29.0}]
    hwire metal1 21.725 [gate $gx $l 4 1] [gate $gx $l 4 2] 0.23
    tie $gx 28 nfet 12 $l 4 0 0 1
    tie $gx 28 nfet 12 $l 4 4 3 1
}
hwire metal2 25.0 -8.33 8.33
hwire metal2 27.0 -3.83 3.83
hwire metal2 29.0 -2.25 2.25
hwire metal2 31.0 -6.75 6.75
foreach x {-4.5 4.5} { via2 $x 12.0; vwire metal3 $x 12.0 25.0; via2 $x 25.0 }
via2 0 14.0; vwire metal3 0 14.0 27.0; via2 0 27.0

# gate lines between the halves, inp below inn
# the stubs start at the gate bars' centre line, clear of the drain strips they face
foreach {x y} {-5.37 19.4 0 20.6 5.37 19.4} { rect metal1 [expr {$x - 0.15}] 18.275 [expr {$x + 0.15}] $y; via1 $x $y }
foreach {x y} {-6.75 19.4 -2.25 20.6 2.25 20.6 6.75 19.4} { rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 21.725; via1 $x $y }
hwire metal2 19.4 -30.0 6.75
hwire metal2 20.6 -30.0 2.25

# mirror loads: ten fingers of 8/2, a dummy at each end on vdd, xload2 on fingers 1 2 7 8 and the
# diode xload1 on 3 to 6, so both share one centroid
set l 2.0
place xloads sky130_fd_pr__pfet_01v8 0 42.5 {w 8 l 2 nf 10 guard 0}
foreach j {0 1 3 5 7 9 10} { via1 [strip 0 $l 10 $j] 44.5 }
foreach j {2 8} { via1 [strip 0 $l 10 $j] 41.0 }
hwire metal2 41.0 [strip 0 $l 10 2] 23.5
hwire metal1 38.18 [gate 0 $l 10 1] [gate 0 $l 10 8] 0.23
foreach j {4 6} { set x [strip 0 $l 10 $j]; rect metal1 [expr {$x - 0.115}] 38.065 [expr {$x + 0.115}] 38.6 }
tie 0 42.5 pfet 8 $l 10 0 0 1
tie 0 42.5 pfet 8 $l 10 10 9 1
via2 0 29.0; vwire metal3 0 29.0 38.18; via12 0 38.18
foreach x {-6.0 6.0} { via2 $x 31.0; vwire metal3 $x 31.0 41.0; via2 $x 41.0 }

# output stage: thirteen fingers of 8/1, the loads' height, in their well
set l 1.0
place xdrive sky130_fd_pr__pfet_01v8 33 42.5 {w 8 l 1 nf 13 guard 0}
foreach j {0 2 4 6 8 10 12} { via1 [strip 33 $l 13 $j] 44.5 }
foreach j {1 3 5 7 9 11 13} { via1 [strip 33 $l 13 $j] 40.5 }
hwire metal2 40.5 [strip 33 $l 13 1] [strip 33 $l 13 13]
hwire metal1 38.18 23.5 [gate 33 $l 13 12] 0.23
via1 23.5 38.18; vwire metal2 23.5 38.18 41.0

# sink: twenty fingers of 2/1, the bias's own unit
place xsink sky130_fd_pr__nfet_01v8 33 28 {w 2 l 1 nf 20 guard 0}
foreach j {0 2 4 6 8 10 12 14 16 18 20} { via1 [strip 33 $l 20 $j] 27.5 }
hwire metal2 27.5 [strip 33 $l 20 0] 48.0
foreach j {1 3 5 7 9 11 13 15 17 19} { via1 [strip 33 $l 20 $j] 28.5 }
hwire metal2 28.5 [strip 33 $l 20 1] [strip 33 $l 20 19]
hwire metal1 29.275 [gate 33 $l 20 0] 46.5 0.23
via1 46.5 29.275; hwire metal2 29.275 46.5 49.0

# compensation: the miller capacitor's bottom plate on out, which drives its substrate capacitance,
# and its top plate to the zero resistor on metal4
place xcc sky130_fd_pr__cap_mim_m3_1 33 9 {w 26 l 26}
place xrz sky130_fd_pr__res_high_po_1p41 16.5 10 {w 1.41 l 2 guard 0}
via1 16.5 12.0
via1 16.5 8.0; hwire metal2 8.0 16.5 17.6; via2 17.6 8.0; via3 17.6 8.0
hwire metal4 8.0 17.6 20.5 0.4
via2 33.645 40.5; vwire metal3 33.645 21.5 40.5; via2 33.645 28.5

# tail reference: two fingers of 48/4, the bias's own pmos unit, drain on the middle strip
set l 4.0
place xreference sky130_fd_pr__pfet_01v8 -21.5 23 {w 48 l 4 nf 2 guard 0}
via1 -21.5 2.275; hwire metal2 2.275 -21.5 [gate 0 2.0 12 1]; via1 [gate 0 2.0 12 1] 2.275
hwire metal1 47.32 [gate -21.5 $l 2 0] [gate -21.5 $l 2 1] 0.23
via1 -21.5 47.32; hwire metal2 47.32 -30.0 -21.5
foreach j {0 2} { via1 [strip -21.5 $l 2 $j] 44.5 }
hwire metal2 44.5 -27.9 43.3
via1 -27.9 44.5; via1 43.3 44.5

# wells and taps
rect nwell -28.6 -3.6 -15.5 48.9
rect nwell -28.6 36.0 44.0 48.9
tapstrip n -27.9 -2.9 -27.9 48.3
tapstrip n -27.9 -2.9 -16.2 -2.9
tapstrip n -27.9 48.3 43.3 48.3
tapstrip n -15.0 36.6 43.3 36.6
tapstrip n 43.3 36.6 43.3 48.3
tapstrip p -28.6 -4.5 48.0 -4.5
tapstrip p 48.0 -4.5 48.0 35.5
tapstrip p -14.8 35.5 48.0 35.5
tapstrip p -12.0 4.0 -12.0 35.5
tapstrip p 12.0 4.0 12.0 35.5
tapstrip p 19.0 24.5 48.0 24.5
tapstrip p 19.0 24.5 19.0 35.5
via1 48.0 27.5

# ports and inner nets
tag vdd metal1 0 48.3 1
tag vss metal1 0 -4.5 1
tag inp metal2 -29.5 19.4 1
tag inn metal2 -29.5 20.6 1
tag out metal3 33.645 33.0 1
tag vbn metal2 48.8 29.275 1
tag vbp metal2 -29.5 47.32 1
tag tail metal3 0 4.5
tag split1 metal3 -4.5 18.0
tag split2 metal3 0 17.0
tag mirror metal3 0 33.0
tag stage1 metal3 6.0 36.0
tag zero metal4 19.0 8.0
tag reference metal2 -14.0 2.275

write_cell tp_opamp $out
