# Bias layout

set out build/layout

source [file join [file dirname [info script]] shapes.tcl]

# Draw metal2 along y or x, and a metal3 riser landing on metal2 at each y
proc hwire {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc vwire {x y1 y2} { rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# Generate a device with its gate contacts on one side
proc make {key type w l nf side} {
    global cell shape
    set top [expr {$side eq "top"}]
    set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
        topc $top botc [expr {1 - $top}]]
    set diff [expr {[string match pfet* $type] ? "pdiff" : "ndiff"}]
    lassign [measure $cell($key) $diff] x1 y1 x2 y2
    lassign [measure $cell($key) polycont] px1 py1 px2 py2
    set shape($key) [dict create left $x1 bottom $y1 l $l height [expr {$y2 - $y1}] \
        pad [expr {($py1 + $py2) / 2.0 - $y1}]]
}

# Place a device by the lower left corner of its diffusion
proc put {name key x y} {
    global cell shape at
    set s $shape($key)
    box values 0 0 0 0
    getcell $cell($key) child 0 0 parent \
        [grid [expr {$x - [dict get $s left]}]]um [grid [expr {$y - [dict get $s bottom]}]]um
    set at($name) [dict create x $x y $y l [dict get $s l] top [expr {$y + [dict get $s height]}] \
        pad [expr {$y + [dict get $s pad]}]]
}

proc get {name key} { global at; return [dict get $at($name) $key] }

# Centre of source or drain strip k, and of finger k
proc sx {name k} { return [expr {[get $name x] + 0.145 + $k * ([get $name l] + 0.29)}] }
proc fx {name k} { return [expr {[sx $name $k] + ([get $name l] + 0.29) / 2.0}] }

# Run strip k on metal1 out to y
proc run {name k y} {
    set x [sx $name $k]
    rect metal1 [expr {$x - 0.115}] [expr {min($y - 0.16, [get $name y])}] \
        [expr {$x + 0.115}] [expr {max($y + 0.16, [get $name top])}]
}

# Run strip k out to y and drop a via1 there
proc tap1 {name k y} {
    run $name $k $y
    via1 [sx $name $k] $y
    return [sx $name $k]
}

# Cover the gate contacts of fingers k1 to k2 with one metal1 bar
proc bar {name k1 k2} {
    set y [get $name pad]
    rect metal1 [expr {[sx $name $k1] + 0.165}] [expr {$y - 0.115}] \
        [expr {[sx $name [expr {$k2 + 1}]] - 0.165}] [expr {$y + 0.115}]
}

# Drop a via1 on the gate contact of a one-finger device
proc gatevia {name} {
    set x [fx $name 0]
    set y [get $name pad]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via1 $x $y h
    return $x
}

puts "bias: generating devices"

# Generate the unit rows, cascodes and small devices
make source_top nfet_01v8 4 8 12 top
make source_bottom nfet_01v8 4 8 12 bottom
make cascode_top nfet_01v8 2 1 2 top
make cascode_bottom nfet_01v8 2 1 2 bottom
make switch_n nfet_01v8_lvt 4 0.5 1 top
make switch_p pfet_01v8_lvt 4 0.5 1 bottom
make pull nfet_01v8 1 0.15 1 top
make inverter_n nfet_01v8 1 0.15 1 bottom
make inverter_p pfet_01v8 2 0.15 1 bottom
set rescell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 16 nx 1 guard 0]
lassign [measure $rescell metal1] - reslow - reshigh

load bias_build

# Each source unit is two w=4 fingers around its own tail strip, so every
# unit keeps its own tail and cascode as in the schematic. Rows 0 and 3 and
# rows 1 and 2 mirror each other through the centre of the array, so every
# output shares the reference's centroid.
set order {
    0 {F X R X F}
    1 {Z C R D E}
    2 {E D R C Z}
    3 {F X R X F}
}
array set net {
    F ib_follower X ib_xbuffer Z ib_zmirror C ib_cmloop D ib_dac E ib_zdac
}

