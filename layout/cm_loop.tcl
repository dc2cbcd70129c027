# cm_loop layout

set out build/layout
file mkdir $out

source [file join [file dirname [info script]] shapes.tcl]

# Horizontal and vertical wires in um
proc hwire {layer y x1 x2 {half 0.15}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 {half 0.2}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Generate a transistor and measure its diffusion
proc mos {key type w l nf top bottom} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
        guard 0 full_metal 1 topc $top botc $bottom]
    set pmos [string match p* $type]
    lassign [measure $cell [expr {$pmos ? "pdiff" : "ndiff"}]] left bottom right top
    set dev($key) [list $cell $l $nf [expr {$pmos ? 0.32 : 0.275}] $left $bottom $right $top]
}

proc diffwidth {key} {
    global dev
    lassign $dev($key) cell l nf gap left bottom right top
    return [expr {$right - $left}]
}

# Place a device with its diffusion centred on x and its bottom edge on y, and
# record the strip positions and their nets from left to right
proc put {name key x y nets} {
    global dev at
    lassign $dev($key) cell l nf gap left bottom right top
    set ox [grid [expr {$x - ($left + $right) / 2.0}]]
    set oy [grid [expr {$y - $bottom}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$ox + $left + 0.145 + $k * ($l + 0.29)}] }
    set at($name,strips) $xs
    set at($name,nets) $nets
    set at($name,gap) $gap
    set at($name,nf) $nf
    set at($name,db) [expr {$oy + $bottom}]
    set at($name,dt) [expr {$oy + $top}]
}

proc strip {name k} { global at; return [lindex $at($name,strips) $k] }
proc db {name} { global at; return $at($name,db) }
proc dt {name} { global at; return $at($name,dt) }

# Strips of one net
proc pick {name net} {
    global at
    set xs {}
    foreach x $at($name,strips) n $at($name,nets) { if {$n eq $net} { lappend xs $x } }
    return $xs
}

# Centre line of the gate contacts on one side
proc pady {name side} {
    global at
    if {$side eq "top"} { return [expr {$at($name,dt) + $at($name,gap)}] }
    return [expr {$at($name,db) - $at($name,gap)}]
}

# Join the gate contacts of fingers f1 to f2 and thicken the bar outward
proc bar {name side f1 f2 {grow 0.17}} {
    set y [pady $name $side]
    set x1 [expr {[strip $name $f1] + 0.165}]
    set x2 [expr {[strip $name [expr {$f2 + 1}]] - 0.165}]
    if {$x2 - $x1 < 0.26} {
        set c [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$c - 0.13}]
        set x2 [expr {$c + 0.13}]
    }
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115 + $grow}]
        return [list [expr {($x1 + $x2) / 2.0}] [expr {$y + $grow / 2.0}]]
    }
    rect metal1 $x1 [expr {$y - 0.115 - $grow}] $x2 [expr {$y + 0.115}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$y - $grow / 2.0}]]
}

# Run the strips of a net into their own gate contacts
proc diode {name net side} {
    set y [pady $name $side]
    foreach x [pick $name $net] {
        if {$side eq "top"} {
            rect metal1 [expr {$x - 0.165}] [expr {[dt $name] - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.115}]
        } else {
            rect metal1 [expr {$x - 0.165}] [expr {$y - 0.115}] [expr {$x + 0.165}] [expr {[db $name] + 0.2}]
        }
    }
}

# Extend the strips of a net in metal1 to y
proc tie {name net y} {
    foreach x [pick $name $net] {
        if {$y > [dt $name]} {
            rect metal1 [expr {$x - 0.115}] [expr {[dt $name] - 0.1}] [expr {$x + 0.115}] $y
        } else {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[db $name] + 0.1}]
        }
    }
}

