# Follower layout

set out build/layout
set xc 45.0
set strip 0.6

source [file join [file dirname [info script]] shapes.tcl]

# Draw a horizontal metal2 line through y
proc hline {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# Step a column down onto a metal1 gate bar
proc land {x y} {
    via1 $x $y h
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# Generate a device cell and record its strips and gate contacts
proc device {key type args} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args m 1 guard 0 full_metal 1]
    set l [dict get $args l]
    set nf [dict get $args nf]
    set diff [expr {[string match pfet* $type] ? "pdiff" : "ndiff"}]
    lassign [measure $cell $diff] dl db dr dt
    lassign [measure $cell polycont] pl pb pr pt
    set dev($key,cell) $cell
    set dev($key,diff) [list $dl $db $dr $dt]
    set dev($key,strips) {}
    set dev($key,gates) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$dl + 0.145 + $k * ($l + 0.29)}]
        lappend dev($key,strips) $sx
        if {$k < $nf} { lappend dev($key,gates) [list [expr {$sx + 0.165}] [expr {$sx + $l + 0.125}]] }
    }
    set dev($key,top) {}
    set dev($key,bottom) {}
    if {$pt > $dt} { set dev($key,top) [list [expr {$pt - 0.2}] [expr {$pt + 0.03}]] }
    if {$pb < $db} { set dev($key,bottom) [list [expr {$pb - 0.03}] [expr {$pb + 0.2}]] }
}

# Generate the device cells
puts "follower: generating devices"
device pu pfet_01v8_lvt w 10 l 2 nf 2
device pn pfet_01v8_lvt w 2.5 l 2 nf 2
device pd pfet_01v8_lvt w 1.5 l 2 nf 1 topc 0 botc 1
device ps pfet_01v8_lvt w 5 l 1 nf 4
device pp pfet_01v8_lvt w 2.5 l 1 nf 2
device np nfet_01v8_lvt w 2.5 l 1 nf 2
device nc nfet_01v8_lvt w 2 l 2 nf 2
device nm nfet_01v8 w 3 l 6 nf 2
device nb nfet_01v8 w 0.5 l 8 nf 1 topc 1 botc 0
device ns nfet_01v8 w 1 l 2 nf 2 topc 1 botc 0
device sn nfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1
device sd nfet_01v8 w 2 l 0.15 nf 1 topc 1 botc 0
device sp pfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0
device sq pfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1
set rescell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 30 nx 20 m 1 guard 0 full_metal 1]

load follower_build

# Place a unit with its diffusion centred on x and centred on y (or starting at y)
proc place {tag key x y {align center}} {
    global dev unit
    lassign $dev($key,diff) dl db dr dt
    set ox [grid [expr {$x - ($dl + $dr) / 2.0}]]
    if {$align eq "bottom"} { set oy [expr {$y - $db}] } else { set oy [expr {$y - ($db + $dt) / 2.0}] }
    set oy [grid $oy]
    box values 0 0 0 0
    getcell $dev($key,cell) child 0 0 parent ${ox}um ${oy}um
    set unit($tag,strips) [lmap s $dev($key,strips) { expr {$s + $ox} }]
    set unit($tag,gates) [lmap g $dev($key,gates) { lmap v $g { expr {$v + $ox} } }]
    set unit($tag,db) [expr {$db + $oy}]
    set unit($tag,dt) [expr {$dt + $oy}]
    set unit($tag,top) [lmap v $dev($key,top) { expr {$v + $oy} }]
    set unit($tag,bottom) [lmap v $dev($key,bottom) { expr {$v + $oy} }]
}

# Place a row of units from x0 and return its right edge
proc row {name items x0 y {align center} {gap 0.5}} {
    global dev
    set x $x0
    set i 0
    foreach {tag key} $items {
        lassign $dev($key,diff) dl db dr dt
        set width [expr {$dr - $dl}]
        place $name.$i.$tag $key [expr {$x + $width / 2.0}] $y $align
        set x [expr {$x + $width + $gap}]
        incr i
    }
    return [expr {$x - $gap}]
}

proc rowwidth {items {gap 0.5}} {
    global dev
    set width 0
    foreach {tag key} $items {
        lassign $dev($key,diff) dl db dr dt
        set width [expr {$width + $dr - $dl + $gap}]
    }
    return [expr {$width - $gap}]
}

