# giant_balance macro

set out build/layout

source [file join [file dirname [info script]] shapes.tcl]

# Channel and ring sizes
set gap 10.0
set spine 20.0
set ring 3.0
set ring_gap 2.0
set margin [expr {2 * $ring + 2 * $ring_gap + 4.0}]

# Find the first point along a rail, walking from x1 towards x2, with metal1
# under it and nothing above metal1 within 1.2 um, for a via stack
proc clearspot {x1 x2 y step} {
    for {set x [expr {$x1 + $step}]} {($x - $x2) * $step < 0} {set x [expr {$x + 0.5 * $step}]} {
        box values [grid [expr {$x - 0.3}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.2}]]um
        select clear
        select area metal1
        if {[llength [lindex [what -list] 0]] == 0} continue
        box values [grid [expr {$x - 1.2}]]um [grid [expr {$y - 1.2}]]um [grid [expr {$x + 1.2}]]um [grid [expr {$y + 1.2}]]um
        select clear
        select area metal2,via1,metal3,via2,metal4,via3,mimcap,mimcc
        if {[llength [lindex [what -list] 0]] == 0} { select clear; return $x }
    }
    error "no clear point on the rail at y = $y"
}

# Read each leaf and note its outline and ports in um. The leaf takes the
# macro's name as a prefix, so it cannot clash with another cell of the chip.
proc readleaf {cell} {
    global out leaf
    gds read $out/$cell.gds
    cellname rename $cell giant_balance_$cell
    load giant_balance_$cell
    select top cell
    lassign [lmap v [box values] { expr {$v * 0.005} }] x1 y1 x2 y2
    dict set leaf($cell) box [list $x1 $y1 $x2 $y2]
    box values 0 0 0 0
    set p [port first]
    while {$p >= 0} {
        set name [port $p name]
        findlabel $name
        lassign [lmap v [box values] { expr {$v * 0.005} }] a b c d
        select clear
        select area labels
        set layer [lindex [lindex [what -list] 1 0] 1]
        dict set leaf($cell) port $name [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}] $layer]
        if {$name in {vdd vss}} {
            set y [expr {($b + $d) / 2.0}]
            dict set leaf($cell) spot $name [list [clearspot $x1 $x2 $y 1] [clearspot $x2 $x1 $y -1]]
        }
        set next [port $p next]
        if {$next <= $p} break
        set p $next
    }
}

