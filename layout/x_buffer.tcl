# x_buffer layout

set out build/layout
file mkdir $out

# Z+ copy gate lag resistors and cascode gate clamps
set lag_length_p 34
set lag_length_n 75
set clamp_width 4
set clamp_length 0.5

source [file join [file dirname [info script]] shapes.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Metal1 runs 0.03 um past the via along a strip (v) or a gate pad (h) to meet via.5a
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { set hx 0.13; set hy 0.16 } else { set hx 0.16; set hy 0.13 }
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    square via1 $x $y 0.13
}

# Place devices left to right, centred on the core
proc devrow {items y gap} {
    global xc
    set total [expr {-$gap}]
    foreach {name key nets} $items { set total [expr {$total + [width $key] + $gap}] }
    set x [expr {$xc - $total / 2.0}]
    foreach {name key nets} $items {
        set w [width $key]
        put $name $key [expr {$x + $w / 2.0}] $y $nets
        set x [expr {$x + $w + $gap}]
    }
}

# Metal1 line of the gate contacts on one side
proc padline {name side} {
    set gap [get $name gap]
    if {$side eq "top"} { set y [expr {[get $name dt] + $gap}] } else { set y [expr {[get $name db] - $gap}] }
    return [list [expr {$y - 0.115}] [expr {$y + 0.115}]]
}

# Join gate contacts of fingers f1 to f2, thickened outward to take a via
proc bar {name side f1 f2 {grow 0.17}} {
    lassign [padline $name $side] y1 y2
    if {$side eq "top"} { set y2 [expr {$y2 + $grow}] } else { set y1 [expr {$y1 - $grow}] }
    set x1 [expr {[strip $name $f1] + 0.165}]
    set x2 [expr {[strip $name [expr {$f2 + 1}]] - 0.165}]
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Join a shared contact line, where two rows face each other with coincident gate contacts
proc line {name f1 f2} {
    lassign [padline $name bottom] y1 y2
    rect metal1 [expr {[strip $name $f1] + 0.165}] $y1 [expr {[strip $name [expr {$f2 + 1}]] - 0.165}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Join the gate contacts of each run of units on one gate, and return the finger centres
# of the runs on the row's own gate and of the Z+ copy runs (B)
proc gates {name side pattern} {
    lassign [padline $name $side] y1 y2
    set runs {}
    set u 1
    foreach c [split $pattern ""] {
        set copy [expr {$c eq "B"}]
        if {[llength $runs] && [lindex $runs end 2] == $copy} {
            lset runs end 1 $u
        } else {
            lappend runs [list $u $u $copy]
        }
        incr u
    }
    set own {}
    set zp {}
    foreach run $runs {
        lassign $run first last copy
        set f1 [expr {2 * $first - 1}]
        set f2 [expr {2 * $last + 1}]
        rect metal1 [expr {[strip $name $f1] + 0.165}] $y1 [expr {[strip $name $f2] - 0.165}] $y2
        set x [expr {([strip $name $f1] + [strip $name [expr {$f1 + 1}]]) / 2.0}]
        if {$copy} { lappend zp $x } else { lappend own $x }
    }
    return [list $own $zp]
}

# Run a metal1 stub over a gate from its contact line to a via at y
proc stub {x yline y} {
    rect metal1 [expr {$x - 0.13}] $yline [expr {$x + 0.13}] $y
    via1 $x $y
}

# Connect drain strips of a net to its gate contacts
proc diode {name net side} {
    lassign [padline $name $side] y1 y2
    foreach x [pick $name $net] {
        if {$side eq "top"} {
            rect metal1 [expr {$x - 0.165}] [expr {[get $name dt] - 0.2}] [expr {$x + 0.165}] $y2
        } else {
            rect metal1 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] [expr {[get $name db] + 0.2}]
        }
    }
}

# Run strips of a net straight into a tap strip at y
proc tie {name net y} {
    foreach x [pick $name $net] {
        if {$y > [get $name dt]} {
            rect metal1 [expr {$x - 0.115}] [expr {[get $name dt] - 0.1}] [expr {$x + 0.115}] $y
        } else {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[get $name db] + 0.1}]
        }
    }
}

# Tie the gate of an end finger to the outer rail strip
proc dummy {name end} {
    set nf [get $name nf]
    if {$end eq "left"} {
        set outer [strip $name 0]
        set x1 [expr {$outer - 0.115}]
        set x2 [expr {[strip $name 1] - 0.165}]
    } else {
        set outer [strip $name $nf]
        set x1 [expr {[strip $name [expr {$nf - 1}]] + 0.165}]
        set x2 [expr {$outer + 0.115}]
    }
    foreach side {top bottom} {
        if {![get $name $side]} continue
        lassign [padline $name $side] y1 y2
        rect metal1 $x1 $y1 $x2 $y2
        if {$side eq "top"} {
            rect metal1 [expr {$outer - 0.115}] [expr {[get $name dt] - 0.2}] [expr {$outer + 0.115}] $y2
        } else {
            rect metal1 [expr {$outer - 0.115}] $y1 [expr {$outer + 0.115}] [expr {[get $name db] + 0.2}]
        }
    }
}

# Short a whole dummy device and run it into a tap strip at y
proc dummyall {name y} {
    set x1 [expr {[strip $name 0] - 0.115}]
    set x2 [expr {[lindex [get $name strips] end] + 0.115}]
    set ys [list [get $name db] [get $name dt] $y]
    if {[get $name top]} { lappend ys [lindex [padline $name top] 1] }
    if {[get $name bottom]} { lappend ys [lindex [padline $name bottom] 0] }
    rect metal1 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
}

# Metal2 bus at y over strips, carried out to routing columns
proc bus {y xs {hooks {}} {half 0.15}} {
    global columnx hook
    set all $xs
    foreach h $hooks { lappend all $columnx($h) }
    rect metal2 [expr {[tcl::mathfunc::min {*}$all] - 0.2}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.2}] [expr {$y + $half}]
    foreach x $xs { via1 $x $y }
    foreach h $hooks { lappend hook($h) $y }
}

