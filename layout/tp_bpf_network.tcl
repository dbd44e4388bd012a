source [file join [file dirname [info script]] draw.tcl]
set out [open_cell tp_bpf_network]

# filter resistors: 38 equal units in two rows of 19 between end dummies. r1, r2 and r3 each have
# their units' centroid on the middle column, so that a gradient along the rows moves all three alike;
# across the rows the odd counts leave r1's and r2's centroids 6 and 9 um above r3's
set l 35.255
set xr -30.0
set rows {upper 22.5 lower -22.5}
foreach {row y} $rows {
    place xunits_$row sky130_fd_pr__res_high_po_5p73 $xr $y [list w 5.73 l $l nx 21 guard 0]
}
proc column {c} { return [expr {-30.0 + 6.21 * $c}] }
set offset [expr {$l / 2.0 + 0.9975}]
# pad centre of a unit: row, column, end t or b
proc pad {row c end} {
    global offset
    set y [expr {$row eq "upper" ? 22.5 : -22.5}]
    return [expr {$end eq "t" ? $y + $offset : $y - $offset}]
}
# adjacent units joined at one end
proc link {row c end} {
    hwire metal1 [pad $row $c $end] [column $c] [column [expr {$c + 1}]] 1.6
}
# a unit's end taken to a metal2 track through a metal3 stub, offset within the pad so that
# the upper and lower rows' stubs in the middle channel never meet
proc stub {row c end track} {
    set x [expr {[column $c] + ($row eq "upper" ? -1.4 : 1.4)}]
    set y [pad $row $c $end]
    via12 $x $y
    vwire metal3 $x $y $track 0.4
    via2 $x $track
    return $x
}
proc track {y x1 x2} { hwire metal2 $y $x1 $x2 0.4 }

# r3 from out to inn: upper -3 to -9, lower -9 to -3, lower -1 and 1, lower 3 to 9, upper 9 to 3
set xs [stub upper -3 t 43.2]
track 43.2 -63.52 $xs
foreach {c end} {-4 b -5 t -6 b -7 t -8 b -9 t} { link upper $c $end }
vwire metal1 [column -9] [pad upper -9 b] [pad lower -9 t] 2.0
foreach {c end} {-9 b -8 t -7 b -6 t -5 b -4 t} { link lower $c $end }
track -43.2 [stub lower -3 b -43.2] [stub lower -1 b -43.2]
track 1.5 [stub lower -1 t 1.5] [stub lower 1 t 1.5]
track -43.2 [stub lower 1 b -43.2] [stub lower 3 b -43.2]
foreach {c end} {3 t 4 b 5 t 6 b 7 t 8 b} { link lower $c $end }
vwire metal1 [column 9] [pad lower 9 t] [pad upper 9 b] 2.0
foreach {c end} {8 t 7 b 6 t 5 b 4 t 3 b} { link upper $c $end }
track 46.2 [stub upper 3 t 46.2] 63.52

# r1 from in to a: upper -1 to 1, lower 2, lower -2
track 44.2 -97.0 [stub upper -1 t 44.2]
link upper -1 b
link upper 0 t
track 0.5 [stub upper 1 b 0.5] [stub lower 2 t 0.5]
track -44.2 [stub lower 2 b -44.2] [stub lower -2 b -44.2]

# a joins r1's end to r2's start and rises to the capacitors' bottom plate
vwire metal1 [column -2] [pad lower -2 t] [pad upper -2 b] 2.0
set xa [expr {[column -2] + 1.4}]
via12 $xa [pad upper -2 b]
vwire metal3 $xa [pad upper -2 b] 49.0 0.4

# r2 from a to its return switch: upper -2, upper 2, lower 0
track 45.2 [stub upper -2 t 45.2] [stub upper 2 t 45.2]
track -0.5 [stub upper 2 b -0.5] [stub lower 0 t -0.5]
track -45.2 [stub lower 0 b -45.2] 66.0

# end dummies shorted to the substrate taps
foreach {row y} $rows {
    foreach {c xt} {-10 -96.5 10 36.3} {
        vwire metal1 [column $c] [pad $row $c b] [pad $row $c t] 1.0
        hwire metal1 $y [column $c] $xt 0.6
    }
}