# Tie the gate of an end finger to its outer strip
proc dummy {name end side} {
    global at
    set nf $at($name,nf)
    set y [pady $name $side]
    if {$end eq "left"} {
        set outer [strip $name 0]
        rect metal1 [expr {$outer - 0.115}] [expr {$y - 0.115}] [expr {[strip $name 1] - 0.165}] [expr {$y + 0.115}]
    } else {
        set outer [strip $name $nf]
        rect metal1 [expr {[strip $name [expr {$nf - 1}]] + 0.165}] [expr {$y - 0.115}] [expr {$outer + 0.115}] [expr {$y + 0.115}]
    }
    if {$side eq "top"} {
        rect metal1 [expr {$outer - 0.115}] [expr {[dt $name] - 0.2}] [expr {$outer + 0.115}] [expr {$y + 0.115}]
    } else {
        rect metal1 [expr {$outer - 0.115}] [expr {$y - 0.115}] [expr {$outer + 0.115}] [expr {[db $name] + 0.2}]
    }
}

# Drop a via1 on every strip of a net and join them on metal2 out to the given x
proc netbus {name net y {reach {}}} {
    set xs [pick $name $net]
    foreach x $xs { via1 $x $y }
    set all [concat $xs $reach]
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
}

# Strip nets of a row of two-finger groups with a shared drain, dummy fingers at both ends
proc grouprow {source pattern map} {
    set nets [list $source $source]
    foreach g [split $pattern ""] { lappend nets [dict get $map $g] $source }
    lappend nets $source
    return $nets
}

# Gate bars over each run of equal groups: returns bar centres by letter
proc groupbars {name side pattern} {
    set runs {}
    set k 1
    foreach g [split $pattern ""] {
        if {[llength $runs] && [lindex $runs end 0] eq $g} {
            lset runs end 2 [expr {$k + 1}]
        } else {
            lappend runs [list $g $k [expr {$k + 1}]]
        }
        incr k 2
    }
    set centres {}
    foreach run $runs {
        lassign $run g f1 f2
        if {$side ne ""} { dict lappend centres $g [bar $name $side $f1 $f2] }
    }
    return $centres
}

puts "cm_loop: generating devices"

# Amplifier: bias mirror and tail, input pair, nmos loads and their cascodes
mos bias pfet_01v8_lvt 10 4 10 0 1
mos pair pfet_01v8_lvt 10 0.5 18 1 0
mos load nfet_01v8 2 2 2 0 1
mos spare nfet_01v8 2 2 1 0 1
mos cascode nfet_01v8_lvt 3 1 4 1 0

# Sense-cut gates and power-down switches
mos cut_n nfet_01v8_lvt 1 0.5 2 0 1
mos cut_p pfet_01v8_lvt 2 0.5 2 1 0
mos off_n nfet_01v8 1 0.15 1 1 0
mos off_p pfet_01v8 1 0.15 1 1 0