proc netbus {names net y {hooks {}} {half 0.15}} {
    bus $y [pick $names $net] $hooks $half
}

proc escape {x y h} { bus $y [list $x] [list $h] }

# Strip nets of an output row: rail, one dummy finger, units, dummy finger, rail
proc unitrow {rail pattern map} {
    set nets [list $rail $rail]
    foreach u [split $pattern ""] { lappend nets [dict get $map $u] $rail }
    lappend nets $rail
    return $nets
}

proc fingers {nf even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return $nets
}

puts "x_buffer: generating devices"

# Output units and copy cascodes
mos pout1 pfet_01v8_lvt 4 2 32 0 1
mos pout2 pfet_01v8_lvt 4 2 32 1 0
mos nout1 nfet_01v8_lvt 3 4 12 0 1
mos nout2 nfet_01v8_lvt 3 4 12 0 1
mos nout3 nfet_01v8_lvt 3 4 12 0 1
mos pcas_z pfet_01v8_lvt 5 0.5 12 0 1
mos pcas_f pfet_01v8_lvt 5 0.5 24 0 1
mos pcas_dummy pfet_01v8_lvt 5 0.5 2 0 1
mos ncas_z nfet_01v8_lvt 5 0.5 6 0 1
mos ncas_f nfet_01v8_lvt 5 0.5 12 0 1
mos ncas_dummy nfet_01v8_lvt 5 0.5 2 0 1

# Bias mirrors
mos pa pfet_01v8_lvt 8 8 8 0 1
mos pb1 pfet_01v8_lvt 4 8 6 0 1
mos pb2 pfet_01v8_lvt 4 8 6 1 0
mos pc pfet_01v8_lvt 4 8 8 0 1
mos nd nfet_01v8_lvt 6 4 8 0 1
mos ne nfet_01v8_lvt 6 4 14 1 0

# Replicas, level shifts and the floating pair
mos prc pfet_01v8_lvt 2 0.5 1 0 1
mos pdp1 pfet_01v8_lvt 5.33 2 2 0 1
mos pfollow pfet_01v8_lvt 5 1 2 0 1
mos nrc nfet_01v8_lvt 1 0.5 1 0 1
mos nfollow nfet_01v8_lvt 2.5 1 2 0 1
mos pdp2 pfet_01v8_lvt 4 1 16 0 1
mos pfloat pfet_01v8_lvt 4 1 4 0 1
mos ndn1 nfet_01v8_lvt 2 4 2 1 0
mos ndn2 nfet_01v8_lvt 4 2 4 1 0
mos nfloat nfet_01v8_lvt 2 2 2 1 0

# Power-down switches and clamps
mos offp pfet_01v8 1 0.15 1 0 1
mos offn nfet_01v8 1 0.15 1 1 0
mos clamp_p nfet_01v8_lvt $clamp_width $clamp_length 1 0 1
mos clamp_n pfet_01v8_lvt $clamp_width $clamp_length 1 1 0

# The Miller capacitor is a 2 x 2 array of 23.4 um plates, inside the kit's 30 um limit.
# The generator joins each column, and the straps below join the two columns.
set rescell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 24.4 \
    m 1 nx 1 guard 0 full_metal 1]
set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 23.4 l 23.4 nx 2 ny 2]
set lagcell_p [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $lag_length_p \
    m 1 nx 1 guard 0 full_metal 1]

# xrg_n is folded into a two-finger snake, so LVS and the extracted netlist see one device.
# Magic counts the bend as 0.27 um of length, so the fingers are drawn that much shorter.
# Keep the finger length on a 0.01 um step. At 45.365 um the generator drew the fingers off
# grid, and the device extracted 0.235 um too long.
# The snake draws no metal on its heads, and both heads sit at the bottom.
set lagcell_n [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 \
    l [format %.2f [expr {($lag_length_n - 0.27) / 2.0}]] m 1 nx 2 snake 1 guard 0 full_metal 1]
set lagheads_n [measure $lagcell_n xpolycontact]
set caphalf 25.86

load x_buffer_build
puts "x_buffer: placing"

# Stack the rows bottom up
set tapw 0.6
set ytap(vss) 0.0
set yrow(NM) [expr {$ytap(vss) + $tapw + 0.95}]
set ytap(NM) [expr {$yrow(NM) + 2.5 + 0.5}]
set yrow(NK) [expr {$ytap(NM) + $tapw + 0.95}]
set ytap(NK) [expr {$yrow(NK) + 5 + 0.5}]
set yrow(NE) [expr {$ytap(NK) + $tapw + 0.5}]
set yrow(ND) [expr {$yrow(NE) + 6 + 1.18}]
set ytap(ND) [expr {$yrow(ND) + 6 + 0.5}]
set yrow(N3) [expr {$ytap(ND) + $tapw + 1.05}]
set yrow(N2) [expr {$yrow(N3) + 3 + 0.8}]
set yrow(N1) [expr {$yrow(N2) + 3 + 0.8}]
set ytap(N1) [expr {$yrow(N1) + 3 + 0.5}]
set ymiddle [expr {$ytap(N1) + $tapw + 0.5 + 4}]
set yrow(own) [expr {$ymiddle + 1.56}]
set ytap(P2) [expr {$yrow(own) + 4 + 0.3 + 1.4 + 0.3}]
set yrow(P2) [expr {$ytap(P2) + $tapw + 0.5}]
set yrow(P1) [expr {$yrow(P2) + 4 + 0.64}]
set ytap(P1) [expr {$yrow(P1) + 4 + 0.5}]
set yrow(PC) [expr {$ytap(P1) + $tapw + 0.95}]
set ytap(PC) [expr {$yrow(PC) + 4 + 0.5}]
set yrow(PB2) [expr {$ytap(PC) + $tapw + 0.5}]
set yrow(PB1) [expr {$yrow(PB2) + 4 + 0.64}]
set ytap(PB1) [expr {$yrow(PB1) + 4 + 0.5}]
set yrow(PA) [expr {$ytap(PB1) + $tapw + 0.95}]
set ytap(PA) [expr {$yrow(PA) + 8 + 0.5}]
set yrow(PM) [expr {$ytap(PA) + $tapw + 0.95}]
set ytap(PM) [expr {$yrow(PM) + 5.33 + 0.5}]
set yrow(PK) [expr {$ytap(PM) + $tapw + 0.95}]
set ytap(vdd) [expr {$yrow(PK) + 5 + 0.5}]
set ytop [expr {$ytap(vdd) + $tapw}]