# List the units of a row by role, left to right
proc units {name pattern} {
    global unit
    set found {}
    foreach k [lsort -dictionary [array names unit $name.*,db]] {
        set tag [string range $k 0 end-3]
        if {[string match $pattern [lindex [split $tag .] end]]} { lappend found $tag }
    }
    return $found
}

proc strip {tag k} { global unit; return [lindex $unit($tag,strips) $k] }

proc strips {tags ks} {
    set xs {}
    foreach t $tags { foreach k $ks { lappend xs [strip $t $k] } }
    return $xs
}

proc centre {tag} { global unit; return [expr {([strip $tag 0] + [lindex $unit($tag,strips) end]) / 2.0}] }

# Join the gate contacts on one side of a run of units and return the bar's y
proc gatebar {tags side {level {}}} {
    global unit
    if {$level eq ""} { set level [lindex $tags 0] }
    lassign $unit($level,$side) y1 y2
    set x1 [expr {[strip [lindex $tags 0] 0] - 0.115}]
    set x2 [expr {[lindex $unit([lindex $tags end],strips) end] + 0.115}]
    rect metal1 $x1 $y1 $x2 $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Tie a drain strip up into the gate bar
proc diode {tag k} {
    global unit
    set x [strip $tag $k]
    rect metal1 [expr {$x - 0.115}] $unit($tag,dt) [expr {$x + 0.115}] [lindex $unit($tag,top) 0]
}

# Short a dummy on metal1 and run it into the tap strip at y
proc dummy {tag y} {
    global unit
    set x1 [expr {[strip $tag 0] - 0.115}]
    set x2 [expr {[lindex $unit($tag,strips) end] + 0.115}]
    set ys [list $unit($tag,db) $y]
    if {$unit($tag,top) ne ""} { lappend ys [lindex $unit($tag,top) 1] }
    if {$unit($tag,bottom) ne ""} { lappend ys [lindex $unit($tag,bottom) 0] }
    rect metal1 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
}

# Run a metal2 bus at y over the listed strips and on to any extra x
proc bus {y points {extra {}}} {
    set xs [concat $extra $points]
    hline $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    foreach p $points { via1 $p $y }
}

# Stack the rows and tap strips from the bottom
set yT9 0.0
set yN4 [expr {$yT9 + $strip + 0.5}]
set yT8 [expr {$yN4 + 1.45 + 0.5}]
set yN3 [expr {$yT8 + $strip + 0.5 + 1.95}]
set yT7 [expr {$yN3 + 1.95 + 0.5}]
set yN2 [expr {$yT7 + $strip + 0.5 + 1.45}]
set yT6 [expr {$yN2 + 1.45 + 0.5}]
set yN1 [expr {$yT6 + $strip + 0.5 + 1.7}]
set yT5 [expr {$yN1 + 1.7 + 0.5}]
set yT4 [expr {$yT5 + $strip + 0.5}]
set yP3 [expr {$yT4 + $strip + 0.5 + 3.0}]
set yT3 [expr {$yP3 + 3.0 + 0.5}]
set yT2 [expr {$yT3 + $strip + 1.7}]
set yP2 [expr {$yT2 + $strip + 0.5 + 5.5}]
set yT1 [expr {$yP2 + 5.5 + 0.5}]
set yP1 [expr {$yT1 + $strip + 0.5 + 5.5}]
set yT0 [expr {$yP1 + 5.5 + 0.5}]
set ytop [expr {$yT0 + $strip}]

# Place the matched rows, dummies (d) at both ends
puts "follower: placing rows"
set p1 {d pu n pn a pu b pu p pu t pu t pu t pu p pu b pu a pu n pn d pu}
set p2 {d pu a pu b pu b pu a pu d pu}
set p3 {s ps d pp a pp b pp b pp a pp d pp s ps}
set n1 {d np a np b np b np a np d np}
set n2 {d nc a nc b nc b nc a nc d nc}
set n3 {d nm a nm b nm b nm a nm d nm}
set n4b {d nb a nb b nb b nb a nb d nb}
set n4s {d ns c ns e ns e ns c ns d ns}
row P1 $p1 [expr {$xc - [rowwidth $p1] / 2.0}] $yP1
set p2right [row P2 $p2 [expr {$xc - [rowwidth $p2] / 2.0}] $yP2]
row P3 $p3 [expr {$xc - [rowwidth $p3] / 2.0}] $yP3
row N1 $n1 [expr {$xc - [rowwidth $n1] / 2.0}] $yN1
row N2 $n2 [expr {$xc - [rowwidth $n2] / 2.0}] $yN2
row N3 $n3 [expr {$xc - [rowwidth $n3] / 2.0}] $yN3
set n4left [expr {$xc - ([rowwidth $n4b] + 1.0 + [rowwidth $n4s]) / 2.0}]
set x [row N4B $n4b $n4left $yN4 bottom]
set n4right [row N4S $n4s [expr {$x + 1.0}] $yN4 bottom]

# Place the cascode bias diode after the cascodes, its gate level with theirs
lassign $dev(pd,diff) dl db dr dt
set pdy [expr {[lindex $unit(P2.1.a,bottom) 0] - [lindex $dev(pd,bottom) 0] + $db}]
place P2.x.pd pd [expr {$p2right + 0.5 + ($dr - $dl) / 2.0}] $pdy bottom

# Place the resistor string, twenty segments of 30 um
set xres [expr {$n4right + 0.5 + $strip + 1.0 + 8.1}]
set yres 18.6
box values 0 0 0 0
getcell $rescell child 0 0 parent [grid $xres]um [grid $yres]um
set respitch 0.83
set resfirst [expr {$xres - 9.5 * $respitch}]

# Tie the vdd well
set vddleft [expr {$xc - [rowwidth $p1] / 2.0 - 0.5 - $strip}]
set vddright [expr {$xc + [rowwidth $p1] / 2.0 + 0.5 + $strip}]
foreach y [list $yT0 $yT1 $yT2] { tap n $vddleft $y $vddright [expr {$y + $strip}] }
tap n $vddleft $yT2 [expr {$vddleft + $strip}] $ytop
tap n [expr {$vddright - $strip}] $yT2 $vddright $ytop
rect nwell [expr {$vddleft - 0.2}] [expr {$yT2 - 0.2}] [expr {$vddright + 0.2}] [expr {$ytop + 0.2}]

# Tie the input pair well to ptail, apart from the vdd well
set ptleft [expr {$xc - [rowwidth $p3] / 2.0 - 0.5 - $strip}]
set ptright [expr {$xc + [rowwidth $p3] / 2.0 + 0.5 + $strip}]
foreach y [list $yT3 $yT4] { tap n $ptleft $y $ptright [expr {$y + $strip}] }
tap n $ptleft $yT4 [expr {$ptleft + $strip}] [expr {$yT3 + $strip}]
tap n [expr {$ptright - $strip}] $yT4 $ptright [expr {$yT3 + $strip}]
rect nwell [expr {$ptleft - 0.2}] [expr {$yT4 - 0.2}] [expr {$ptright + 0.2}] [expr {$yT3 + $strip + 0.2}]

# Tie the substrate around the nmos rows and the resistors
set nleft [expr {$n4left - 0.5 - $strip}]
set nright [expr {$n4right + 0.5 + $strip}]
set farright [expr {$xres + 8.1 + 1.0 + $strip}]
set restap [expr {$yres + 18.1}]
tap p $nleft $yT9 $farright [expr {$yT9 + $strip}]
foreach y [list $yT8 $yT7 $yT6 $yT5] { tap p $nleft $y $nright [expr {$y + $strip}] }
tap p $nleft $yT9 [expr {$nleft + $strip}] [expr {$yT5 + $strip}]
tap p [expr {$nright - $strip}] $yT9 $nright [expr {$restap + $strip}]
tap p [expr {$farright - $strip}] $yT9 $farright [expr {$restap + $strip}]
tap p [expr {$nright - $strip}] $restap $farright [expr {$restap + $strip}]

# Tie the dummies to the nearest strip of their well
puts "follower: wiring"
foreach t [units P1 d] { dummy $t [expr {$yT0 + 0.3}] }
foreach t [units P2 d] { dummy $t [expr {$yT1 + 0.3}] }
foreach t [units P3 d] { dummy $t [expr {$yT3 + 0.3}] }
foreach t [units N1 d] { dummy $t [expr {$yT5 + 0.3}] }
foreach t [units N2 d] { dummy $t [expr {$yT6 + 0.3}] }
foreach t [units N3 d] { dummy $t [expr {$yT7 + 0.3}] }
foreach t [concat [units N4B d] [units N4S d]] { dummy $t [expr {$yT9 + 0.3}] }

# Assign the metal3 columns, pairs mirrored about the centre line
set col(fold_p_bias) [expr {$xc - 14}]
set col(fold_n_bias) [expr {$xc - 9}]
set col(ptail) [expr {$xc - 6}]
set col(x_sense) [expr {$xc - 5}]
set col(mirror) [expr {$xc - 4}]
set col(sink_a) [expr {$xc - 3}]
set col(fold_a) [expr {$xc - 2}]
set col(fold_b) [expr {$xc + 2}]
set col(sink_b) [expr {$xc + 3}]
set col(drive) [expr {$xc + 4}]
set col(y) [expr {$xc + 5}]
set col(switch_n) [expr {$xc + 20}]
set col(ntail) [expr {$xc + 25}]

# Wire the bias mirror, xbn halves raised to the ib bar
set live [lrange [units P1 *] 1 end-1]
set ybar1 [gatebar $live top P1.2.a]
foreach t [units P1 n] {
    foreach g $unit($t,gates) {
        set gx [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]
        rect metal1 [expr {$gx - 0.15}] [lindex $unit($t,top) 0] [expr {$gx + 0.15}] [lindex $unit(P1.2.a,top) 1]
    }
}
foreach t [units P1 p] { diode $t 1 }
bus [expr {$yP1 - 0.45}] [concat [strips $live {0 2}] [lmap t [units P1 d] { centre $t }]]
bus [expr {$yP1 + 0.45}] [strips [units P1 n] 1] [list $col(fold_n_bias)]
bus [expr {$yP1 + 1.6}] [strips [units P1 t] 1] [list $col(ptail)]
bus [expr {$yP1 + 2.7}] [strips [units P1 a] 1] [list $col(fold_a)]
bus [expr {$yP1 - 2.7}] [strips [units P1 b] 1] [list $col(fold_b)]
set ibx [lindex $unit(P1.1.n,gates) 0 0]
via1 [expr {$ibx + 0.3}] $ybar1 h
hline $ybar1 0 [expr {$ibx + 0.6}]

# Wire the pmos cascodes and the bias diode beside them
set live [lrange [units P2 *] 1 end-2]
set ybar2 [gatebar $live bottom]
set pd P2.x.pd
lassign $unit($pd,bottom) y1 y2
rect metal1 [expr {[strip $pd 0] - 0.115}] $y1 [lindex $unit($pd,gates) 0 1] $y2
rect metal1 [expr {[strip $pd 0] - 0.115}] $y1 [expr {[strip $pd 0] + 0.115}] $unit($pd,db)
rect metal1 [expr {[strip $pd 1] - 0.115}] $unit($pd,dt) [expr {[strip $pd 1] + 0.115}] [expr {$yT1 + 0.3}]
hline $ybar2 [expr {$col(fold_p_bias) - 0.3}] [expr {[strip $pd 0] + 0.3}]
via1 [expr {[strip $pd 0] + 0.05}] $ybar2 h
foreach t $live { via1 [expr {([strip $t 0] + [strip $t 1]) / 2.0}] $ybar2 h }
bus [expr {$yP2 + 2.7}] [strips [units P2 a] {0 2}] [list $col(fold_a)]
bus [expr {$yP2 - 2.7}] [strips [units P2 b] {0 2}] [list $col(fold_b)]
bus [expr {$yP2 + 1.0}] [strips [units P2 a] 1] [list $col(mirror)]
bus [expr {$yP2 - 1.0}] [strips [units P2 b] 1] [list $col(drive)]

# Wire the pmos pair, x_sense on the upper gates and y on the lower
set pair [lrange [units P3 *] 2 end-2]
set xsw [units P3 s]
bus [expr {$yP3 + 0.7}] [strips [units P3 a] 1] [list $col(sink_a)]
bus [expr {$yP3 - 0.7}] [strips [units P3 b] 1] [list $col(sink_b)]
bus $yP3 [concat [strips $pair {0 2}] [strips $xsw {0 2 4}] [lmap t [units P3 d] { centre $t }]] [list $col(ptail)]
set xsensey [expr {$yP3 + 1.57}]
set yy [expr {$yP3 - 1.57}]
foreach t [units P3 a] { foreach g $unit($t,gates) { via1 [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}] $xsensey h } }
foreach t [units P3 b] { foreach g $unit($t,gates) { via1 [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}] $yy h } }
set pairleft [strip [lindex $pair 0] 0]
set pairright [lindex $unit([lindex $pair end],strips) end]
hline $xsensey 0 [expr {$pairright + 0.3}]
hline $yy [expr {$pairleft - 0.3}] $farright