# Sense resistors: 16 segments of l=32, four to a resistor, with a dummy at each end
set rescell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 32 nx 18 guard 0]
lassign [measure $rescell metal1] rl rb rr rt
set bypass [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
set returned [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5]

load cm_loop_build
puts "cm_loop: placing"

# Outline, rails and the main x positions
set height 46.0
set width 89.6
set xa 64.495
set xr 26.35
set yr 20.55
set xmid [expr {$xa - 8.5}]
set xvmid [expr {$xa - 9.5}]
set xla [expr {$xa - 12.5}]
set xtail [expr {$xa + 8.5}]
set xdrive [expr {$xa + 12.5}]
set xriser 86.7
set xib 87.3
set xenable 88.1
set xenable_n 88.9

# Place the amplifier rows bottom up, each centred on xa
set pairpattern ABBAABBA
set biaspattern ABBA
put PAIR pair $xa 10.5 [grouprow tail $pairpattern {A la B cm_drive}]
put BIAS bias $xa 22.9 [grouprow vdd $biaspattern {A ib B tail}]

# Place the load units side by side on a shared source, with a shorted dummy at each
# end and each cascode beyond its dummy
# Every load unit is one w=2 l=2 finger, the unit of the z_mirror steering sink that
# copies cm_drive. Narrower fingers moved the copy enough to put the load midpoint
# 15 mV off VMID at ss_cold.
set yload 2.7
put LOAD load $xa $yload {lla vss llb}
put LOAD_L spare [expr {$xa - 4.2}] $yload {vss vss}
put LOAD_R spare [expr {$xa + 4.2}] $yload {vss vss}
put CAS_A cascode [expr {$xa - 9.2}] $yload {la lla la lla la}
put CAS_B cascode [expr {$xa + 9.2}] $yload {cm_drive llb cm_drive llb cm_drive}

# Place the sense-cut gates over the middle of the resistor array
put CUT_N cut_n $xr 40.2 {mid_n mid mid_p}
put CUT_P cut_p $xr 41.9 {mid_n mid mid_p}

# Place the power-down switches beside the nodes they pull
put OFF_CM_DRIVE off_n 79.6 3.6 {vss cm_drive}
put OFF_LA off_n 82.6 3.6 {vss la}
put OFF_IB off_p 83.6 34.8 {vdd ib}

# Place the resistor array and the capacitors
# The zp capacitors are turned round so that every top plate faces the array, where
# the zp and zn columns run.
box values 0 0 0 0
getcell $rescell child 0 0 parent ${xr}um ${yr}um
set xczp 8.7
set yczp 9.0
set xcsp 13.4
set xcsn 39.0
set ycs 34.9
set xzp 18.74
set xzn 33.6
foreach {cell turn x y} [list $returned 180 $xczp $yczp $bypass 180 $xcsp $ycs $bypass 0 $xcsn $ycs] {
    box values 0 0 0 0
    getcell $cell $turn child 0 0 parent ${x}um ${y}um
}

puts "cm_loop: rails, taps and wells"

# Rails along the long edges
rect metal1 0 0 $width 1.0
tap p 0.3 0.2 [expr {$width - 0.3}] 0.8
rect metal1 0 [expr {$height - 1.0}] $width $height
tap n 22.2 [expr {$height - 0.8}] [expr {$width - 0.3}] [expr {$height - 0.2}]

# Wells: the amplifier and the strip along the vdd rail over the sense-cut gates
rect nwell 42.3 8.95 $width $height
rect nwell 22.0 41.64 $width $height

# Tap the pair from below and the bias mirror from above, both into a vdd riser on the right
tap n 55.5 9.3 [expr {$xriser + 0.3}] 9.9
tap n 42.9 33.4 [expr {$xriser + 0.3}] 34.0
rect metal1 [expr {$xriser - 0.3}] 9.3 [expr {$xriser + 0.3}] $height

puts "cm_loop: resistor array"

# Segment k of the array, and the metal2 levels over its heads
proc seg {k} { global xr; return [expr {$xr - 7.055 + 0.83 * $k}] }
set padtop [expr {$yr + $rt}]
set padbottom [expr {$yr + $rb}]
set level(1) [expr {$padtop - 0.25}]
set level(2) [expr {$padtop - 0.85}]
set level(3) [expr {$padtop - 1.45}]
set level(b) [expr {$padbottom + 0.5}]

# Chain each leg through its eight segments. A (ZP) holds 1 4 6 7 9 12 14 15 and B (ZN)
# the mirror image, A B B A B A A B A B B A B A A B, so both legs share the array centre.
# Each leg enters at its own end of the array and leaves at the centre.
set legs {
    zp mid_p {1 4 6 7 14 15 12 9} {3 1 2}
    zn mid_n {16 13 11 10 3 2 5 8} {3 2 1}
}
foreach {from to order tops} $legs {
    set side b
    set t 0
    for {set i 0} {$i < 7} {incr i} {
        set a [lindex $order $i]
        set b [lindex $order [expr {$i + 1}]]
        set x1 [seg [expr {min($a, $b)}]]
        set x2 [seg [expr {max($a, $b)}]]
        if {$side eq "b"} { set y1 $padbottom; set y $level(b) } else { set y1 $padtop; set y $level([lindex $tops $t]); incr t }
        if {abs($a - $b) == 1} {
            rect metal1 [expr {$x1 - 0.125}] [expr {$y1 - 0.3}] [expr {$x2 + 0.125}] [expr {$y1 + 0.3}]
        } else {
            via1 $x1 $y
            via1 $x2 $y
            hwire metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
        }
        set side [expr {$side eq "b" ? "t" : "b"}]
    }
}

# Short the dummy segments and run them from the vss rail to the top of the array
foreach k {0 17} {
    set x [seg $k]
    rect metal1 [expr {$x - 0.125}] 0.5 [expr {$x + 0.125}] [expr {$padtop + 0.75}]
}

puts "cm_loop: sense midpoint"

# Raise both leg ends from the array centre to the outer strips of the cut gates
set ygate [expr {([db CUT_N] + [dt CUT_N]) / 2.0}]
foreach k {8 9} net {mid_n mid_p} {
    set x [seg $k]
    via1 $x $level(3)
    via2 $x $level(3)
    square metal2 $x $level(3) 0.2
    vwire metal3 $x [expr {$level(3) - 0.2}] [expr {$ygate + 0.2}]
    via2 $x $ygate
    set xs [pick CUT_N $net]
    via1 $xs $ygate
    hwire metal2 $ygate [expr {min($x, $xs) - 0.2}] [expr {max($x, $xs) + 0.2}]
}

# Join each strip of the nmos cut gates to the pmos strip above it
foreach x [lindex [array get at CUT_N,strips] 1] {
    rect metal1 [expr {$x - 0.115}] [expr {[dt CUT_N] - 0.1}] [expr {$x + 0.115}] [expr {[db CUT_P] + 0.1}]
}

# Run mid on metal2 between the two cut gates, out to both bypass capacitors and the pair
set ymid 41.6
via1 $xr $ymid
set xs [list [expr {$xcsp - 2.0}] [expr {$xcsn + 2.4}]]
hwire metal2 $ymid [expr {[lindex $xs 0] - 0.2}] [expr {$xmid + 0.2}]
foreach x $xs {
    rect metal3 [expr {$x - 0.5}] [expr {$ycs + 2.5}] [expr {$x + 0.5}] [expr {$ymid + 0.2}]
    via2 $x $ymid
}

# Tap the substrate beside the nmos cut gates and tie the taps to the dummy segments
set ytie [expr {$padtop + 0.6}]
foreach x1 {23.8 28.3} xd [list [seg 0] [seg 17]] {
    tap p $x1 [db CUT_N] [expr {$x1 + 0.6}] [dt CUT_N]
    rect metal1 [expr {min($x1, $xd) - 0.125}] [expr {$ytie - 0.15}] [expr {max($x1 + 0.6, $xd) + 0.125}] [expr {$ytie + 0.15}]
    rect metal1 $x1 [expr {$ytie - 0.15}] [expr {$x1 + 0.6}] [db CUT_N]
}

puts "cm_loop: outputs and capacitors"

# Take zp and zn from the outer segments to metal3 columns beside the array, up to the top edge
foreach k {1 16} x [list $xzp $xzn] bottom [list $yczp $ycs] {
    via1 [seg $k] $level(1)
    hwire metal2 $level(1) [expr {min($x, [seg $k]) - 0.2}] [expr {max($x, [seg $k]) + 0.2}]
    via2 $x $level(1)
    vwire metal3 $x [expr {$bottom - 0.4}] $height
}

# Join each top plate to its column with a short metal4 tab
# The top plates are reached on metal4 only, so the tabs are the cell's one use of it.
foreach x [list $xzp $xzp $xzn] y [list $yczp $ycs $ycs] x2 [list [expr {$xczp + 7.5}] [expr {$xcsp + 2.5}] [expr {$xcsn - 2.5}]] {
    rect metal4 [expr {$x + ($x2 < $x ? 0.2 : -0.2)}] [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    via3 $x $y
}

# Take the returned-load capacitor's bottom plate down into the vss rail
rect metal3 [expr {$xczp - 8.6}] 0.2 [expr {$xczp + 8.6}] [expr {$yczp - 7.8}]
for {set x 1.0} {$x <= 16.6} {set x [expr {$x + 1.0}]} { stack $x 0.5; square metal3 $x 0.5 0.2 }

puts "cm_loop: bias mirror and pair"

# Bias mirror: vdd strips into the tap above, ib diodes onto the shared gate bar
tie BIAS vdd 33.7
dummy BIAS left bottom
dummy BIAS right bottom
diode BIAS ib bottom
lassign [bar BIAS bottom 1 8] xbar ybar
set yib [expr {$ybar + 0.05}]
foreach x [list [expr {[strip BIAS 1] + 1.0}] [expr {[strip BIAS 9] - 1.0}]] { via1 $x $yib h }
hwire metal2 $yib [expr {[strip BIAS 1] + 0.8}] [expr {$xib + 0.2}]
netbus BIAS tail [expr {[db BIAS] + 1.0}] [list $xtail]

# Input pair: mid on the A runs, vmid on the B runs, both over the top of the row
dummy PAIR left top
dummy PAIR right top
set bars [groupbars PAIR top $pairpattern]
set ymidpair [expr {[pady PAIR top] + 0.1}]
set yvmid [expr {[pady PAIR top] + 0.68}]
foreach centre [dict get $bars A] {
    lassign $centre x y
    via1 $x $ymidpair h
}
foreach centre [dict get $bars B] {
    lassign $centre x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yvmid + 0.16}]
    via1 $x $yvmid
}
hwire metal2 $ymidpair [expr {$xmid - 0.2}] [expr {[lindex [dict get $bars A] end 0] + 0.2}]
hwire metal2 $yvmid [expr {$xvmid - 0.2}] [expr {[lindex [dict get $bars B] end 0] + 0.2}]
netbus PAIR tail [expr {[db PAIR] + 0.8}] [list $xtail]
netbus PAIR la [expr {[db PAIR] + 3.8}] [list $xla]
netbus PAIR cm_drive [expr {[db PAIR] + 6.8}] [list $xdrive]