# Routing columns beside the tap rings, innermost first
set xc 54.0
set ringhalf [expr {[width pout1] / 2.0 + 1.6}]
set ringleft [expr {$xc - $ringhalf}]
set ringright [expr {$xc + $ringhalf}]
set x [expr {$ringleft - 1.2}]
foreach net {x copy_zp_p copy_feed_p copy_zp_n copy_feed_n ib chain_n sink_ref replica_p \
        follow_n cascode_n cascode_p diode_p replica_n chain_p follow_p vss vdd} {
    set w [expr {$net eq "x" ? 1.0 : 0.4}]
    set x [expr {$x - $w / 2.0}]
    set columnx($net,L) $x
    set columnw($net,L) $w
    set x [expr {$x - $w / 2.0 - 0.4}]
}
set xleft [expr {$x - 0.2}]
set x [expr {$ringright + 1.2}]
foreach net {drive gate_n x copy_zp_p copy_feed_p copy_zp_n copy_feed_n zp feed_p feed_n} {
    set w [expr {$net eq "x" ? 1.0 : 0.4}]
    set x [expr {$x + $w / 2.0}]
    set columnx($net,R) $x
    set columnw($net,R) $w
    set x [expr {$x + $w / 2.0 + 0.4}]
}
set xlag_p [grid [expr {$x + 1.5}]]
set xlag_n [expr {$xlag_p + 1.89}]
set xlag_gate [expr {$xlag_n + 1.89}]
set xres [expr {$xlag_gate + 2.91}]
set xcap [expr {$xres + 0.705 + 1.5 + $caphalf}]
set xright [expr {$xcap + $caphalf + 0.5}]

# Place the output arrays: A drives x, B the Z+ copy, C the feed copy
set pmap {A x B copy_zp_p C copy_feed_p}
set nmap {A x B copy_zp_n C copy_feed_n}
set pattern(P1) ABCCBAABCCBAABC
set pattern(P2) CBAABCCBAABCCBA
set pattern(N1) ABCAC
set pattern(N2) BCABB
set pattern(N3) CABCA
put P1 pout1 $xc $yrow(P1) [unitrow vdd $pattern(P1) $pmap]
put P2 pout2 $xc $yrow(P2) [unitrow vdd $pattern(P2) $pmap]
put N1 nout1 $xc $yrow(N1) [unitrow vss $pattern(N1) $nmap]
put N2 nout2 $xc $yrow(N2) [unitrow vss $pattern(N2) $nmap]
put N3 nout3 $xc $yrow(N3) [unitrow vss $pattern(N3) $nmap]

# Place the bias mirrors
put PA pa $xc $yrow(PA) {vdd vdd ib vdd chain_n vdd ib vdd vdd}
put PB1 pb1 $xc $yrow(PB1) {vdd vdd replica_p vdd follow_n vdd vdd}
put PB2 pb2 $xc $yrow(PB2) {vdd vdd follow_n vdd replica_p vdd vdd}
put PC pc $xc $yrow(PC) {vdd vdd sink_ref vdd cascode_n vdd drive vdd vdd}
put ND nd $xc $yrow(ND) {vss vss sink_ref vss cascode_p vss gate_n vss vss}
put NE ne $xc $yrow(NE) {vss vss follow_p vss chain_p vss replica_n vss replica_n vss chain_p vss follow_p vss vss}

# Place the copy cascodes as Z F Z between dummies
devrow [list \
    PKdl pcas_dummy [fingers 2 vdd vdd] \
    PKz1 pcas_z [fingers 12 zp copy_zp_p] \
    PKf pcas_f [fingers 24 feed_p copy_feed_p] \
    PKz2 pcas_z [fingers 12 zp copy_zp_p] \
    PKdr pcas_dummy [fingers 2 vdd vdd]] $yrow(PK) 0.8
devrow [list \
    NKdl ncas_dummy [fingers 2 vss vss] \
    NKz1 ncas_z [fingers 6 zp copy_zp_n] \
    NKf ncas_f [fingers 12 feed_n copy_feed_n] \
    NKz2 ncas_z [fingers 6 zp copy_zp_n] \
    NKdr ncas_dummy [fingers 2 vss vss]] $yrow(NK) 0.8

# Place the replica rows, followers split A B B A about their diodes
devrow [list \
    RCP prc {cascode_p replica_p} \
    DP1 pdp1 {diode_p vdd diode_p} \
    PFA pfollow {vss follow_n vss} \
    PDA pfollow {replica_n follow_n replica_n} \
    PDB pfollow {replica_n follow_n replica_n} \
    PFB pfollow {vss follow_n vss}] $yrow(PM) 1.0
devrow [list \
    RCN nrc {cascode_n replica_n} \
    NFA nfollow {vdd follow_p vdd} \
    NDA nfollow {replica_p follow_p replica_p} \
    NDB nfollow {replica_p follow_p replica_p} \
    NFB nfollow {vdd follow_p vdd}] $yrow(NM) 1.0

# Place the floating pair near the right-hand columns, level-shift diodes to its left
set xfloat [expr {$xc + 27.0}]
put FP pfloat $xfloat $yrow(own) [fingers 4 gate_n drive]
put DP2 pdp2 [expr {$xfloat - [width pfloat] / 2.0 - 8.0 - [width pdp2] / 2.0}] $yrow(own) \
    [fingers 16 chain_p diode_p]