# Wire the tail switch halves at both ends of the pair
bus [expr {$yP3 + 2.2}] [strips $xsw {1 3}] [list $col(switch_n)]
foreach t $xsw { gatebar [list $t] top }
set yref [expr {$yP3 + 2.82}]
foreach t $xsw { via1 [expr {[lindex $unit($t,gates) 1 1] + 0.145}] $yref h }

# Wire the nmos pair like the pmos pair
set pair [lrange [units N1 *] 1 end-1]
bus [expr {$yN1 + 0.7}] [strips [units N1 a] 1] [list $col(fold_a)]
bus [expr {$yN1 - 0.7}] [strips [units N1 b] 1] [list $col(fold_b)]
bus $yN1 [strips $pair {0 2}] [list $col(ntail)]
set nxsensey [expr {$yN1 + 1.525}]
set nyy [expr {$yN1 - 1.525}]
foreach t [units N1 a] { foreach g $unit($t,gates) { via1 [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}] $nxsensey h } }
foreach t [units N1 b] { foreach g $unit($t,gates) { via1 [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}] $nyy h } }
set x1 [expr {[strip [lindex $pair 0] 0] - 0.3}]
set x2 [expr {[lindex $unit([lindex $pair end],strips) end] + 0.3}]
hline $nxsensey $x1 $x2
hline $nyy $x1 $x2