# Stack the rows from the bottom
set xa 3.0
set width 118.5
set height 45.4
set ymid(0) 12.1
set ymid(1) 33.3
set track(bottom,F) 1.8
set track(bottom,X) 2.4
set track(middle,Z) 21.8
set track(middle,C) 22.4
set track(middle,D) 23.0
set track(middle,E) 23.6
set track(top,F) 43.0
set track(top,X) 43.6
foreach r {0 1 2 3} {
    set centre $ymid([expr {$r / 2}])
    if {$r % 2} {
        set side($r) 1
        set ysource($r) [expr {$centre + 0.9}]
        set ycascode($r) [expr {$ysource($r) + 6.0}]
    } else {
        set side($r) -1
        set ysource($r) [expr {$centre - 4.9}]
        set ycascode($r) [expr {$ysource($r) - 4.0}]
    }
    set bundle($r) [lindex {bottom middle middle top} $r]
}

# Offset the upper cascodes by half a strip pitch, so the drains that rows 1
# and 2 run into the middle tracks never share an x
set shift(0) 0
set shift(1) 0
set shift(2) 0.645
set shift(3) 0.645

puts "bias: placing rows"

# Place the source rows and their cascodes, a dummy cascode at each end
foreach r {0 1 2 3} {
    set near [expr {$side($r) > 0 ? "top" : "bottom"}]
    set far [expr {$side($r) > 0 ? "bottom" : "top"}]
    put S$r source_$near $xa $ysource($r)
    set units {}
    foreach u {0 1 2 3 4} { lappend units [expr {[sx S$r [expr {2 + 2 * $u}]] + $shift($r)}] }
    set ends [list [expr {[sx S$r 0] + $shift($r)}] [expr {[sx S$r 12] + $shift($r)}]]
    foreach name {C$r.0 C$r.1 C$r.2 C$r.3 C$r.4 C$r.left C$r.right} x [concat $units $ends] {
        put [subst $name] cascode_$far [expr {$x - 1.435}] $ycascode($r)
    }
}

puts "bias: taps and rails"

# Draw the rails, the centre taps and the substrate spines at both ends
rect metal1 0 0 $width 1.0
tap p 0.3 0.2 [expr {$width - 0.3}] 0.8
rect metal1 0 [expr {$height - 1.0}] $width $height
tap p 0.3 [expr {$ymid(0) - 0.3}] 105.9 [expr {$ymid(0) + 0.3}]
tap p 0.3 [expr {$ymid(1) - 0.3}] [expr {$width - 0.3}] [expr {$ymid(1) + 0.3}]
tap p 0.3 0.2 0.9 [expr {$ymid(1) + 0.3}]
tap p 105.3 0.2 105.9 [expr {$ymid(1) + 0.3}]

puts "bias: source rows"

# Wire each source row: sources into the centre tap, dummy ends shorted,
# tails up or down to their cascodes on metal2
foreach r {0 1 2 3} {
    set s S$r
    set pad [get $s pad]
    foreach k {1 3 5 7 9 11} { run $s $k $ymid([expr {$r / 2}]) }
    bar $s 1 10
    foreach {k x1 x2} [list 0 [expr {[sx $s 0] - 0.115}] [expr {[sx $s 1] - 0.165}] \
        12 [expr {[sx $s 11] + 0.165}] [expr {[sx $s 12] + 0.115}]] {
        rect metal1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
        run $s $k $ymid([expr {$r / 2}])
        run $s $k [expr {$ycascode($r) + 1.0}]
    }
    if {$side($r) > 0} {
        set ytail [expr {[get $s top] - 0.35}]
        set yhead [expr {$ycascode($r) + 0.35}]
    } else {
        set ytail [expr {$ysource($r) + 0.35}]
        set yhead [expr {$ycascode($r) + 1.65}]
    }
    foreach u {0 1 2 3 4} {
        set x [sx $s [expr {2 + 2 * $u}]]
        via1 $x $ytail
        vwire $x $ytail $yhead
        hwire $yhead [expr {$x - 0.15}] [expr {$x + $shift($r) + 0.15}]
        via1 [expr {$x + $shift($r)}] $yhead
    }
    set headrow($r) $yhead
}