put FN nfloat $xfloat [expr {$ymiddle - 2}] {drive gate_n drive}
set xdn2 [expr {$xfloat - [width nfloat] / 2.0 - 1.5 - [width ndn2] / 2.0}]
put DN2 ndn2 $xdn2 [expr {$ymiddle - 4}] [fingers 4 chain_n diode_n]
put DN1 ndn1 [expr {$xdn2 - [width ndn2] / 2.0 - 1.0 - [width ndn1] / 2.0}] [expr {$ymiddle - 2}] \
    {diode_n vss diode_n}

# Place the resistor with its head level with the drive line
set yres [expr {$yrow(P1) - 0.32 - 13.2}]
box values 0 0 0 0
getcell $rescell child 0 0 parent [grid $xres]um [grid $yres]um

# Place the lag resistors between the columns and the Miller resistor, xrg_p on the left
# and the two fingers of xrg_n right of it. Their bottom heads stay level with the lowest
# gate_n_zp line, so a change of length moves only the top heads and the bend.
set ylag_bottom [grid [expr {[get N3 db] - 0.995}]]
set ylag [grid [expr {$ylag_bottom + $lag_length_p / 2.0 + 1.0}]]
box values 0 0 0 0
getcell $lagcell_p child 0 0 parent ${xlag_p}um ${ylag}um
set ylag_top [expr {$ylag + $lag_length_p / 2.0 + 1.0}]
lassign $lagheads_n left bottom right top
set ysnake [grid [expr {$ylag_bottom - ($bottom + $top) / 2.0}]]
box values 0 0 0 0
getcell $lagcell_n child 0 0 parent [grid [expr {($xlag_n + $xlag_gate) / 2.0}]]um ${ysnake}um

# Contacts and metal1 on the snake heads, as the straight cell draws them
foreach x [list $xlag_n $xlag_gate] {
    rect mcon [expr {$x - 0.625}] [expr {$ylag_bottom - 0.99}] [expr {$x + 0.625}] [expr {$ylag_bottom + 0.99}]
    rect metal1 [expr {$x - 0.655}] [expr {$ylag_bottom - 1.05}] [expr {$x + 0.655}] [expr {$ylag_bottom + 1.05}]
}

set ycap [expr {$yres + 7.0}]
box values 0 0 0 0
getcell $capcell child 0 0 parent [grid $xcap]um [grid $ycap]um

# Join the two columns of plates: bottoms on metal3 across the gap, tops on metal4 above
# the array, clear of the bottom plates' metal4 stubs at the top edge
set xcap [grid $xcap]
set ycap [grid $ycap]
rect metal3 [expr {$xcap - 0.6}] [expr {$ycap - 24.4}] [expr {$xcap + 0.6}] [expr {$ycap - 23.5}]
rect metal4 [expr {$xcap - 14.22}] [expr {$ycap + 25.0}] [expr {$xcap - 13.7}] [expr {$ycap + 25.4}]
rect metal4 [expr {$xcap + 12.24}] [expr {$ycap + 25.0}] [expr {$xcap + 12.76}] [expr {$ycap + 25.4}]
rect metal4 [expr {$xcap - 14.22}] [expr {$ycap + 25.4}] [expr {$xcap + 12.76}] [expr {$ycap + 25.9}]

# Draw tap rings and wells
proc hstrip {kind y x1 x2} { global tapw; tap $kind $x1 $y $x2 [expr {$y + $tapw}] }
foreach key {P2 P1 PC PB1 PA PM vdd} { hstrip n $ytap($key) $ringleft $ringright }
tap n $ringleft $ytap(P2) [expr {$ringleft + $tapw}] $ytop
tap n [expr {$ringright - $tapw}] $ytap(P2) $ringright $ytop
rect nwell [expr {$ringleft - 0.2}] [expr {$ytap(P2) - 0.3}] [expr {$ringright + 0.2}] [expr {$ytop + 0.2}]
foreach key {vss NM NK ND N1} { hstrip p $ytap($key) $ringleft $ringright }
tap p $ringleft $ytap(vss) [expr {$ringleft + $tapw}] [expr {$ytap(N1) + $tapw}]
tap p [expr {$ringright - $tapw}] $ytap(vss) $ringright [expr {$ytap(N1) + $tapw}]
rect metal1 $xleft $ytap(vdd) $xright $ytop
rect metal1 $xleft $ytap(vss) $xright [expr {$ytap(vss) + $tapw}]

# Give the floating pmos and its diode their own wells, tapped at both ends of the diode
set diodetap [list [expr {[get DP2 left] - 1.0}] [expr {[get DP2 right] + 0.4}]]
foreach x $diodetap { tap n $x $yrow(own) [expr {$x + $tapw}] [expr {$yrow(own) + 4}] }
rect nwell [expr {[lindex $diodetap 0] - 0.2}] [expr {$yrow(own) - 0.6}] \
    [expr {[lindex $diodetap 1] + $tapw + 0.2}] [expr {$yrow(own) + 4.3}]
set floattap [expr {[get FP right] + 0.4}]
tap n $floattap $yrow(own) [expr {$floattap + $tapw}] [expr {$yrow(own) + 4}]
rect nwell [expr {[get FP left] - 0.3}] [expr {$yrow(own) - 0.6}] [expr {$floattap + $tapw + 0.2}] \
    [expr {$yrow(own) + 4.3}]

puts "x_buffer: wiring"

# Output pmos
tie P1 vdd [expr {$ytap(P1) + 0.3}]
tie P2 vdd [expr {$ytap(P2) + 0.3}]
foreach row {P1 P2} { dummy $row left; dummy $row right }
# P1 and P2 share their gate contacts, and their Z+ copy units stand in the same columns,
# so one cut line serves both rows
set ydrive [expr {[get P1 db] - [get P1 gap]}]
set ydrive_zp [expr {$yrow(P1) + 0.25}]
lassign [gates P1 bottom $pattern(P1)] xdrive xdrive_zp
netbus P1 copy_feed_p [expr {$yrow(P1) + 0.7}] {copy_feed_p,L copy_feed_p,R}
netbus P1 copy_zp_p [expr {$yrow(P1) + 1.8}] {copy_zp_p,L copy_zp_p,R}
netbus P1 x [expr {$yrow(P1) + 3.1}] {x,L x,R} 0.3
set top [get P2 dt]
netbus P2 copy_feed_p [expr {$top - 0.7}] {copy_feed_p,L copy_feed_p,R}
netbus P2 copy_zp_p [expr {$top - 1.8}] {copy_zp_p,L copy_zp_p,R}
netbus P2 x [expr {$top - 3.1}] {x,L x,R} 0.3