# Wire the nmos cascodes
set live [lrange [units N2 *] 1 end-1]
set ybarn2 [gatebar $live top]
bus [expr {$yN2 + 0.66}] [strips [units N2 a] 1] [list $col(mirror)]
bus [expr {$yN2 + 0.22}] [strips [units N2 a] {0 2}] [list $col(sink_a)]
bus [expr {$yN2 - 0.22}] [strips [units N2 b] {0 2}] [list $col(sink_b)]
bus [expr {$yN2 - 0.66}] [strips [units N2 b] 1] [list $col(drive)]

# Wire the nmos mirror
set live [lrange [units N3 *] 1 end-1]
set ybarn3 [gatebar $live top]
bus [expr {$yN3 + 0.7}] [strips [units N3 a] 1] [list $col(sink_a)]
bus [expr {$yN3 - 0.7}] [strips [units N3 b] 1] [list $col(sink_b)]
bus $yN3 [concat [strips $live {0 2}] [lmap t [units N3 d] { centre $t }]]

# Wire the cascode bias mirror, drains facing outwards on both halves
set live [lrange [units N4B *] 1 end-1]
set ybarb [gatebar $live top]
set half [expr {[llength $live] / 2}]
set bdrains {}
set i 0
foreach t $live {
    if {$i < $half} { set d 0; set s 1 } else { set d 1; set s 0 }
    set sx [strip $t $s]
    rect metal1 [expr {$sx - 0.115}] [expr {$yT9 + 0.3}] [expr {$sx + 0.115}] $unit($t,db)
    if {[string match *.a $t]} { diode $t $d } else { lappend bdrains [strip $t $d] }
    incr i
}
bus [expr {$yN4 + 0.25}] $bdrains [list $col(fold_p_bias)]