puts "bias: cascodes"

# Wire the cascodes: drains to their tracks, the reference's onto the gate bar
foreach r {0 1 2 3} {
    set letters [lindex $order [expr {2 * $r + 1}]]
    foreach u {0 1 2 3 4} letter $letters {
        set c C$r.$u
        if {$letter eq "R"} {
            set ybar [get S$r pad]
            foreach k {0 2} {
                set x [sx $c $k]
                via1 $x $headrow($r)
                vwire $x $headrow($r) $ybar
                via1 $x $ybar h
            }
        } else {
            set y $track($bundle($r),$letter)
            foreach k {0 2} { lappend drains($bundle($r),$letter) [tap1 $c $k $y] }
        }
    }
    rect metal1 [expr {[sx C$r.0 0] + 0.165}] [expr {[get C$r.0 pad] - 0.115}] \
        [expr {[sx C$r.4 2] - 0.165}] [expr {[get C$r.0 pad] + 0.115}]

    # Short the dummy cascodes onto the end strips of the source row
    foreach end {left right} {
        set c C$r.$end
        rect metal1 [expr {[sx $c 0] - 0.115}] [expr {min([get $c y], [get $c pad] - 0.115)}] \
            [expr {[sx $c 2] + 0.115}] [expr {max([get $c top], [get $c pad] + 0.115)}]
    }
}

puts "bias: output tracks"

# Run each track across its drains, out to its pin edge or riser
set riserx(F) 1.0
set riserx(X) 1.8
foreach key [lsort [array names drains]] {
    lassign [split $key ,] group letter
    set xs $drains($key)
    set y $track($key)
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    switch $letter {
        F { set lo [expr {$group eq "bottom" ? 0 : $riserx(F) - 0.3}] }
        X { set lo [expr {$group eq "top" ? 0 : $riserx(X) - 0.3}] }
        Z { set lo 0 }
        default { set hi $width }
    }
    hwire $y $lo $hi
}
riser $riserx(F) [list $track(bottom,F) $track(top,F)]
riser $riserx(X) [list $track(bottom,X) $track(top,X)]

puts "bias: gate and reference"

# Bring every gate bar and cascode bar out to its riser on metal2
set xreference 108.3
set xgate 109.1
set xenable_n 116.9
set reference_points {}
set gate_points {}
foreach r {0 1 2 3} {
    set y [get S$r pad]
    set x [fx S$r 10]
    via1 $x $y h
    hwire $y [expr {$x - 0.16}] [expr {$xgate + 0.3}]
    lappend gate_points $y
    set y [get C$r.4 pad]
    set x [fx C$r.4 1]
    via1 $x $y h
    hwire $y [expr {$x - 0.16}] [expr {$xreference + 0.3}]
    lappend reference_points $y
}

# Pull gate and reference down to vss beside the spine
put OFF_GATE pull 106.4 9.0
put OFF_REFERENCE pull 106.4 14.0
foreach name {OFF_GATE OFF_REFERENCE} column [list $xgate $xreference] {
    set y [expr {[get $name y] + 0.5}]
    rect metal1 105.9 [expr {$y - 0.15}] [sx $name 0] [expr {$y + 0.15}]
    via1 [sx $name 1] $y
    hwire $y [expr {[sx $name 1] - 0.16}] [expr {$column + 0.3}]
    if {$name eq "OFF_GATE"} { lappend gate_points $y } else { lappend reference_points $y }
    hwire [get $name pad] [expr {[gatevia $name] - 0.16}] [expr {$xenable_n + 0.3}]
    lappend enable_n_points [get $name pad]
}