puts "cm_loop: loads and cascodes"

# Load units: gates on bottom bars, the shared source out to the dummies
lassign [bar LOAD bottom 0 0] xbar_la ybar
lassign [bar LOAD bottom 1 1] xbar_drive ybar
set yload_la 1.9
set yload_drive [expr {[pady LOAD bottom] - 0.085}]
rect metal1 [expr {$xbar_la - 0.13}] [expr {$yload_la - 0.16}] [expr {$xbar_la + 0.13}] $ybar
via1 $xbar_la $yload_la
via1 $xbar_drive $yload_drive
set ysource [expr {[db LOAD] + 1.0}]
netbus LOAD vss $ysource [list [strip LOAD_L 1] [strip LOAD_R 0]]
via1 [strip LOAD_L 1] $ysource
via1 [strip LOAD_R 0] $ysource

# Short the dummies over their tops and drop them to the vss rail
dummy LOAD_L left bottom
dummy LOAD_R right bottom
foreach name {LOAD_L LOAD_R} outer [list [strip LOAD_L 0] [strip LOAD_R 1]] {
    rect metal1 [expr {[strip $name 0] - 0.115}] [expr {[dt $name] - 0.1}] [expr {[strip $name 1] + 0.115}] [expr {[dt $name] + 0.3}]
    rect metal1 [expr {$outer - 0.115}] 0.5 [expr {$outer + 0.115}] [db $name]
}