# Wire the tail switch mirror
set live [lrange [units N4S *] 1 end-1]
set ybars [gatebar $live top]
foreach t $live {
    set sx [strip $t 1]
    rect metal1 [expr {$sx - 0.115}] [expr {$yT9 + 0.3}] [expr {$sx + 0.115}] $unit($t,db)
    if {[string match *.c $t]} { diode $t 0; diode $t 2 }
}
bus [expr {$yN4 + 0.5}] [strips [units N4S e] {0 2}] [list $col(ntail)]

# Join the rows through the columns
riser $col(fold_a) [list [expr {$yP1 + 2.7}] [expr {$yP2 + 2.7}] [expr {$yN1 + 0.7}]]
riser $col(fold_b) [list [expr {$yP1 - 2.7}] [expr {$yP2 - 2.7}] [expr {$yN1 - 0.7}]]
riser $col(sink_a) [list [expr {$yP3 + 0.7}] [expr {$yN2 + 0.22}] [expr {$yN3 + 0.7}]]
riser $col(sink_b) [list [expr {$yP3 - 0.7}] [expr {$yN2 - 0.22}] [expr {$yN3 - 0.7}]]
riser $col(mirror) [list [expr {$yP2 + 1.0}] [expr {$yN2 + 0.66}] $ybarn3]
land $col(mirror) $ybarn3
riser $col(drive) [list [expr {$yP2 - 1.0}] [expr {$yN2 - 0.66}]] 0.2
riser $col(x_sense) [list $xsensey $nxsensey]
riser $col(y) [list $yy $nyy]
riser $col(ptail) [list [expr {$yP1 + 1.6}] $yP3]
riser $col(fold_n_bias) [list [expr {$yP1 + 0.45}] $ybarn2 $ybarb]
land $col(fold_n_bias) $ybarn2
land $col(fold_n_bias) $ybarb
riser $col(fold_p_bias) [list $ybar2 [expr {$yN4 + 0.25}]]
riser $col(switch_n) [list [expr {$yP3 + 2.2}] $ybars]
land $col(switch_n) $ybars
riser $col(ntail) [list $yN1 [expr {$yN4 + 0.5}]]

