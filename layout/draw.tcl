proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.19; square metal3 $x $y 0.19; square via2 $x $y 0.14 }
proc via3 {x y {half 0.25}} { square metal3 $x $y $half; square metal4 $x $y 0.21; square via3 $x $y 0.16 }
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# place a kit device centred on (x, y), mirrored left to right when flip is set
proc place {name device x y params {flip 0}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$flip} { sideways }
    select cell $name
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]]
    select clear
}

# finger pitch of the generator's transistors
proc pitch {l} { return [expr {$l < 0.2 ? 0.48 : $l + 0.29}] }
proc strip {x l nf j} { return [expr {$x + ($j - $nf / 2.0) * [pitch $l]}] }
proc gate {x l nf k} { return [expr {$x + ($k - ($nf - 1) / 2.0) * [pitch $l]}] }

proc tag {net layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}

# tap ring of width 0.41 with its contact, li and metal1, outer edge given
proc tapring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
    }
    set m 0.205
    set xa [expr {$x1 + $m}]; set xb [expr {$x2 - $m}]
    set ya [expr {$y1 + $m}]; set yb [expr {$y2 - $m}]
    foreach {a b c d} [list $xa $ya $xb $ya $xa $yb $xb $yb $xa $ya $xa $yb $xb $ya $xb $yb] {
        if {$a == $c} {
            vwire locali $a $b $d 0.25; vwire $cont $a [expr {$b + 0.45}] [expr {$d - 0.45}] 0.17
            vwire viali $a [expr {$b + 0.45}] [expr {$d - 0.45}] 0.17; vwire metal1 $a $b $d 0.3
        } else {
            hwire locali $b $a $c 0.25; hwire $cont $b [expr {$a + 0.45}] [expr {$c - 0.45}] 0.17
            hwire viali $b [expr {$a + 0.45}] [expr {$c - 0.45}] 0.17; hwire metal1 $b $a $c 0.3
        }
    }
}

# straight tap strip of the given diffusion and contact layers, vertical or horizontal, along its centre line
proc tapline {diff cont x1 y1 x2 y2} {
    if {$x1 == $x2} {
        vwire $diff $x1 $y1 $y2 0.41; vwire locali $x1 $y1 $y2 0.25
        vwire $cont $x1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 0.17
        vwire viali $x1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] 0.17; vwire metal1 $x1 $y1 $y2 0.3
    } else {
        hwire $diff $y1 $x1 $x2 0.41; hwire locali $y1 $x1 $x2 0.25
        hwire $cont $y1 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.17
        hwire viali $y1 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.17; hwire metal1 $y1 $x1 $x2 0.3
    }
}

# straight n or p substrate tap strip
proc tapstrip {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { tapline nsubdiff nsubdiffcont $x1 $y1 $x2 $y2 } else { tapline psubdiff psubdiffcont $x1 $y1 $x2 $y2 }
}

# single-finger transistor: source pad left, drain pad right, gate pad above, on metal2
proc single {name type w l x y {gatey 0}} {
    place $name sky130_fd_pr__${type}_01v8 $x $y [list w $w l $l nf 1 guard 0]
    set s [expr {$l < 0.2 ? 0.2 : $l / 2.0 + 0.03}]
    rect metal1 [expr {$x - $s}] [expr {$y - 0.15}] [expr {$x - 1.3}] [expr {$y + 0.15}]
    rect metal1 [expr {$x + $s}] [expr {$y - 0.15}] [expr {$x + 1.3}] [expr {$y + 0.15}]
    via1 [expr {$x - 1.3}] $y
    via1 [expr {$x + 1.3}] $y
    set top [expr {$y + $w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    if {$gatey == 0} { set gatey [expr {$top + 0.55}] }
    rect metal1 [expr {$x - 0.145}] [expr {$top - 0.1}] [expr {$x + 0.145}] $gatey
    via1 $x $gatey
    # the unused lower gate contact is below the metal1 minimum area on its own
    set bottom [expr {2 * $y - $top}]
    rect metal1 [expr {$x - 0.145}] [expr {$bottom - 0.2}] [expr {$x + 0.145}] [expr {$bottom + 0.1}]
    return [list [expr {$x - 1.3}] $y [expr {$x + 1.3}] $y $x $gatey]
}

# dummy gate to its outer strip
proc tie {x y type w l nf j k side} {
    set xs [strip $x $l $nf $j]; set xg [gate $x $l $nf $k]
    set bar [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    rect metal1 [expr {$xs - 0.115 * ($xg > $xs ? 1 : -1)}] [expr {$y + $side * ($w / 2.0 - 0.3)}] $xg [expr {$y + $side * ($bar + 0.115)}]
}

# strip centre of a kit resistor
proc rstrip {x w nx i} { return [expr {$x + ($i - ($nx - 1) / 2.0) * ($w + 0.48)}] }

# metal4 to metal5
proc via4 {x y} { square metal4 $x $y 0.6; square metal5 $x $y 0.8; square via4 $x $y 0.6 }

# a new top cell, drawn into the folder named last on magic's command line
proc open_cell {name} {
    set out [lindex $::argv end]
    file mkdir $out
    drc off
    snap internal
    cellname create $name
    load $name
    return $out
}

proc write_cell {name out} {
    select top cell
    gds write $out/$name.gds
    quit -noprompt
}
