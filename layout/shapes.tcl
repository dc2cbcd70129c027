# Drawing procedures of the cell scripts

# Snap to the 5 nm grid
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# Paint one rectangle in um, its corners in either order
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop a via1 with its metal1 pad along a vertical wire (v) or a gate bar (h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { set hx 0.13; set hy 0.16 } else { set hx 0.16; set hy 0.13 }
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} { square via2 $x $y 0.14 }
proc via3 {x y} { square via3 $x $y 0.16 }

# Draw a tap strip with contacts along its length, covered in metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set diff nsubdiff; set cont nsubdiffcont } else { set diff psubdiff; set cont psubdiffcont }
    rect $diff $x1 $y1 $x2 $y2
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.25}] [expr {$c - 0.085}] [expr {$x2 - 0.25}] [expr {$c + 0.085}]
        rect locali [expr {$x1 + 0.17}] [expr {$c - 0.085}] [expr {$x2 - 0.17}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.25}] [expr {$c - 0.085}] [expr {$x2 - 0.25}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.25}] [expr {$c + 0.085}] [expr {$y2 - 0.25}]
        rect locali [expr {$c - 0.085}] [expr {$y1 + 0.17}] [expr {$c + 0.085}] [expr {$y2 - 0.17}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.25}] [expr {$c + 0.085}] [expr {$y2 - 0.25}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# Measure one layer of a generated cell in um
proc measure {cell layer} {
    load $cell
    box values -200000 -200000 200000 200000
    select clear
    select area $layer
    set bb [select bbox]
    select clear
    return [lmap v $bb { expr {$v * 0.005} }]
}