# Join the resistor segments in series, alternately at the bottom and the top
set ctop [expr {$yres + 16.8}]
set cbot [expr {$yres - 16.8}]
for {set k 0} {$k < 19} {incr k} {
    set xa [expr {$resfirst + $k * $respitch - 0.125}]
    set xb [expr {$resfirst + ($k + 1) * $respitch + 0.125}]
    set yc [expr {$k % 2 == 0 ? $cbot : $ctop}]
    rect metal1 $xa [expr {$yc - 0.2}] $xb [expr {$yc + 0.2}]
}

# Connect the string ends to vdd and vss, and its middle to the switch gates
set xrmid [expr {$resfirst + 9.5 * $respitch}]
set xrlast [expr {$resfirst + 19 * $respitch}]
via1 $resfirst $ctop
via1 [expr {$vddright - 0.3}] $ctop
hline $ctop [expr {$vddright - 0.6}] [expr {$resfirst + 0.3}]
hline $yref [expr {[lindex $unit([lindex $xsw 0],gates) 1 1] - 0.2}] [expr {$xrmid + 0.2}]
rect metal2 [expr {$xrmid - 0.2}] $yref [expr {$xrmid + 0.2}] [expr {$ctop + 0.15}]
via1 $xrmid $ctop
set yreturn [expr {$ctop + 0.5}]
rect metal1 [expr {$xrlast - 0.125}] $ctop [expr {$xrlast + 0.125}] $yreturn
via1 $xrlast $yreturn

# Place the power-down switches beside the nodes they pull
puts "follower: power-down switches"
set yenable 40.9
set yenable_n [expr {$yT7 + 0.3}]
place OFF.ib sq 6.5 50.0 bottom
place OFF.fold_p_bias sp 66.5 [expr {$yT2 + 1.05}] bottom
place OFF.fold_n_bias sn 26.5 [expr {$yN2 - 0.8}] bottom
place OFF.mirror sn 24.5 [expr {$yN2 - 0.8}] bottom
place OFF.switch_n sn 66.5 [expr {$yN2 - 0.8}] bottom
place OFF.divider sd [expr {$xrlast + 0.22}] [expr {$restap + 1.3}] bottom

# Take a switch gate to its enable line through a via beside the pad
proc switchgate {tag y {via {}}} {
    global unit
    set g [lindex $unit($tag,gates) 0]
    set x [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]
    if {$via eq ""} { set via $y }
    set pad [expr {$unit($tag,top) ne "" ? $unit($tag,top) : $unit($tag,bottom)}]
    rect metal1 [expr {$x - 0.145}] [expr {min($via, [lindex $pad 0])}] [expr {$x + 0.145}] [expr {max($via, [lindex $pad 1])}]
    via1 $x $via h
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $via
}