# Take drive off every run of output and feed units, then past its column to the Miller
# resistor, and drive_zp off the Z+ copy runs over P1 towards its lag resistor.
# A via over a finger centre keeps clear of the strips that flank the thin contact line.
foreach x $xdrive { via1 $x $ydrive }
rect metal2 [expr {[lindex $xdrive 0] - 0.2}] [expr {$ydrive - 0.15}] [expr {$xres + 0.2}] [expr {$ydrive + 0.15}]
lappend hook(drive,R) $ydrive
via1 $xres $ydrive
foreach x $xdrive_zp { stub $x $ydrive $ydrive_zp }
rect metal2 [expr {[lindex $xdrive_zp 0] - 0.2}] [expr {$ydrive_zp - 0.15}] [expr {$xlag_p + 0.2}] \
    [expr {$ydrive_zp + 0.15}]

# Output nmos, lower row sources on buses to the ring
# The rows no longer share gate contacts, because the Z+ copy units of one row sit over
# the output and feed units of the next. Each row has its own contact line below it, with
# gate_n over the line and gate_n_zp beside it in the gap.
tie N1 vss [expr {$ytap(N1) + 0.3}]
foreach row {N1 N2 N3} { dummy $row left; dummy $row right }
set ygate_n_zp {}
foreach row {N1 N2 N3} {
    set y [expr {[get $row db] - [get $row gap]}]
    set yzp [expr {[get $row db] - 0.745}]
    lassign [gates $row bottom $pattern($row)] xs xzp
    bus $y $xs {gate_n,R}
    foreach x $xzp { stub $x $y $yzp }
    rect metal2 [expr {[lindex $xzp 0] - 0.2}] [expr {$yzp - 0.15}] [expr {$xlag_n + 0.2}] [expr {$yzp + 0.15}]
    lappend ygate_n_zp $yzp
}
netbus N1 copy_feed_n [expr {$yrow(N1) + 0.45}] {copy_feed_n,L copy_feed_n,R}
netbus N1 copy_zp_n [expr {$yrow(N1) + 1.15}] {copy_zp_n,L copy_zp_n,R}
netbus N1 x [expr {$yrow(N1) + 2.2}] {x,L x,R} 0.25
foreach row {N2 N3} {
    bus [expr {$yrow($row) + 0.4}] [concat [pick $row vss] [list [expr {$ringleft + 0.3}] [expr {$ringright - 0.3}]]]
    netbus $row copy_feed_n [expr {$yrow($row) + 1.0}] {copy_feed_n,L copy_feed_n,R}
    netbus $row copy_zp_n [expr {$yrow($row) + 1.6}] {copy_zp_n,L copy_zp_n,R}
    netbus $row x [expr {$yrow($row) + 2.4}] {x,L x,R} 0.2
}

# Bias mirror from ib
tie PA vdd [expr {$ytap(PA) + 0.3}]
tie PB1 vdd [expr {$ytap(PB1) + 0.3}]
tie PB2 vdd [expr {$ytap(PC) + 0.3}]
tie PC vdd [expr {$ytap(PC) + 0.3}]
foreach row {PA PB1 PB2 PC} { dummy $row left; dummy $row right }
diode PA ib bottom
lassign [bar PA bottom 1 6] x1 y1 x2 y2
escape [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}] ib,L
netbus PA chain_n [expr {$yrow(PA) + 4.0}] {chain_n,L}
set y [line PB1 1 4]
escape [expr {([strip PB1 1] + [strip PB1 2]) / 2.0}] $y ib,L
netbus PB1 replica_p [expr {$yrow(PB1) + 1.0}] {replica_p,L}
netbus PB1 follow_n [expr {$yrow(PB1) + 3.0}] {follow_n,L}
netbus PB2 replica_p [expr {$yrow(PB2) + 3.0}] {replica_p,L}
netbus PB2 follow_n [expr {$yrow(PB2) + 1.0}] {follow_n,L}
lassign [bar PC bottom 1 6] x1 y1 x2 y2
escape [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}] ib,L
netbus PC drive [expr {$yrow(PC) + 1.0}] {drive,R}
netbus PC cascode_n [expr {$yrow(PC) + 2.0}] {cascode_n,L}
netbus PC sink_ref [expr {$yrow(PC) + 3.0}] {sink_ref,L}

# Bias mirror from sink_ref, one gate bar shared by both rows
tie ND vss [expr {$ytap(ND) + 0.3}]
tie NE vss [expr {$ytap(NK) + 0.3}]
foreach row {ND NE} { dummy $row left; dummy $row right }
diode ND sink_ref bottom
lassign [bar ND bottom 1 6 0] x1 y1 x2 y2
lassign [bar NE top 1 12 0] x3 y3 x4 y4
rect metal1 $x1 $y4 $x2 $y1
escape [expr {$x1 + 0.3}] [expr {($y4 + $y1) / 2.0}] sink_ref,L
netbus ND cascode_p [expr {$yrow(ND) + 1.5}] {cascode_p,L}
netbus ND gate_n [expr {$yrow(ND) + 4.5}] {gate_n,R}
netbus NE follow_p [expr {$yrow(NE) + 1.2}] {follow_p,L}
netbus NE chain_p [expr {$yrow(NE) + 2.6}] {chain_p,L}
netbus NE replica_n [expr {$yrow(NE) + 4.0}] {replica_n,L}