proc width {cell} { global leaf; lassign [dict get $leaf($cell) box] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc height {cell} { global leaf; lassign [dict get $leaf($cell) box] x1 y1 x2 y2; return [expr {$y2 - $y1}] }

puts "giant_balance: reading leaves"
foreach cell {bias follower x_buffer z_mirror cm_loop trim_dac} { readleaf $cell }

# Place a leaf by the lower left corner of its outline, mirrored left to right if flip is h
proc put {name cell x y {flip ""}} {
    global leaf at
    load giant_balance
    box values 0 0 0 0
    if {$flip eq "h"} {
        getcell giant_balance_$cell h child lr parent [grid $x]um [grid $y]um
    } else {
        getcell giant_balance_$cell child ll parent [grid $x]um [grid $y]um
    }
    set at($name) [list $cell [grid $x] [grid $y] $flip]
}

# Port of a placed leaf: x, y, layer and the side it leaves by
proc terminal {name port} {
    global leaf at
    lassign $at($name) cell x0 y0 flip
    lassign [dict get $leaf($cell) box] bx1 by1 bx2 by2
    lassign [dict get $leaf($cell) port $port] px py layer
    set side inside
    if {$px - $bx1 < 1.0} { set side left }
    if {$bx2 - $px < 1.0} { set side right }
    if {$py - $by1 < 1.0} { set side bottom }
    if {$by2 - $py < 1.0} { set side top }
    if {$flip eq "h"} {
        set x [expr {$x0 + $bx2 - $px}]
        set side [string map {left right right left} $side]
    } else {
        set x [expr {$x0 + $px - $bx1}]
    }
    return [list $x [expr {$y0 + $py - $by1}] $layer $side]
}

# Clear points for a stack on a placed leaf's supply rail, nearest its left and right ends
proc spots {name port} {
    global leaf at
    lassign $at($name) cell x0 y0 flip
    lassign [dict get $leaf($cell) box] bx1 by1 bx2 by2
    lassign [dict get $leaf($cell) spot $port] s1 s2
    if {$flip eq "h"} { return [list [expr {$x0 + $bx2 - $s2}] [expr {$x0 + $bx2 - $s1}]] }
    return [list [expr {$x0 + $s1 - $bx1}] [expr {$x0 + $s2 - $bx1}]]
}

proc px {name port} { return [lindex [terminal $name $port] 0] }
proc py {name port} { return [lindex [terminal $name $port] 1] }

# Outline of a placed leaf
proc left {name} { global at; return [lindex $at($name) 1] }
proc bottom {name} { global at; return [lindex $at($name) 2] }
proc right {name} { global at; return [expr {[left $name] + [width [lindex $at($name) 0]]}] }
proc top {name} { global at; return [expr {[bottom $name] + [height [lindex $at($name) 0]]}] }

# Wires: metal2 and metal3 run along x, metal4 along y, 0.5 um wide as the via pads are
proc hline {layer y x1 x2 {half 0.25}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vline {layer x y1 y2 {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Stack vias between two metals at one point, with a pad on every metal between
proc lift {x y from to} {
    set metals {metal1 metal2 metal3 metal4}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    if {$i > $j} { lassign [list $i $j] j i }
    for {set k $i} {$k < $j} {incr k} {
        switch $k {
            0 { via1 $x $y }
            1 { via2 $x $y }
            2 { via3 $x $y }
        }
    }
    for {set k $i} {$k <= $j} {incr k} {
        if {$k > 0} { square [lindex $metals $k] $x $y 0.25 }
    }
}

# Run a path of corners, metal3 along x and metal4 along y, with a via3 at each turn
proc path {points {half 0.25}} {
    set corners {}
    foreach {x y} $points { lappend corners [list $x $y] }
    for {set k 1} {$k < [llength $corners]} {incr k} {
        lassign [lindex $corners [expr {$k - 1}]] x1 y1
        lassign [lindex $corners $k] x2 y2
        if {abs($y1 - $y2) < 0.001} { hline metal3 $y1 $x1 $x2 $half } else { vline metal4 $x1 $y1 $y2 $half }
        if {$k > 1} { lift $x1 $y1 metal3 metal4 }
    }
}

# Bring a port up to metal4 where it lies, or for a side port on metal2,
# out along metal2 to x first
proc reach {name port {x ""}} {
    lassign [terminal $name $port] px py layer side
    if {$x ne ""} {
        hline $layer $py $px $x 0.15
        set px $x
    }
    lift $px $py $layer metal4
    return [list $px $py]
}

# Join two ports, straight along a spine track or through a channel track at y
proc link {from to {y ""}} {
    lassign [reach {*}$from] x1 y1
    lassign [reach {*}$to] x2 y2
    if {$y eq ""} { path [list $x1 $y1 $x2 $y2] } else { path [list $x1 $y1 $x1 $y $x2 $y $x2 $y2] }
}

# Lift a leaf's rail to metal5 at its clear point nearest the ring side at x,
# and strap it to the ring. The leaf's own vias must not lie under the stack,
# because a via that partly overlaps another cell's is an error.
proc strap {name port to} {
    lassign [spots $name $port] s1 s2
    set y [py $name $port]
    set x [expr {$to < $s1 ? $s1 : $s2}]
    lift $x $y metal1 metal4
    square metal4 $x $y 0.7
    square via4 $x $y 0.59
    hline metal5 $y $x $to 0.8
    square metal4 $to $y 0.7
    square via4 $to $y 0.59
}

puts "giant_balance: placing leaves"

# Place the two DACs along the bottom, so that their codes leave by the
# bottom edge, with a channel on the left of each for its side ports
set edge 0.5
set core [expr {$edge + 2 * $ring + $ring_gap + 4.0}]
set lanes 14.0
load giant_balance
put xdac trim_dac [expr {$core + $lanes}] [expr {$core + 2.0}]
put zdac trim_dac [expr {[right xdac] + $gap + 2.0}] [expr {$core + 2.0}]

# Place the output column on the right, follower over x_buffer over z_mirror,
# with their side ports facing the spine channel on their left
set base [expr {[top xdac] + $gap + 4.0}]
set xs [expr {$core + $lanes + max([width bias], [width cm_loop])}]
set xr [expr {$xs + $spine}]
put zm z_mirror $xr $base
put xb x_buffer $xr [expr {[top zm] + $gap}]
put fo follower $xr [expr {[top xb] + $gap}]

# Place the loop and the bias on the left against the spine, the bias mirrored
# so that its outputs to the right column face the spine
put cm cm_loop [expr {$xs - [width cm_loop]}] $base
put bi bias [expr {$xs - [width bias]}] [expr {[top cm] + 2 * $gap}] h

# Outline
set width [expr {ceil(max([right xb] + 20.0, [right zdac] + 4.0) + $core)}]
set height [expr {ceil(max([top fo], [top bi]) + $gap + $core)}]
puts "giant_balance: outline $width x $height um"

puts "giant_balance: supply rings"

# Draw a ring of one layer, its band from inset a to inset b
proc frame {layer a b} {
    global width height
    rect $layer $a $a [expr {$width - $a}] $b
    rect $layer $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
    rect $layer $a $a $b [expr {$height - $a}]
    rect $layer [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
}

# Tap a ring along its four sides
proc tapframe {kind a b} {
    global width height
    tap $kind $a $a [expr {$width - $a}] $b
    tap $kind $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
    tap $kind $a $b $b [expr {$height - $b}]
    tap $kind [expr {$width - $b}] $b [expr {$width - $a}] [expr {$height - $b}]
}

# vss outside on a substrate tap, vdd inside on a well tap, each in metal1 and metal4
set vss_in $edge
set vss_out [expr {$edge + $ring}]
set vdd_in [expr {$vss_out + $ring_gap}]
set vdd_out [expr {$vdd_in + $ring}]
tapframe p $vss_in $vss_out
frame metal4 $vss_in $vss_out
frame nwell $vdd_in $vdd_out
tapframe n [expr {$vdd_in + 0.4}] [expr {$vdd_out - 0.4}]
frame metal1 $vdd_in $vdd_out
frame metal4 $vdd_in $vdd_out

# Stitch metal1 to metal4 along the top, where no signal crosses
foreach {a b} [list $vss_in $vss_out $vdd_in $vdd_out] {
    set y [expr {$height - ($a + $b) / 2.0}]
    for {set x [expr {$b + 2.0}]} {$x < $width - $b - 1.0} {set x [expr {$x + 20.0}]} {
        lift $x $y metal1 metal4
    }
}
set vss_mid [expr {($vss_in + $vss_out) / 2.0}]
set vdd_mid [expr {($vdd_in + $vdd_out) / 2.0}]

puts "giant_balance: supply straps"

# Strap every leaf's rails to the ring on its own side, the left column to the
# left and the right column to the right
foreach name {cm bi xdac} {
    strap $name vss $vss_mid
    strap $name vdd $vdd_mid
}
foreach name {zm xb fo zdac} {
    strap $name vss [expr {$width - $vss_mid}]
    strap $name vdd [expr {$width - $vdd_mid}]
}

puts "giant_balance: channels"

# Tracks: k-th along x in the spine and the left channel, k-th along y in a
# channel above the named leaf or below the first row
proc spine {k} { global xs; return [expr {$xs + 2.5 + 1.4 * $k}] }
proc lane {k} { global core; return [expr {$core + 2.0 + 1.4 * $k}] }
proc over {name k} { return [expr {[top $name] + 1.5 + 1.4 * $k}] }
proc under {k} { return [expr {[top xdac] + 1.5 + 1.4 * $k}] }

# Run a port to a macro pin on metal3 at the edge, on the side of x
proc edge {name x y {half 0.25}} {
    global width
    set end [expr {$x < $width / 2.0 ? 0 : $width}]
    rect metal3 $x [expr {$y - $half}] $end [expr {$y + $half}]
    set inner [expr {$end == 0 ? 1.0 : $width - 1.0}]
    lappend ::pins [list $name metal3 [expr {min($end, $inner)}] [expr {$y - $half}] [expr {max($end, $inner)}] [expr {$y + $half}]]
}
set pins {}

# Run a bus along a spine track through the points where its ports land, and
# join on metal3 the pads of points too close for a gap between them
proc bus {x ys} {
    set ys [lsort -real $ys]
    vline metal4 $x [lindex $ys 0] [lindex $ys end]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 1.0} { vline metal3 $x $a $b }
    }
}

puts "giant_balance: X loop"

# Place R_X beside the Z- mirror, its upper head just under the X channel
set rx_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 16.2 nx 1 guard 0]
cellname rename $rx_cell giant_balance_rx
set rx_cell giant_balance_rx
lassign [measure $rx_cell metal1] rx1 ry1 rx2 ry2
load giant_balance
set rx [expr {([right zm] + [right xb]) / 2.0}]
set rxy [expr {[top zm] - 4.0 - $ry2}]
box values 0 0 0 0
getcell $rx_cell child 0 0 parent [grid [expr {$rx - ($rx1 + $rx2) / 2.0}]]um [grid $rxy]um
set rx_top [expr {$rxy + $ry2 - 0.5}]
set rx_bottom [expr {$rxy + $ry1 + 0.5}]

# drive, follower to X buffer
link {fo drive} {xb drive} [over xb 0]

# X, from the output pair down to R_X and out to its pin, wide for I_X
set wide 0.5
set tx [expr {[top zm] + 4.0}]
lassign [reach xb x] x1 y1
path [list $x1 $y1 $x1 $tx $rx $tx $rx $rx_top] $wide
lift $rx $rx_top metal1 metal4
edge x $rx $tx $wide

# x_sense, from the follower to the X wire just above R_X
set txs [expr {[top zm] + 2.0}]
lassign [reach fo x_sense [spine 4]] x1 y1
path [list $x1 $y1 $x1 $txs $rx $txs]
lift $rx $txs metal3 metal4

# vmid, from R_X down to its pin and to the loop's reference
set tvm [under 0]
path [list $rx $rx_bottom $rx $tvm] $wide
lift $rx $rx_bottom metal1 metal4
lift $rx $tvm metal3 metal4
edge vmid $rx $tvm $wide
lassign [reach cm vmid] x1 y1
path [list $x1 $y1 $x1 $tvm $rx $tvm]

puts "giant_balance: outputs"

# feed_p and feed_n, X buffer to Z- mirror along the spine
link {xb feed_p} [list zm feed_p [spine 5]] [over xb 1]
link {xb feed_n} [list zm feed_n [spine 6]] [expr {[top zm] + 6.0}]

# zp, X buffer to its pin and to the loop's sense
set tzp [over xb 2]
lassign [reach xb zp] x1 y1
lassign [reach cm zp] x2 y2
path [list $x1 $y1 $x1 $tzp [spine 8] $tzp [spine 8] [over cm 0] $x2 [over cm 0] $x2 $y2]
lift $x1 $tzp metal3 metal4
edge zp $x1 $tzp $wide

# zn, Z- mirror to its pin, the loop's sense and the Z- DAC
set tzn [expr {[top zm] + 8.0}]
lassign [reach zm zn] x1 y1
lassign [reach cm zn] x2 y2
path [list $x1 $y1 $x1 $tzn [spine 9] $tzn [spine 9] [over cm 1] $x2 [over cm 1] $x2 $y2]
lift $x1 $tzn metal3 metal4
edge zn $x1 $tzn $wide

# cm_drive, loop to the Z- mirror's cascode gate
link [list cm cm_drive [spine 10]] {zm cm_gate} [under 2]

# y, from the follower to its pin
lassign [reach fo y [expr {[right fo] + 3.0}]] x1 y1
edge y $x1 $y1

puts "giant_balance: trim DACs"

# Tracks in the channel between the two DACs, clear of the spine tracks that
# come down to the channel over them
proc middle {k} { return [spine [lindex {2 3 5} $k]] }

# Run a code up from the macro's bottom edge to its DAC
proc foot {name x y} {
    rect metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y
    lappend ::pins [list $name metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0]
}
foreach k {0 1 2 3 4 5} {
    foot trim$k [px xdac trim$k] [py xdac trim$k]
    foot ztrim$k [px zdac trim$k] [py zdac trim$k]
}

# X DAC output up through the DAC and along the channel to the sense wire
lassign [reach xdac x] x1 y1
path [list [spine 4] $txs [spine 4] [under 1] $x1 [under 1] $x1 $y1]
lift [spine 4] [under 1] metal3 metal4

# Z- DAC output up through the DAC and along the channel to zn
lassign [reach zdac x] x1 y1
path [list [spine 9] [over cm 1] [spine 9] [under 3] $x1 [under 3] $x1 $y1]
lift [spine 9] [under 3] metal3 metal4

puts "giant_balance: bias currents"

link [list bi ib_follower [spine 2]] [list fo ib [spine 2]]
link [list bi ib_xbuffer [spine 3]] {xb ib} [over xb 3]
link [list bi ib_zmirror [spine 7]] [list zm ib [spine 7]]
link [list bi ib_cmloop [lane 0]] {cm ib} [over cm 2]
link [list bi ib_dac [lane 1]] [list xdac ib [lane 1]]
link [list bi ib_zdac [lane 2]] [list zdac ib [middle 0]] [under 6]

# ibias, from its pin to the bias
lassign [reach bi ibias] x1 y1
path [list $x1 $y1 $x1 [over bi 0]]
lift $x1 [over bi 0] metal3 metal4
edge ibias $x1 [over bi 0]

puts "giant_balance: enable"

# Run a power-down control along spine track k to every leaf but the bias,
# through the given channel tracks, joining the points already on the track
proc fanout {net k ys over_k lane_k middle_k under_k} {
    set x [spine $k]
    foreach name {fo xb zm} { lappend ys [lindex [reach $name $net $x] 1] }
    lassign [reach cm $net] x1 y1
    path [list $x1 $y1 $x1 [over cm $over_k] $x [over cm $over_k]]
    lift $x [over cm $over_k] metal3 metal4
    lassign [reach xdac $net [lane $lane_k]] x1 y1
    lassign [reach zdac $net [middle $middle_k]] x2 y2
    path [list $x1 $y1 $x1 [under $under_k] $x2 [under $under_k] $x2 $y2]
    lift $x [under $under_k] metal3 metal4
    lappend ys [over cm $over_k] [under $under_k]
    bus $x $ys
}

# enable, from its pin to the bias and along the spine to every leaf
set ten [over bi 1]
lassign [reach bi enable] x1 y1
path [list $x1 $y1 $x1 $ten [spine 1] $ten]
lift $x1 $ten metal3 metal4
edge enable $x1 $ten
lift [spine 1] $ten metal3 metal4
fanout enable 1 [list $ten] 3 3 1 4

# enable_n, from the bias along the spine to every leaf
set tenn [expr {[bottom bi] - 1.5}]
lassign [reach bi enable_n] x1 y1
path [list $x1 $y1 $x1 $tenn [spine 0] $tenn]
lift [spine 0] $tenn metal3 metal4
fanout enable_n 0 [list $tenn] 4 4 2 5

puts "giant_balance: pins"

# Label the pins in the schematic's port order, the supplies on all four sides of their rings
foreach {name a b} [list vss $vss_in $vss_out vdd $vdd_in $vdd_out] {
    lappend pins [list $name metal4 $a $a [expr {$width - $a}] $b]
    lappend pins [list $name metal4 $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]]
    lappend pins [list $name metal4 $a $b $b [expr {$height - $b}]]
    lappend pins [list $name metal4 [expr {$width - $b}] $b [expr {$width - $a}] [expr {$height - $b}]]
}
set order {vdd vss vmid ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
    ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable}

# Give each pin its direction and use for the LEF
array set kind {
    vdd {inout power} vss {inout ground} vmid {input analog} ibias {input analog}
    y {input analog} x {inout analog} zp {output analog} zn {output analog} enable {input signal}
}
foreach k {0 1 2 3 4 5} { set kind(trim$k) {input signal}; set kind(ztrim$k) {input signal} }
foreach entry $pins {
    set name [lindex $entry 0]
    pin {*}$entry [expr {[lsearch $order $name] + 1}]
    port class [lindex $kind($name) 0]
    port use [lindex $kind($name) 1]
}

puts "giant_balance: writing"
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
select top cell
puts [format "giant_balance: %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
drc check
drc catchup
puts "giant_balance: [drc list count total] Magic DRC errors"
gds write $out/giant_balance.gds
lef write $out/giant_balance.lef -hide
quit -noprompt