# Run a strip out of its diffusion to y
proc extend {tag k y} {
    global unit
    set x [strip $tag $k]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y < $unit($tag,db) ? $unit($tag,db) : $unit($tag,dt)}]
}

# Run enable and enable_n across the cell
hline $yenable 0 $farright
hline $yenable_n 0 $farright

# Pull ib and fold_p_bias up to vdd
set t OFF.ib
extend $t 0 [expr {$ybar1 + 0.16}]
via1 [strip $t 0] $ybar1
rect metal1 [expr {[strip $t 1] - 0.115}] [expr {$unit($t,db) + 0.35}] [expr {$vddleft + 0.3}] [expr {$unit($t,db) + 0.65}]
rect nwell 5.6 [expr {$unit($t,db) - 1.0}] [expr {$vddleft + 0.1}] [expr {$unit($t,dt) + 0.6}]
switchgate $t $yenable
set t OFF.fold_p_bias
via1 [strip $t 0] $ybar2
hline $ybar2 [expr {[strip $pd 0]}] [expr {[strip $t 0] + 0.2}]
extend $t 1 [expr {$yT2 + 0.3}]
switchgate $t $yenable

# Pull fold_n_bias, mirror and switch_n down to vss
set t OFF.fold_n_bias
extend $t 1 [expr {$ybarn2 + 0.16}]
via1 [strip $t 1] $ybarn2
hline $ybarn2 [expr {[strip $t 1] - 0.2}] $col(fold_n_bias)
set t OFF.mirror
extend $t 1 [expr {$yN2 + 0.82}]
via1 [strip $t 1] [expr {$yN2 + 0.66}]
hline [expr {$yN2 + 0.66}] [expr {[strip $t 1] - 0.2}] [expr {$col(mirror) - 4.0}]
set t OFF.switch_n
extend $t 0 [expr {$yN2 + 0.82}]
via1 [strip $t 0] [expr {$yN2 + 0.66}]
hline [expr {$yN2 + 0.66}] [expr {$col(switch_n) - 0.3}] [expr {[strip $t 0] + 0.2}]
via2 $col(switch_n) [expr {$yN2 + 0.66}]
foreach t {OFF.fold_n_bias OFF.mirror} {
    extend $t 0 [expr {$yT6 + 0.3}]
    switchgate $t $yenable_n [expr {$yT7 + 1.05}]
}
extend OFF.switch_n 1 [expr {$yT6 + 0.3}]
switchgate OFF.switch_n $yenable_n [expr {$yT7 + 1.05}]

# Open the divider at its vss end
set t OFF.divider
extend $t 0 [expr {$unit($t,db) - 0.36}]
via1 [strip $t 0] [expr {$unit($t,db) - 0.2}]
rect metal2 [expr {$xrlast - 0.16}] $yreturn [expr {$xrlast + 0.16}] [expr {$unit($t,db) - 0.2}]
extend $t 1 [expr {$restap + 0.3}]
switchgate $t $yenable

# Flatten and label the ports in the order of the subcircuit
flatten follower
load follower
pin vdd metal1 [expr {$vddleft + 1.0}] $yT0 [expr {$vddleft + 2.0}] $ytop 1
pin vss metal1 [expr {$nleft + 1.0}] $yT9 [expr {$nleft + 2.0}] [expr {$yT9 + $strip}] 2
pin y metal2 [expr {$farright - 0.5}] [expr {$yy - 0.15}] $farright [expr {$yy + 0.15}] 3
pin x_sense metal2 0 [expr {$xsensey - 0.15}] 0.5 [expr {$xsensey + 0.15}] 4
pin drive metal3 [expr {$col(drive) - 0.2}] 0 [expr {$col(drive) + 0.2}] 0.5 5
pin ib metal2 0 [expr {$ybar1 - 0.15}] 0.5 [expr {$ybar1 + 0.15}] 6
pin enable metal2 0 [expr {$yenable - 0.15}] 0.5 [expr {$yenable + 0.15}] 7
pin enable_n metal2 0 [expr {$yenable_n - 0.15}] 0.5 [expr {$yenable_n + 0.15}] 8

write follower
quit -noprompt