# quiet low-pass resistor: twelve units in series between end dummies
set xq 44.0
set yq -3.0
place xquiet_units sky130_fd_pr__res_high_po_0p35 $xq $yq {w 0.35 l 94.4 nx 14 guard 0}
proc stripe {i} { return [expr {44.0 + ($i - 6.5) * 0.83}] }
set qt [expr {$yq + 94.4 / 2.0 + 0.9975}]
set qb [expr {$yq - 94.4 / 2.0 - 0.9975}]
foreach i {1 3 5 7 9 11} { hwire metal1 $qt [stripe $i] [stripe [expr {$i + 1}]] 0.5 }
foreach i {2 4 6 8 10} { hwire metal1 $qb [stripe $i] [stripe [expr {$i + 1}]] 0.5 }
foreach {i xt} {0 36.3 13 51.5} {
    vwire metal1 [stripe $i] $qb $qt 0.25
    hwire metal1 $qb [stripe $i] $xt 0.5
}
via1 [stripe 1] $qb
vwire metal2 [stripe 1] $qb -55.5
hwire metal2 -55.5 [stripe 1] 58.0 0.4
via2 58.0 -55.5
vwire metal3 58.0 -55.5 -12.0 0.4
via1 [stripe 12] $qb
vwire metal2 [stripe 12] $qb -53.5
hwire metal2 -53.5 [stripe 12] 80.0 0.4
via2 80.0 -53.5
vwire metal3 80.0 -53.5 40.0 0.4
via3 80.0 40.0

# switches: sources on even strips, drains on odd, gates joined top and bottom on the left
# w is the total width, as in the schematic
proc transistor {name w x y} {
    place $name sky130_fd_pr__nfet_01v8 $x $y [list w [expr {$w / 4.0}] l 0.15 nf 4 guard 0]
    foreach j {0 2 4} { via1 [strip $x 0.15 4 $j] [expr {$y - 2.0}] }
    foreach j {1 3} { via1 [strip $x 0.15 4 $j] [expr {$y + 2.0}] }
    hwire metal2 [expr {$y - 2.0}] [strip $x 0.15 4 0] [strip $x 0.15 4 4]
    hwire metal2 [expr {$y + 2.0}] [strip $x 0.15 4 1] [strip $x 0.15 4 3]
    set xg [expr {[strip $x 0.15 4 0] - 0.6}]
    foreach d {1 -1} {
        hwire metal1 [expr {$y + $d * ($w / 8.0 + 0.275)}] $xg [expr {[gate $x 0.15 4 3] + 0.15}] 0.23
    }
    vwire metal1 $xg [expr {$y - $w / 8.0 - 0.275}] [expr {$y + $w / 8.0 + 0.275}]
    via1 $xg $y
    return $xg
}
# low-pass bypass: drain on vcm, source on quiet
set xg [transistor xquiet_bypass 40 64.0 -15.0]
hwire metal2 -15.0 55.0 $xg
hwire metal2 -13.0 58.0 [strip 64.0 0.15 4 3]
via2 58.0 -13.0
hwire metal2 -17.0 [strip 64.0 0.15 4 0] 80.0
via2 80.0 -17.0
# r2 return switch: drain on r2_return, source on vss
set xg [transistor xr2_switch 32 64.0 -38.0]
hwire metal2 -38.0 55.0 $xg
hwire metal2 -36.0 [strip 64.0 0.15 4 3] 66.0
vwire metal2 66.0 -36.0 -45.2 0.4
hwire metal2 -40.0 60.0 [strip 64.0 0.15 4 0]
via1 60.0 -40.0
vwire metal1 60.0 -40.0 -58.0

# substrate taps, all on vss
tapstrip p -96.5 -58.0 -96.5 50.5
tapstrip p 36.3 -58.0 36.3 40.0
tapstrip p 51.5 -58.0 51.5 40.0
tapstrip p -96.5 -58.0 92.0 -58.0