# Cascodes: diode-connected over the top, sources back to the unit drains on metal2
set ylink [expr {[db LOAD] + 0.4}]
foreach name {CAS_A CAS_B} net {la cm_drive} source {lla llb} unit {0 2} {
    diode $name $net top
    lassign [bar $name top 0 3] xb ycas
    via1 $xb $ycas
    set xcas($net) $xb
    netbus $name $source $ylink [list [strip LOAD $unit]]
    via1 [strip LOAD $unit] $ylink
}

# la and cm_drive out to their columns and switches, and cm_drive on to the right edge
set xoff_drive [strip OFF_CM_DRIVE 1]
set xoff_la [strip OFF_LA 1]
hwire metal2 $yload_la [expr {$xla - 0.2}] [expr {$xoff_la + 0.2}]
hwire metal2 $yload_drive [expr {$xbar_drive - 0.2}] [expr {$xoff_drive + 0.2}]
hwire metal2 $ycas [expr {$xla - 0.2}] [expr {$xcas(la) + 0.2}]
hwire metal2 $ycas [expr {$xcas(cm_drive) - 0.2}] $width

puts "cm_loop: power-down switches"

# Pull la and cm_drive to vss from beside the load row
set yswitch [expr {([db OFF_LA] + [dt OFF_LA]) / 2.0}]
set yenable_n_low [expr {[pady OFF_LA top] + 0.085}]
foreach name {OFF_CM_DRIVE OFF_LA} y [list $yload_drive $yload_la] {
    tie $name vss 0.5
    set x [strip $name 1]
    via1 $x $yswitch
    vwire metal2 $x [expr {$y - 0.15}] [expr {$yswitch + 0.13}] 0.15
    lassign [bar $name top 0 0] xg yg
    via1 $xg $yenable_n_low h
}
hwire metal2 $yenable_n_low [expr {[lindex [bar OFF_CM_DRIVE top 0 0] 0] - 0.2}] [expr {$xenable_n + 0.2}]

