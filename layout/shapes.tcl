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

# Stack via1 and via2 with a metal2 landing
proc stack {x y {dir v}} {
    via1 $x $y $dir
    square metal2 $x $y 0.2
    via2 $x $y
}

# Draw a metal3 column landing on metal2 at each y, optionally run on to reach
proc riser {x ys {reach {}}} {
    set lo [tcl::mathfunc::min {*}$ys {*}$reach]
    set hi [tcl::mathfunc::max {*}$ys {*}$reach]
    rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
    foreach y $ys { via2 $x $y }
}

# Label a pin in the top cell, a port when it has an index
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name FreeSans 0.4um 0 0 0 c $layer
    if {$index ne ""} { port make $index }
}

# Write the flattened cell, then count its errors under the full rules. The GDS
# goes before the .mag, because saving under a path renames the cell, and the
# full check after both, because run before them it dropped the resistor
# marker layers from the GDS.
proc write {cell} {
    global out
    select top cell
    puts [format "%s: %.2f x %.2f um" $cell [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
    gds write $out/$cell.gds
    save $out/$cell.mag
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
}