# Place the cascode-bias resistor, reference at the top head and gate at the bottom
set xres 111.0
set yres 11.4
box values 0 0 0 0
getcell $rescell child 0 0 parent [grid $xres]um [grid $yres]um
set ytop [expr {$yres + $reshigh - 0.7}]
set ybottom [expr {$yres + $reslow + 0.7}]
via1 $xres $ytop
hwire $ytop [expr {$xreference - 0.3}] [expr {$xres + 0.16}]
lappend reference_points $ytop
via1 $xres $ybottom
hwire $ybottom [expr {$xgate - 0.3}] [expr {$xres + 0.16}]
lappend gate_points $ybottom

puts "bias: pin switch and inverter"

# Place the pin switch pair, the pmos in a well of its own on ibias
put SWITCH_N switch_n 111.0 27.8
put SWITCH_P switch_p 111.0 35.0
rect nwell 110.5 34.3 113.5 39.7
tap n 112.6 35.0 113.2 39.0
rect metal1 [sx SWITCH_P 1] 36.85 112.7 37.15
set xibias [sx SWITCH_N 1]
foreach name {SWITCH_N SWITCH_P} y {29.5 38.0} yref {29.0 37.0} {
    run $name 1 $y
    stack $xibias $y
    run $name 0 $yref
    via1 [sx $name 0] $yref
    hwire $yref [expr {$xreference - 0.3}] [expr {[sx $name 0] + 0.16}]
    lappend reference_points $yref
}
riser $xibias {29.5 38.0} [expr {$height - 0.2}]

# Place the inverter, its pmos in a vdd well under the rail
put INVERTER_N inverter_n 115.5 30.5
put INVERTER_P inverter_p 115.5 41.0
rect nwell 115.0 40.0 117.8 $height
tap n 115.2 [expr {$height - 0.8}] 117.6 [expr {$height - 0.2}]
run INVERTER_N 0 $ymid(1)
run INVERTER_P 0 [expr {$height - 0.5}]
foreach name {INVERTER_N INVERTER_P} {
    set y [expr {([get $name y] + [get $name top]) / 2.0}]
    via1 [sx $name 1] $y
    hwire $y [expr {[sx $name 1] - 0.16}] [expr {$xenable_n + 0.3}]
    lappend enable_n_points $y
}

# Drive the pin switch gates from enable and enable_n
set xenable 114.5
set enable_points {}
foreach name {SWITCH_N INVERTER_N INVERTER_P} {
    set x [gatevia $name]
    hwire [get $name pad] [expr {min($x - 0.16, $xenable - 0.3)}] [expr {max($x + 0.16, $xenable + 0.3)}]
    lappend enable_points [get $name pad]
}
hwire [get SWITCH_P pad] [expr {[gatevia SWITCH_P] - 0.16}] [expr {$xenable_n + 0.3}]
lappend enable_n_points [get SWITCH_P pad]

# Raise the risers
riser $xreference $reference_points
riser $xgate $gate_points
riser $xenable $enable_points [expr {$height - 0.2}]
riser $xenable_n $enable_n_points 0.2

puts "bias: flattening and writing"

# Flatten, label the ports and write out
flatten bias
load bias
proc edgepin {name side y index} {
    global width
    set x [expr {$side eq "L" ? 0 : $width - 0.5}]
    pin $name metal2 $x [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}] $index
}
pin vdd metal1 0.2 [expr {$height - 1.0}] 1.2 $height 1
pin vss metal1 0.2 0 1.2 1.0 2
pin ibias metal3 [expr {$xibias - 0.2}] [expr {$height - 0.5}] [expr {$xibias + 0.2}] $height 3
edgepin ib_follower L $track(bottom,F) 4
edgepin ib_xbuffer L $track(top,X) 5
edgepin ib_zmirror L $track(middle,Z) 6
edgepin ib_cmloop R $track(middle,C) 7
edgepin ib_dac R $track(middle,D) 8
edgepin ib_zdac R $track(middle,E) 9
pin enable metal3 [expr {$xenable - 0.2}] [expr {$height - 0.5}] [expr {$xenable + 0.2}] $height 10
pin enable_n metal3 [expr {$xenable_n - 0.2}] 0 [expr {$xenable_n + 0.2}] 0.5 11

write bias
quit -noprompt
