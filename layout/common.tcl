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

# devices of a built netlist, by instance name without its X: model, nets and parameters
proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} { return $number }
    return [expr {$value * 1e6}]
}

proc read_devices {netlist} {
    set devices [dict create]
    set file [open $netlist]
    foreach line [split [read $file] "\n"] {
        if {![string match X* $line]} continue
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        dict set devices [string range [lindex $words 0] 1 end] \
            [dict create model [lindex $nets end] nets [lrange $nets 0 end-1] params $params]
    }
    close $file
    if {![dict size $devices]} { error "no devices read from $netlist" }
    return $devices
}