# Copy cascodes
foreach {row tapy gate} [list PK [expr {$ytap(vdd) + 0.3}] cascode_p,L NK [expr {$ytap(NK) + 0.3}] cascode_n,L] {
    dummyall ${row}dl $tapy
    dummyall ${row}dr $tapy
    set x1 [expr {[strip ${row}z1 0] + 0.165}]
    set x2 [expr {[lindex [get ${row}z2 strips] end] - 0.165}]
    lassign [padline ${row}z1 bottom] y1 y2
    rect metal1 $x1 [expr {$y1 - 0.17}] $x2 $y2
    escape [expr {$x1 + 0.3}] [expr {($y1 - 0.17 + $y2) / 2.0}] $gate
    set casbar($row) [list [expr {$x2 - 0.3}] [expr {($y1 - 0.17 + $y2) / 2.0}]]
}
netbus {PKz1 PKz2} zp [expr {$yrow(PK) + 0.6}] {zp,R}
netbus {PKz1 PKz2} copy_zp_p [expr {$yrow(PK) + 1.8}] {copy_zp_p,L copy_zp_p,R}
netbus PKf copy_feed_p [expr {$yrow(PK) + 3.0}] {copy_feed_p,L copy_feed_p,R}
netbus PKf feed_p [expr {$yrow(PK) + 4.2}] {feed_p,R}
netbus {NKz1 NKz2} zp [expr {$yrow(NK) + 0.6}] {zp,R}
netbus {NKz1 NKz2} copy_zp_n [expr {$yrow(NK) + 1.8}] {copy_zp_n,L copy_zp_n,R}
netbus NKf copy_feed_n [expr {$yrow(NK) + 3.0}] {copy_feed_n,L copy_feed_n,R}
netbus NKf feed_n [expr {$yrow(NK) + 4.2}] {feed_n,R}

# Replica rows, follower gates out to both x columns
diode RCP cascode_p bottom
bar RCP bottom 0 0
diode DP1 diode_p bottom
bar DP1 bottom 0 1
tie DP1 vdd [expr {$ytap(PM) + 0.3}]
diode RCN cascode_n bottom
bar RCN bottom 0 0
foreach {follower1 diode1 diode2 follower2 net} {PFA PDA PDB PFB replica_n NFA NDA NDB NFB replica_p} {
    lassign [bar $follower1 bottom 0 1] x1 y1 x2 y2
    escape [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}] x,L
    lassign [bar $follower2 bottom 0 1] x1 y1 x2 y2
    escape [expr {$x2 - 0.3}] [expr {($y1 + $y2) / 2.0}] x,R
    lassign [bar $diode1 bottom 0 1] x1 y1 x2 y2
    lassign [bar $diode2 bottom 0 1] x3 y3 x4 y4
    rect metal1 $x1 $y1 $x4 $y2
    diode $diode1 $net bottom
    diode $diode2 $net bottom
}
netbus RCP replica_p [expr {$yrow(PM) + 0.5}] {replica_p,L}
netbus {PDA PDB} replica_n [expr {$yrow(PM) + 1.0}] {replica_n,L}
netbus RCP cascode_p [expr {$yrow(PM) + 1.5}] {cascode_p,L}
netbus DP1 diode_p [expr {$yrow(PM) + 2.5}] {diode_p,L}
netbus {PFA PDA PDB PFB} follow_n [expr {$yrow(PM) + 3.5}] {follow_n,L}
netbus {PFA PFB} vss [expr {$yrow(PM) + 4.5}] {vss,L}
netbus RCN cascode_n [expr {$yrow(NM) + 0.25}] {cascode_n,L}
netbus RCN replica_n [expr {$yrow(NM) + 0.75}] {replica_n,L}
netbus {NFA NDA NDB NFB} follow_p [expr {$yrow(NM) + 1.25}] {follow_p,L}
netbus {NDA NDB} replica_p [expr {$yrow(NM) + 1.75}] {replica_p,L}
netbus {NFA NFB} vdd [expr {$yrow(NM) + 2.25}] {vdd,L}

# Floating pair and level-shift diodes
diode DP2 chain_p bottom
lassign [bar DP2 bottom 0 15] x1 y1 x2 y2
lassign [bar FP bottom 0 3] x3 y3 x4 y4
rect metal1 $x2 $y1 $x3 $y2
escape [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}] chain_p,L
bus [expr {$yrow(own) + 1.0}] [concat [pick DP2 diode_p] [lmap x $diodetap { expr {$x + 0.3} }]] {diode_p,L}
bus [expr {$yrow(own) + 1.0}] [concat [pick FP drive] [list [expr {$floattap + 0.3}]]] {drive,R}
netbus FP gate_n [expr {$yrow(own) + 3.0}] {gate_n,R}
diode DN2 chain_n top
lassign [bar DN2 top 0 3] x1 y1 x2 y2
lassign [bar FN top 0 1] x3 y3 x4 y4
rect metal1 $x2 $y1 $x3 $y2
escape [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2.0}] chain_n,L
diode DN1 diode_n top
bar DN1 top 0 1
tie DN1 vss [expr {$ytap(N1) + 0.3}]
netbus {DN1 DN2} diode_n [expr {$ymiddle - 1.0}]
netbus FN drive [expr {[get FN db] + 0.5}] {drive,R}
netbus FN gate_n [expr {[get FN db] + 1.5}] {gate_n,R}

# Rails into their columns
foreach {net y} [list vdd [expr {$ytap(vdd) + 0.3}] vss [expr {$ytap(vss) + 0.3}]] {
    set x $columnx($net,L)
    via1 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    lappend hook($net,L) $y
}

# drive_zp down into the top head of xrg_p, drive up from its column into the bottom head
set y [expr {$ylag_top - 0.5}]
via1 $xlag_p $y
rect metal2 [expr {$xlag_p - 0.15}] [expr {$ydrive_zp - 0.15}] [expr {$xlag_p + 0.15}] $y
rect metal2 [expr {$xlag_p - 0.2}] [expr {$y - 0.16}] [expr {$xlag_p + 0.2}] [expr {$y + 0.16}]
set y [expr {[lindex $ygate_n_zp end] - 0.5}]
via1 $xlag_p $y
rect metal2 [expr {$columnx(drive,R) - 0.2}] [expr {$y - 0.15}] [expr {$xlag_p + 0.2}] [expr {$y + 0.15}]
lappend hook(drive,R) $y