# capacitors: units of 28.7 um in three rows of six at an even 1.2 um between metal3 plates.
# c1 (A) and c2 (B) fill the middle four columns as A B B A over B A A B over A B B A, which puts
# both centroids on the array's centre; the quiet capacitor's units take the outer columns, so that
# every c1 and c2 unit has a unit beside it, and dummies above and below close the rows
set s 28.7
set px 31.76
set py [expr {$s + 1.6}]
set y0 66.65
proc xm {c} { global px; return [expr {($c - 2.5) * $px}] }
proc ym {r} { global y0 py; return [expr {$y0 + $r * $py}] }
set pattern {{A B B A} {B A A B} {A B B A}}
foreach r {0 1 2} {
    foreach c {0 1 2 3 4 5} {
        place xcap_${r}_$c sky130_fd_pr__cap_mim_m3_1 [xm $c] [ym $r] [list w $s l $s] [expr {$c == 5}]
    }
}
set yd {}
lappend yd [expr {$y0 - $s / 2.0 - 2.6}] [expr {[ym 2] + $s / 2.0 + 2.6}]
foreach y $yd side {bottom top} {
    foreach c {1 2 3 4} {
        place xdummy_${side}_$c sky130_fd_pr__cap_mim_m3_1 [xm $c] $y [list w $s l 2]
        # top plate tied to the bottom plate, so the dummy is a shorted device on a
        rect metal4 [expr {[xm $c] + 13.0}] [expr {$y - 0.4}] [expr {[xm $c] + 15.2}] [expr {$y + 0.4}]
    }
}
# one bottom plate on a under c1, c2 and the dummies
set edge [expr {[xm 4] + $s / 2.0 + 0.93}]
rect metal3 -$edge [expr {[lindex $yd 0] - 1.2}] $edge [expr {[lindex $yd 1] + 1.2}]
# quiet capacitor: bottom plates on vss, top plates joined along each column and over the array
set xq0 [expr {[xm 0] - 0.73}]
set xq5 [expr {[xm 5] + 0.73}]
foreach c {0 5} x [list $xq0 $xq5] {
    rect metal3 [expr {[xm $c] - $s / 2.0 - 0.93}] [expr {$y0 - $s / 2.0 - 0.2}] \
        [expr {[xm $c] + $s / 2.0 + 0.93}] [expr {[ym 2] + $s / 2.0 + 0.2}]
    foreach r {0 1} {
        rect metal4 [expr {$x - 8.0}] [expr {[ym $r] + $s / 2.0 - 0.5}] [expr {$x + 8.0}] [expr {[ym [expr {$r + 1}]] - $s / 2.0 + 0.5}]
    }
}
set yquiet [expr {[lindex $yd 1] + 4.3}]
vwire metal4 $xq0 [expr {[ym 2] + $s / 2.0 - 0.5}] $yquiet 2.0
vwire metal4 $xq5 [expr {[ym 2] + $s / 2.0 - 0.5}] $yquiet 2.0
hwire metal4 $yquiet $xq0 $xq5 1.0
vwire metal4 80.0 40.0 [expr {$y0 - $s / 2.0 + 0.5}] 1.0
# vss to the quiet capacitor's plates
rect metal3 -94.6 49.5 -92.6 53.0
via12 -93.6 50.0
hwire metal1 50.0 -96.5 -93.6
vwire metal3 90.0 -58.0 53.0 0.4
via12 90.0 -58.0

# top plates on metal5 lines that run in the gaps between rows, c1's (out) below row 1 and above
# row 2, c2's (inn) below rows 0 and 2; over the plates themselves the lines would couple out to inn
set xout -63.52
set xinn 63.52
set gaps [list [expr {$y0 - $s / 2.0 - 0.8}] [expr {[ym 0] + $py / 2.0}] [expr {[ym 1] + $py / 2.0}] [expr {[ym 2] + $s / 2.0 + 0.8}]]
# for each row, the gap of c1's line and of c2's line
set reach {0 {1 0} 1 {1 2} 2 {3 2}}
set last $xout
set first $xinn
foreach r {0 1 2} {
    set y [ym $r]
    foreach c {1 2 3 4} unit [lindex $pattern $r] {
        set x [expr {[xm $c] - 0.73}]
        set g [lindex $gaps [lindex [dict get $reach $r] [expr {$unit eq "A" ? 0 : 1}]]]
        set yv [expr {$g > $y ? $y + 6.0 : $y - 6.0}]
        via4 $x $yv
        vwire metal5 $x $yv $g 1.6
        if {$unit eq "A"} { set last [expr {max($last, $x)}] } else { set first [expr {min($first, $x)}] }
    }
}
hwire metal5 [lindex $gaps 1] $xout $last 1.6
hwire metal5 [lindex $gaps 3] $xout $last 1.6
hwire metal5 [lindex $gaps 0] $first $xinn 1.6
hwire metal5 [lindex $gaps 2] $first $xinn 1.6
vwire metal5 $xout 43.2 [lindex $gaps 3] 1.6
vwire metal5 $xinn 46.2 [lindex $gaps 2] 1.6
foreach {x y} [list $xout 43.2 $xinn 46.2] { via4 $x $y; via3 $x $y; via2 $x $y }

# ports and probed nets
tag in metal2 -96.0 44.2 1
tag out metal2 -57.0 43.2 1
tag inn metal2 56.0 46.2 1
tag vcm metal2 57.0 -55.5 1
tag quiet metal2 75.0 -17.0 1
tag trim metal2 56.0 -15.0 1
tag normal metal2 56.0 -38.0 1
rect metal1 -1.0 -58.0 1.0 -56.6
tag vss metal1 0.0 -56.8 1
tag a metal3 $xa 20.0

write_cell tp_bpf_network $out
