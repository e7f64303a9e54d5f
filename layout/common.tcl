# Drawing procedures shared by the layout scripts

proc f {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# substrate tie ring on metal 1, contacts all round
proc guard_ring {x1 y1 x2 y2} {
    set sides [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                    $x1 $y1 [expr {$x1 + 0.6}] $y2  [expr {$x2 - 0.6}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect psd $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach {a b c d} $sides {
        rect psc [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    }
}