# gate_n_zp lines joined over xrg_n into its left head, gate_n from its column into the right
# head below the drive line
set y [lindex $ygate_n_zp end]
via1 $xlag_n $y
rect metal2 [expr {$xlag_n - 0.15}] $y [expr {$xlag_n + 0.15}] [lindex $ygate_n_zp 0]
set y [expr {$ylag_bottom - 0.9}]
via1 $xlag_gate $y
rect metal2 [expr {$columnx(gate_n,R) - 0.2}] [expr {$y - 0.15}] [expr {$xlag_gate + 0.2}] [expr {$y + 0.15}]
lappend hook(gate_n,R) $y

puts "x_buffer: power-down switches and clamps"

# Place a switch with its drain strip under a column and its source strip on one side
proc place_switch {name key column side y net rail} {
    global columnx
    set x $columnx($column)
    if {$side eq "left"} {
        put $name $key [expr {$x - 0.22}] $y [list $rail $net]
    } else {
        put $name $key [expr {$x + 0.22}] $y [list $net $rail]
    }
}

# Drop a drain onto its column, and take the gate to an enable line
proc switch_drain {name net column} {
    global hook
    set x [lindex [pick $name $net] 0]
    set y [expr {([get $name db] + [get $name dt]) / 2.0}]
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    lappend hook($column) $y
}
proc switch_gate {name y} {
    set x [expr {([strip $name 0] + [strip $name 1]) / 2.0}]
    via1 $x $y h
    return $x
}

# Pmos switches hang from the P2 tap strip in a spur of the vdd well, nmos switches stand
# on the N1 tap strip, with enable and enable_n through their gate contacts
set yenable [expr {$ytap(P2) - 1.82}]
set yoffp [expr {$yenable + 0.32}]
set yoffn [expr {$ytap(N1) + $tapw + 0.5}]
set yenable_n [expr {$yoffn + 1.275}]
place_switch OFF_IB offp ib,L left $yoffp ib vdd
place_switch OFF_CHAIN_P offp chain_p,L left $yoffp chain_p vdd
place_switch OFF_CASCODE_P offp cascode_p,L left $yoffp cascode_p vdd
place_switch OFF_DRIVE_A offp drive,R left $yoffp drive vdd
put OFF_DRIVE_B offp [expr {$columnx(drive,R) - 1.27}] $yoffp {vdd drive}
place_switch OFF_CHAIN_N offn chain_n,L right $yoffn chain_n vss
place_switch OFF_SINK_REF offn sink_ref,L left $yoffn sink_ref vss
place_switch OFF_CASCODE_N offn cascode_n,L left $yoffn cascode_n vss
place_switch OFF_GATE_N offn gate_n,R left $yoffn gate_n vss

# xoff_drive is two nf 1 halves, because at l=0.15 an nf 2 device puts its second gate
# contact on the far side, where the sources run up to the tap
foreach {name net column} {OFF_IB ib ib,L OFF_CHAIN_P chain_p chain_p,L OFF_CASCODE_P cascode_p cascode_p,L
        OFF_DRIVE_A drive drive,R} {
    switch_drain $name $net $column
    tie $name vdd [expr {$ytap(P2) + 0.3}]
    set xenable [switch_gate $name $yenable]
}
tie OFF_DRIVE_B vdd [expr {$ytap(P2) + 0.3}]
switch_gate OFF_DRIVE_B $yenable
set y [expr {$yoffp + 0.5}]
via1 [strip OFF_DRIVE_B 1] $y
rect metal2 [expr {[strip OFF_DRIVE_B 1] - 0.2}] [expr {$y - 0.15}] $columnx(drive,R) [expr {$y + 0.15}]
foreach {name net column} {OFF_CHAIN_N chain_n chain_n,L OFF_SINK_REF sink_ref sink_ref,L
        OFF_CASCODE_N cascode_n cascode_n,L OFF_GATE_N gate_n gate_n,R} {
    switch_drain $name $net $column
    tie $name vss [expr {$ytap(N1) + 0.3}]
    set xenable_n [switch_gate $name $yenable_n]
}

# Carry the tap strips out under the switches, and the vdd well over the pmos ones
set xspur [expr {[get OFF_CHAIN_P left] - 0.5}]
tap n $xspur $ytap(P2) [expr {$ringleft + $tapw}] [expr {$ytap(P2) + $tapw}]
tap n [expr {$ringright - $tapw}] $ytap(P2) [expr {[get OFF_DRIVE_A right] + 0.3}] [expr {$ytap(P2) + $tapw}]
rect nwell [expr {$xspur - 0.2}] [expr {$yenable - 0.5}] $ringleft [expr {$ytap(P2) + $tapw + 0.2}]
rect nwell $ringright [expr {$yenable - 0.5}] [expr {[get OFF_DRIVE_A right] + 0.5}] \
    [expr {$ytap(P2) + $tapw + 0.2}]
tap p [expr {[get OFF_CASCODE_N left] - 0.5}] $ytap(N1) [expr {$ringleft + $tapw}] [expr {$ytap(N1) + $tapw}]
tap p [expr {$ringright - $tapw}] $ytap(N1) [expr {[get OFF_GATE_N right] + 0.3}] [expr {$ytap(N1) + $tapw}]

# Run enable and enable_n across the cell to the last switch on each
rect metal2 $xleft [expr {$yenable - 0.15}] [expr {$xenable + 0.3}] [expr {$yenable + 0.15}]
rect metal2 $xleft [expr {$yenable_n - 0.15}] [expr {$xenable_n + 0.3}] [expr {$yenable_n + 0.15}]