# Pull ib up to vdd from above the bias tap
tie OFF_IB vdd 33.7
set yoff [expr {([db OFF_IB] + [dt OFF_IB]) / 2.0}]
via1 [strip OFF_IB 1] $yoff
hwire metal2 $yoff [expr {[strip OFF_IB 1] - 0.2}] [expr {$xib + 0.2}]
lassign [bar OFF_IB top 0 0] xg yg
set yenable_low [expr {$yg + 0.0}]
via1 $xg $yenable_low h
hwire metal2 $yenable_low [expr {$xg - 0.2}] [expr {$xenable + 0.2}]

# Drive the cut gates: enable below the nmos pair, enable_n above the pmos pair
lassign [bar CUT_N bottom 0 1] xg yg
set yenable [expr {$yg - 0.05}]
via1 $xg $yenable h
hwire metal2 $yenable [expr {$xg - 0.2}] [expr {$xenable + 0.2}]
lassign [bar CUT_P top 0 1] xg yg
set yenable_n [expr {$yg + 0.05}]
via1 $xg $yenable_n h
hwire metal2 $yenable_n [expr {$xg - 0.2}] [expr {$xenable_n + 0.2}]

puts "cm_loop: columns"

# Columns on metal3, each with a via2 at every metal2 line it meets
proc column {x ys {top {}}} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    if {$top ne ""} { set hi $top }
    vwire metal3 $x [expr {$lo - 0.2}] [expr {$hi + 0.2}]
    foreach y $ys { via2 $x $y }
}
column $xla [list $yload_la $ycas [expr {[db PAIR] + 3.8}]]
column $xdrive [list $yload_drive $ycas [expr {[db PAIR] + 6.8}]]
column $xtail [list [expr {[db PAIR] + 0.8}] [expr {[db BIAS] + 1.0}]]
column $xmid [list $ymidpair $ymid]
column $xib [list $yib $yoff] [expr {$height - 0.2}]
column $xenable [list $yenable_low $yenable] [expr {$height - 0.2}]
column $xenable_n [list $yenable_n_low $yenable_n] [expr {$height - 0.2}]
column $xvmid [list $yvmid] 0.0
vwire metal3 $xvmid 0 [expr {$yvmid + 0.2}]

puts "cm_loop: flattening and writing"

# Flatten, label the ports and the sense midpoint, and write out
flatten cm_loop
load cm_loop
pin vdd metal1 0 [expr {$height - 1.0}] 1.0 $height 1
pin vss metal1 0 0 1.0 1.0 2
pin vmid metal3 [expr {$xvmid - 0.2}] 0 [expr {$xvmid + 0.2}] 0.5 3
pin zp metal3 [expr {$xzp - 0.2}] [expr {$height - 0.5}] [expr {$xzp + 0.2}] $height 4
pin zn metal3 [expr {$xzn - 0.2}] [expr {$height - 0.5}] [expr {$xzn + 0.2}] $height 5
pin cm_drive metal2 [expr {$width - 0.5}] [expr {$ycas - 0.15}] $width [expr {$ycas + 0.15}] 6
pin ib metal3 [expr {$xib - 0.2}] [expr {$height - 0.5}] [expr {$xib + 0.2}] $height 7
pin enable metal3 [expr {$xenable - 0.2}] [expr {$height - 0.5}] [expr {$xenable + 0.2}] $height 8
pin enable_n metal3 [expr {$xenable_n - 0.2}] [expr {$height - 0.5}] [expr {$xenable_n + 0.2}] $height 9
pin mid metal2 [expr {$xr - 1.5}] [expr {$ymid - 0.15}] [expr {$xr - 0.8}] [expr {$ymid + 0.15}]

write cm_loop
quit -noprompt