# Clamp cascode_n from feed_n in a well of its own right of the nmos copy cascodes, its gate
# under the feed_n line and its body on the vdd line of the nmos replica row
set yfeed_n [expr {$yrow(NK) + 4.2}]
set xclamp [expr {[get NKdr right] + 1.0 + [width clamp_n] / 2.0}]
put CLAMP_N clamp_n $xclamp [expr {$yfeed_n - 0.32 - $clamp_width}] {cascode_n vss}
via1 [switch_gate CLAMP_N $yfeed_n] $yfeed_n
lassign $casbar(NK) x y
via1 $x $y
tie CLAMP_N cascode_n [expr {$y - 0.16}]
via1 [strip CLAMP_N 0] $y
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {[strip CLAMP_N 0] + 0.2}] [expr {$y + 0.15}]
tie CLAMP_N vss [expr {$ytap(NM) + 0.3}]
set xtap [expr {[get CLAMP_N right] + 0.4}]
tap n $xtap [get CLAMP_N db] [expr {$xtap + $tapw}] [get CLAMP_N dt]
rect nwell [expr {[get CLAMP_N left] - 0.2}] [expr {[get CLAMP_N db] - 0.31}] [expr {$xtap + $tapw + 0.2}] \
    [expr {[get CLAMP_N dt] + 0.5}]
set xtap [expr {$xtap + 0.3}]
set ytap_n [expr {[get CLAMP_N db] + 0.22}]
set yvdd [expr {$yrow(NM) + 2.25}]
via1 $xtap $ytap_n
rect metal2 [expr {[lindex [pick NFB vdd] end] - 0.2}] [expr {$yvdd - 0.15}] [expr {$xtap + 0.15}] [expr {$yvdd + 0.15}]
rect metal2 [expr {$xtap - 0.15}] [expr {$yvdd - 0.15}] [expr {$xtap + 0.15}] $ytap_n
rect metal2 [expr {$xtap - 0.2}] [expr {$ytap_n - 0.16}] [expr {$xtap + 0.2}] [expr {$ytap_n + 0.16}]

# Clamp cascode_p from feed_p right of the columns, under the vdd rail
set xclamp [expr {$columnx(feed_n,R) + 0.6 + [width clamp_p] / 2.0}]
put CLAMP_P clamp_p $xclamp [expr {$ytap(vdd) - 0.5 - $clamp_width}] {vdd cascode_p}
tie CLAMP_P vdd [expr {$ytap(vdd) + 0.3}]
set y [expr {[get CLAMP_P db] - [get CLAMP_P gap]}]
set x [switch_gate CLAMP_P $y]
rect metal2 [expr {$columnx(feed_p,R) - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
lappend hook(feed_p,R) $y
set xsource [strip CLAMP_P 1]
set ysource [expr {[get CLAMP_P db] + 0.6}]
via1 $xsource $ysource
lassign $casbar(PK) x y
via1 $x $y
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$xsource + 0.45}] [expr {$y + 0.15}]
rect metal2 [expr {$xsource + 0.15}] [expr {$y - 0.15}] [expr {$xsource + 0.45}] [expr {$ysource + 0.15}]
rect metal2 [expr {$xsource - 0.2}] [expr {$ysource - 0.15}] [expr {$xsource + 0.45}] [expr {$ysource + 0.15}]
set xtap [expr {[get CLAMP_P right] + 0.6}]
tap p $xtap [get CLAMP_P db] [expr {$xtap + $tapw}] [get CLAMP_P dt]

# Resistor foot on metal3 into the capacitor's bottom plate
set yfoot [expr {$yres - 13.2}]
via1 $xres $yfoot
rect metal2 [expr {$xres - 0.3}] [expr {$yfoot - 0.2}] [expr {$xres + 0.3}] [expr {$yfoot + 0.2}]
via2 $xres $yfoot
rect metal3 [expr {$xres - 0.2}] [expr {$yfoot - 0.2}] [expr {$xcap - 24.0}] [expr {$yfoot + 0.2}]

# Output strap on metal4 into the top plate
set ystrap [expr {($ytap(N1) + $ytap(P2)) / 2.0 + 0.3}]
set xstrap $columnx(x,R)
lappend reach(x,R) $ystrap
via3 $xstrap $ystrap
rect metal4 [expr {$xstrap - 0.5}] [expr {$ystrap - 1.0}] [expr {$xcap - 10.0}] [expr {$ystrap + 1.0}]

# Port columns run out to the cell edge
lappend reach(ib,L) $ytop
lappend reach(zp,R) $ytop
lappend reach(feed_p,R) $ytop
lappend reach(feed_n,R) $ytap(vss)

# Columns
foreach key [array names hook] {
    set ys $hook($key)
    if {[info exists reach($key)]} { lappend ys {*}$reach($key) }
    set x $columnx($key)
    set half [expr {$columnw($key) / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $hook($key) { via2 $x $y }
}

# Flatten and label the ports
flatten x_buffer
load x_buffer
proc columnpin {name side y1 y2 index} {
    global columnx
    set x $columnx($name,$side)
    pin $name metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 $index
}
pin vdd metal1 [expr {$xleft + 0.2}] $ytap(vdd) [expr {$xleft + 1.2}] $ytop 1
pin vss metal1 [expr {$xleft + 0.2}] $ytap(vss) [expr {$xleft + 1.2}] [expr {$ytap(vss) + $tapw}] 2
columnpin drive R [expr {$ydrive - 0.5}] [expr {$ydrive + 0.5}] 3
pin x metal4 [expr {$xstrap + 1.0}] [expr {$ystrap - 1.0}] [expr {$xstrap + 3.0}] [expr {$ystrap + 1.0}] 4
columnpin zp R [expr {$ytop - 0.8}] [expr {$ytop + 0.2}] 5
columnpin feed_p R [expr {$ytop - 0.8}] [expr {$ytop + 0.2}] 6
columnpin feed_n R [expr {$ytap(vss) - 0.2}] [expr {$ytap(vss) + 0.8}] 7
columnpin ib L [expr {$ytop - 0.8}] [expr {$ytop + 0.2}] 8
pin enable metal2 $xleft [expr {$yenable - 0.15}] [expr {$xleft + 0.5}] [expr {$yenable + 0.15}] 9
pin enable_n metal2 $xleft [expr {$yenable_n - 0.15}] [expr {$xleft + 0.5}] [expr {$yenable_n + 0.15}] 10

write x_buffer
quit -noprompt
