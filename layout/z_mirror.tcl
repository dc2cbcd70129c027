# z_mirror layout

set out build/layout
set xc 67.5

source [file join [file dirname [info script]] shapes.tcl]

proc track {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc column {x y1 y2} { rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}] }

# Join two metal2 points with a metal3 column
proc jumper {x y1 y2} {
    column $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
}

# Generate a transistor with gate contacts on one side
proc device {key type w l nf side} {
    global dev
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
        topc $top botc [expr {1 - $top}]]
    set diff [expr {[string match pfet* $type] ? "pdiff" : "ndiff"}]
    lassign [measure $cell $diff] dl db dr dt
    lassign [measure $cell polycont] pl pb pr pt
    set dev($key) [list $cell $w $l $dl $db [expr {($pb + $pt) / 2.0 - $db}]]
}

# Place a device by the lower left corner of its diffusion
proc place {name key x y} {
    global dev inst
    lassign $dev($key) cell w l dl db pad
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid [expr {$x - $dl}]]um [grid [expr {$y - $db}]]um
    set inst($name) [list $x $y $w $l $pad]
}

proc strip {name k} {
    global inst
    lassign $inst($name) x y w l
    return [expr {$x + 0.145 + $k * ($l + 0.29)}]
}

proc finger {name k} {
    global inst
    lassign $inst($name) x y w l
    return [expr {$x + 0.29 + $l / 2.0 + $k * ($l + 0.29)}]
}

proc pady {name} { global inst; lassign $inst($name) x y w l pad; return [expr {$y + $pad}] }
proc bottom {name} { global inst; return [lindex $inst($name) 1] }
proc top {name} { global inst; lassign $inst($name) x y w; return [expr {$y + $w}] }

# Extend strips in metal1 to reach y
proc reach {name ks y} {
    set lo [expr {min($y - 0.2, [bottom $name])}]
    set hi [expr {max($y + 0.2, [top $name])}]
    foreach k $ks {
        set x [strip $name $k]
        rect metal1 [expr {$x - 0.115}] $lo [expr {$x + 0.115}] $hi
    }
}

# Connect strips to a metal2 track at y
proc link {name ks y} {
    reach $name $ks $y
    set xs {}
    foreach k $ks {
        set x [strip $name $k]
        via1 $x $y
        lappend xs $x
    }
    return $xs
}

# Run a metal2 track through every given x
proc bus {y xs} {
    track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# Cover gate contacts k1 to k2 with a metal1 bar
proc gates {name k1 k2} {
    global inst
    set half [expr {([lindex $inst($name) 3] - 0.04) / 2.0}]
    set y [pady $name]
    rect metal1 [expr {[finger $name $k1] - $half}] [expr {$y - 0.115}] [expr {[finger $name $k2] + $half}] [expr {$y + 0.115}]
}

# Tie the gate of finger k to the outer strip j
proc tie {name k j} {
    global inst
    set half [expr {([lindex $inst($name) 3] - 0.04) / 2.0}]
    set y [pady $name]
    set xs [strip $name $j]
    set xg [finger $name $k]
    rect metal1 [expr {min($xs - 0.115, $xg - $half)}] [expr {$y - 0.115}] [expr {max($xs + 0.115, $xg + $half)}] [expr {$y + 0.115}]
    reach $name [list $j] $y
}

puts "z_mirror: generating devices"

# Generate device cells
device nm nfet_01v8_lvt 10 4 18 top
device nc nfet_01v8_lvt 5 1 12 top
device pm pfet_01v8_lvt 9 3.6 22 bottom
device pmu pfet_01v8_lvt 9 3.6 22 top
device pc pfet_01v8_lvt 5 1 32 bottom
device ncg nfet_01v8_lvt 5 0.5 4 bottom
device nrep nfet_01v8_lvt 1 0.5 1 bottom
device pcg pfet_01v8_lvt 10 0.5 5 bottom
device prep pfet_01v8_lvt 2 0.5 1 bottom
device nbd nfet_01v8_lvt 0.42 6 1 bottom
device nb nfet_01v8_lvt 0.42 6 2 bottom
device nsk nfet_01v8 2 2 6 bottom
device nskc nfet_01v8_lvt 5 0.5 2 bottom
device pbp pfet_01v8_lvt 1 8 1 top
device pibc pfet_01v8_lvt 5 0.5 2 top
device pib pfet_01v8_lvt 1 2 28 top
device pstc pfet_01v8_lvt 5 0.5 4 top
device snb nfet_01v8 1 0.15 1 bottom
device snt nfet_01v8 1 0.15 1 top
device spb pfet_01v8 1 0.15 1 bottom
device spt pfet_01v8 1 0.15 1 top
device sbot nfet_01v8 2 0.15 1 bottom
device stop pfet_01v8 3 0.15 1 bottom
set rescell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 32 nx 16 guard 0]
lassign [measure $rescell metal1] rl rb rr rt
lassign [measure $rescell xhrpoly] hl hb hr ht
set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5]
lassign [measure $capcell mimcap] ml mb mr mt

load z_mirror_build
puts "z_mirror: placing rows"

# Place rows, bottom up
set yNM 2.0
set yNC 13.0
set yNS 20.0
set yPS 34.4
set yPC 36.5
set yPM 42.5
set yband 52.35
set yPMU 53.2
set yrail 63.1

place NM nm [expr {$xc - 38.755}] $yNM
place N3 nc [expr {$xc - 16.27}] $yNC
place N4 nc [expr {$xc + 0.5}] $yNC
place NBD1 nbd 55.0 $yNS
place NB nb 62.18 $yNS
place NBD2 nbd 75.65 $yNS
place NSK nsk 85.0 $yNS
place NSKC nskc 101.0 $yNS
place PBP pbp 27.5 [expr {$yPS - 1}]
place PIBC pibc 37.5 [expr {$yPS - 5}]
place PIB pib 40.5 [expr {$yPS - 1}]
place PSTC pstc 106.5 [expr {$yPS - 5}]
place P7 pc [expr {$xc - 42.07}] $yPC
place P8 pc [expr {$xc + 0.5}] $yPC
place PM pm [expr {$xc - 42.935}] $yPM
place PMU pmu [expr {$xc - 42.935}] $yPMU

# Put the common-gate inputs and replicas at the free ends of the mirrors
place PREP prep 22.3 1.9
place PCG pcg 23.9 1.9
place NREP nrep 19.4 36.5
place NCG ncg 21.3 36.5

# Place the resistor string and the capacitor
set xres 8.225
set yres 24.6
box values 0 0 0 0
getcell $rescell child 0 0 parent [grid $xres]um [grid $yres]um
set rtop [expr {$yres + $rt}]
set rbot [expr {$yres + $rb}]
set rpadtop [expr {$yres + $ht + 0.4}]
set rpadbot [expr {$yres + $hb - 0.4}]
proc seg {k} { global xres rl; return [expr {$xres + $rl + 0.125 + $k * 0.83}] }

set xcap 129.0
set ycap 10.0
box values 0 0 0 0
getcell $capcell child 0 0 parent [grid $xcap]um [grid $ycap]um

puts "z_mirror: taps and wells"

# Draw rails and taps
set width 138.0
set height [expr {$yrail + 1.2}]
rect metal1 0 0 $width 1.0
tap p 0.3 0.2 [expr {$width - 0.3}] 0.8
rect metal1 0 $yrail $width [expr {$yrail + 1.0}]
tap n 17.6 [expr {$yrail + 0.2}] 117.4 [expr {$yrail + 0.8}]
rect metal1 15.6 25.6 114.1 26.6
tap p 15.6 25.8 114.1 26.4
rect metal1 15.6 0 16.2 42.0
tap p 15.6 0.2 16.2 41.8
rect metal1 113.5 0 114.1 26.6
tap p 113.5 0.2 114.1 26.4
rect metal1 17.6 27.6 117.4 28.6
tap n 25.6 27.8 117.4 28.4
rect metal1 17.6 42.5 18.2 [expr {$yrail + 1.0}]
tap n 17.6 42.7 18.2 [expr {$yrail + 0.8}]
rect metal1 116.8 27.6 117.4 [expr {$yrail + 1.0}]
tap n 116.8 27.8 117.4 [expr {$yrail + 0.8}]

# Tap the well between the two pmos mirror rows
tap n 17.6 [expr {$yband - 0.45}] 117.4 [expr {$yband + 0.45}]

# Cut a substrate notch for xncg out of the main well
rect nwell 25.25 27.6 117.6 [expr {$yrail + 1.0}]
rect nwell 17.4 42.32 25.25 [expr {$yrail + 1.0}]

# Tie the well island of xpcg up to the vdd band
rect nwell 20.75 1.4 28.35 12.1
tap n 21.0 1.9 21.6 11.9
rect metal1 21.0 1.9 21.6 11.9
stack 21.3 11.0
stack 21.3 28.1
column 21.3 11.0 28.1

puts "z_mirror: nmos mirror"

# Wire the nmos mirror, A B B A A B B A between dummy fingers
set nsrc {0 18}
set ns1 {}
set ns2 {}
foreach letter {A B B A A B B A} g {0 1 2 3 4 5 6 7} {
    lappend nsrc [expr {1 + 2 * $g}] [expr {3 + 2 * $g}]
    if {$letter eq "A"} { lappend ns1 [expr {2 + 2 * $g}] } else { lappend ns2 [expr {2 + 2 * $g}] }
}
reach NM [lsort -integer -unique $nsrc] 0.5
tie NM 0 0
tie NM 17 18
gates NM 1 16
bus 6.0 [link NM $ns1 6.0]
bus 8.0 [link NM $ns2 8.0]
set yna [pady NM]

# Drop the reference cascode drains straight onto the na bar
set outer {0 2 4 6 8 10 12}
set inner {1 3 5 7 9 11}
bus 14.5 [link N3 $outer 14.5]
bus 14.5 [link N4 $outer 14.5]
foreach k $inner {
    set x [strip N3 $k]
    rect metal1 [expr {$x - 0.115}] [expr {$yna - 0.115}] [expr {$x + 0.115}] [expr {$yNC + 0.2}]
}
set zn_nc [link N4 $inner 16.5]
track 16.5 [expr {[lindex $zn_nc 0] - 0.2}] 118.7
set yvbn [pady N3]
rect metal1 [expr {[finger N3 0] - 0.48}] [expr {$yvbn - 0.115}] [expr {[finger N4 11] + 0.48}] [expr {$yvbn + 0.115}]
jumper [expr {$xc - 8}] 6.0 14.5
jumper [expr {$xc + 8}] 8.0 14.5

puts "z_mirror: nmos mirror input"

# Join the xpcg drains to the na bar over the dummy end
set na [link PCG {1 3 5} $yna]
via1 34.0 $yna h
bus $yna [concat $na 34.0]
bus 9.5 [concat [link PCG {0 2 4} 9.5] 0.2]

# Feed vgp from the resistor string to xpcg and its replica
set vgp [pady PCG]
rect metal1 [expr {[finger PREP 0] - 0.23}] [expr {$vgp - 0.115}] [expr {[finger PCG 4] + 0.23}] [expr {$vgp + 0.115}]
tie PREP 0 0
via1 23.65 $vgp h
set yvgp [expr {$rbot + 0.3}]
via1 [seg 8] $yvgp
track $yvgp [expr {[seg 8] - 0.2}] 19.65
rect metal2 19.35 [expr {$vgp - 0.15}] 19.65 [expr {$yvgp + 0.15}]
track $vgp 19.35 23.85

# Run mref from the pmos replica up to the nmos replica
via1 [strip PREP 1] 3.4
track 3.4 20.135 [expr {[strip PREP 1] + 0.2}]
via2 20.335 3.4
stack [strip NREP 1] 37.0
column 20.335 3.4 37.0

puts "z_mirror: nmos small devices"

# Wire the cascode bias pair and its dummies
foreach d {NBD1 NBD2} {
    tie $d 0 0
    reach $d {0 1} 25.7
}
set vbn [pady NB]
gates NB 0 1
tie NB 0 0
reach NB {1} 25.7
reach NB {2} 21.5
stack [strip NB 2] 21.5
rect metal1 65.0 [expr {$yvbn - 0.115}] 66.0 $vbn

# Wire the steering sink units between dummy fingers
tie NSK 0 0
tie NSK 5 6
gates NSK 1 4
reach NSK {0 1 3 5 6} 25.7
stack 92.0 [pady NSK] h
set nsk [link NSK {2 4} 21.0]
set nsk [concat $nsk [link NSKC {0 2} 21.0]]
bus 21.0 $nsk
set zn_ns [link NSKC {1} 23.5]
track 23.5 [expr {[lindex $zn_ns 0] - 0.2}] 118.7
gates NSKC 0 1
rect metal1 83.0 [expr {$yvbn - 0.115}] 102.2 [expr {$yvbn + 0.115}]
rect metal1 101.7 [expr {$yvbn - 0.115}] 102.2 [pady NSKC]

puts "z_mirror: pmos small devices"

set ygp [pady PBP]
set yvbp [pady P7]

# Wire the cascode bias diode
tie PBP 0 0
reach PBP {1} 28.5
rect metal1 32.5 [expr {$ygp + 0.115}] 35.0 [expr {$yvbp - 0.115}]

# Wire the bias input cascode
gates PIBC 0 1
link PIBC {1} 33.9
rect metal1 [expr {[finger PIBC 0] - 0.23}] [expr {$ygp + 0.115}] [expr {[finger PIBC 1] + 0.23}] [expr {$yvbp - 0.115}]
set pib_x [link PIBC {0 2} 31.9]

# Wire the bias mirror, S S R S R S C S R S R S S between dummy fingers
set psrc {0 1 28}
set pst {}
set pib {}
set g 0
foreach letter {S S R S R S C S R S R S S} {
    lappend psrc [expr {3 + 2 * $g}]
    set d [expr {2 + 2 * $g}]
    switch $letter {
        S { lappend pst $d }
        R { lappend pib $d }
        C { set pbn $d }
    }
    incr g
}
tie PIB 0 0
tie PIB 27 28
gates PIB 1 26
reach PIB $psrc 28.5
set pst [link PIB $pst 32.7]
bus 31.9 [concat $pib_x [link PIB $pib 31.9]]
reach PIB [list $pbn] 31.1
stack [strip PIB $pbn] 31.1
stack [strip PIB $pbn] $vbn h
column [strip PIB $pbn] $vbn 31.1

# Route ib from the cascode drain to the bias gates and the left edge
via1 [finger PIB 1] $ygp h
rect metal2 [expr {[strip PIBC 1] - 0.15}] 33.75 [expr {[strip PIBC 1] + 0.15}] 35.6
rect metal2 0 35.3 [expr {[finger PIB 1] + 0.15}] 35.6
rect metal2 [expr {[finger PIB 1] - 0.15}] [expr {$ygp - 0.15}] [expr {[finger PIB 1] + 0.15}] 35.6

# Wire the steering source cascode
set pst [concat $pst [link PSTC {0 2 4} 32.7]]
bus 32.7 $pst
set zn_ps [link PSTC {1 3} 30.3]
track 30.3 [expr {[lindex $zn_ps 0] - 0.2}] 118.7
gates PSTC 0 3
rect metal1 107.0 [expr {$ygp + 0.115}] 108.5 [expr {$yvbp - 0.115}]

puts "z_mirror: pmos cascodes and mirror"

# Raise the reference cascode drains straight onto the pb bar
set ypb [pady PM]
set outer {}
set inner {}
for {set k 0} {$k <= 32} {incr k} { if {$k % 2} { lappend inner $k } else { lappend outer $k } }
bus 37.5 [link P7 $outer 37.5]
bus 37.5 [link P8 $outer 37.5]
# The first drain lies under the gate tie of a mirror dummy and joins the xncg drains on metal2 instead.
foreach k [lrange $inner 1 end] {
    set x [strip P7 $k]
    rect metal1 [expr {$x - 0.115}] [expr {$yPC + 4.8}] [expr {$x + 0.115}] [expr {$ypb + 0.115}]
}
set zn_pc [link P8 $inner 40.0]
track 40.0 [expr {[lindex $zn_pc 0] - 0.2}] 118.7
rect metal1 [expr {[finger P7 0] - 0.48}] [expr {$yvbp - 0.115}] [expr {[finger P8 31] + 0.48}] [expr {$yvbp + 0.115}]
via1 [strip NB 2] $yvbp h
rect metal2 [expr {[strip NB 2] - 0.2}] [expr {$yvbp - 0.2}] [expr {[strip NB 2] + 0.2}] [expr {$yvbp + 0.2}]
jumper [strip NB 2] 21.5 $yvbp

# Wire the pmos mirror in two rows between dummy fingers
# The upper row repeats the lower one end for end, so A and B share one centroid.
set psrc {0 22}
for {set k 1} {$k < 22} {incr k 2} { lappend psrc $k }
foreach row {PM PMU} order {ABBAABBAAB BAABBAABBA} y1 {45.5 56.2} y2 {48.5 59.2} {
    set ps1 {}
    set ps2 {}
    set g 0
    foreach letter [split $order ""] {
        if {$letter eq "A"} { lappend ps1 [expr {2 + 2 * $g}] } else { lappend ps2 [expr {2 + 2 * $g}] }
        incr g
    }
    reach $row $psrc $yband
    tie $row 0 0
    tie $row 21 22
    gates $row 1 20
    bus $y1 [link $row $ps1 $y1]
    bus $y2 [link $row $ps2 $y2]
}

# Take ps1 and ps2 up both rows on metal3
column [expr {$xc - 20}] 37.5 56.2
foreach y {37.5 45.5 56.2} { via2 [expr {$xc - 20}] $y }
column [expr {$xc + 20}] 37.5 59.2
foreach y {37.5 48.5 59.2} { via2 [expr {$xc + 20}] $y }

# Join the two gate bars at the centre
set ypbu [pady PMU]
stack $xc $ypb h
stack $xc $ypbu h
column $xc $ypb $ypbu

puts "z_mirror: pmos mirror input"

# Join the xncg drains to the first reference cascode drains
bus 40.0 [concat [link NCG {1 3} 40.0] [link P7 {1 3} 40.0]]
bus 38.5 [concat [link NCG {0 2 4} 38.5] 0.2]

# Feed vgn from the resistor string to xncg and its replica
set vgn [pady NCG]
rect metal1 18.64 [expr {$vgn - 0.115}] [expr {[finger NCG 3] + 0.23}] [expr {$vgn + 0.115}]
tie NREP 0 0
stack 18.8 $vgn h
set yvgn [expr {$rtop - 0.3}]
via1 [seg 7] $yvgn
track $yvgn [expr {[seg 7] - 0.2}] 19.0
jumper 18.8 $vgn $yvgn

puts "z_mirror: zn, resistors and capacitor"

# Collect zn in a column on the right
column 118.5 $ycap [expr {$height - 0.2}]
foreach y {16.5 23.5 30.3 40.0} { via2 118.5 $y }

# Take the steering sink gate down to the bottom edge
column 92.0 0.2 [pady NSK]

# Chain the segments, vdd to vgn through rt and vgp to vss through rb
for {set k 0} {$k < 15} {incr k} {
    if {$k == 7} { continue }
    set bottom [expr {($k < 8) ? ($k % 2 == 0) : ($k % 2 == 1)}]
    if {$bottom} { set y1 $rbot; set y2 $rpadbot } else { set y1 $rpadtop; set y2 $rtop }
    rect metal1 [expr {[seg $k] - 0.125}] $y1 [expr {[seg [expr {$k + 1}]] + 0.125}] $y2
}
rect metal1 [expr {[seg 0] - 0.125}] $rpadtop [expr {[seg 0] + 0.125}] 42.9
via1 [seg 0] 42.75
rect metal1 [expr {[seg 15] - 0.125}] 5.5 [expr {[seg 15] + 0.125}] $rpadbot

# Join the capacitor top plate to zn and its bottom plate to the vss rail
rect metal4 118.3 [expr {$ycap - 1.0}] [expr {$xcap + $ml + 0.5}] [expr {$ycap + 1.0}]
via3 118.5 $ycap
rect metal3 [expr {$xcap - 7.0}] 0.2 [expr {$xcap + 7.0}] [expr {$ycap + $mb}]
for {set x [expr {$xcap - 6.5}]} {$x <= $xcap + 6.6} {set x [expr {$x + 1.0}]} { stack $x 0.5 }

puts "z_mirror: power-down switches"

# Take gate k down or up to a via1 at y
proc gatevia {name y {k 0}} {
    set x [finger $name $k]
    set p [pady $name]
    rect metal1 [expr {$x - 0.145}] [expr {min($y - 0.16, $p - 0.115)}] [expr {$x + 0.145}] [expr {max($y + 0.16, $p + 0.115)}]
    via1 $x $y
    return $x
}

# Run enable over the tap between the pmos mirror rows and enable_n between the rails
set yenable $yband
set yenable_n 27.1
track $yenable 0 $width
track $yenable_n 0 $width

# Open the replica string at the vdd end
# At l=0.15 the generator puts every second gate contact of an nf 2 device on the
# far side, where the source strips met it, so xon_top is two nf 1 halves.
place ON_TOP_A stop [expr {[seg 0] - 0.145}] 44.2
place ON_TOP_B stop [expr {[seg 0] + 1.085}] 44.2
reach ON_TOP_A {1} 49.0
reach ON_TOP_B {1} 49.0
via1 [strip ON_TOP_A 0] 45.5
via1 [strip ON_TOP_B 0] 45.5
track 45.5 [expr {[seg 0] - 0.16}] [expr {[strip ON_TOP_B 0] + 0.16}]
rect metal2 [expr {[seg 0] - 0.16}] 42.62 [expr {[seg 0] + 0.16}] 45.63
rect metal1 [expr {[finger ON_TOP_A 0] - 0.145}] [expr {[pady ON_TOP_A] - 0.115}] 4.8 [expr {[pady ON_TOP_A] + 0.115}]
stack 4.6 [pady ON_TOP_A] h
jumper 4.6 $yenable_n [pady ON_TOP_A]
rect nwell 0.8 43.4 17.6 49.5

# Tap the spur along the rail, because the notch tap is over 15 um away (LU.3)
tap n 1.0 48.7 17.6 49.3

# Open it at the vss end
place ON_BOTTOM sbot [expr {[seg 15] - 0.145}] 3.5
rect metal1 [expr {[strip ON_BOTTOM 1] - 0.115}] 4.35 15.7 4.65
gatevia ON_BOTTOM 2.4

# Pull vgp up inside a spur of the xpcg well
place OFF_VGP spb 17.635 4.0
rect nwell 17.2 3.0 20.8 6.0
rect metal1 [expr {[strip OFF_VGP 1] - 0.115}] 4.15 21.1 4.45
via1 [strip OFF_VGP 0] 4.75
track 4.75 [expr {[strip OFF_VGP 0] - 0.16}] 19.65
gatevia OFF_VGP 2.4

# Bring enable down the left edge to the two switches at the bottom
jumper 0.9 2.4 $yenable
track 2.4 0.7 [expr {[finger OFF_VGP 0] + 0.16}]

# Pull ib, vbp and pb up to the right-hand well tap
set xoff 110.435
place OFF_IB spb $xoff 32.0
place OFF_VBP spt $xoff 35.7
place OFF_PB spb $xoff 40.5
foreach name {OFF_IB OFF_VBP OFF_PB} y {32.35 35.85 40.85} {
    rect metal1 [expr {[strip $name 1] - 0.115}] $y 116.9 [expr {$y + 0.3}]
}
reach OFF_IB {0} 34.72
via1 [strip OFF_IB 0] 34.72
via1 [expr {[finger PIB 26] + 0.3}] $ygp h
track $ygp [expr {[finger PIB 26] + 0.1}] [expr {[strip OFF_IB 0] + 0.2}]
rect metal1 109.2 [expr {$yvbp - 0.115}] [expr {[strip OFF_VBP 0] + 0.115}] [expr {$yvbp + 0.115}]

# Bring pb to xoff_pb on metal2, because the gate tie of a mirror dummy lies above it
via1 [strip OFF_PB 0] 41.0
set x [finger PM 20]
track 41.0 [expr {$x - 0.15}] [expr {[strip OFF_PB 0] + 0.16}]
rect metal2 [expr {$x - 0.15}] 40.85 [expr {$x + 0.15}] $ypb
via1 $x $ypb h
foreach name {OFF_IB OFF_VBP OFF_PB} y {31.1 37.5 39.3} {
    track $y [expr {[gatevia $name $y] - 0.16}] 116.0
    via2 115.8 $y
}
column 115.8 31.1 $yenable
via2 115.8 $yenable

# Pull na down onto the tie of the first dummy finger
place OFF_NA snt 30.0 13.2
reach OFF_NA {0} $yna
via1 [strip OFF_NA 1] 13.45
rect metal2 [expr {[strip OFF_NA 1] - 0.16}] $yna [expr {[strip OFF_NA 1] + 0.16}] 13.58
set x [gatevia OFF_NA 15.0]
rect metal2 [expr {$x - 0.16}] 15.0 [expr {$x + 0.16}] $yenable_n

# Pull vbn down from the left end of the cascode gate bar
place OFF_VBN snb 49.0 19.0
reach OFF_VBN {0} 25.7
rect metal1 [expr {[strip OFF_VBN 1] - 0.115}] 19.35 50.45 19.65
rect metal1 50.2 [expr {$yvbn - 0.115}] 50.45 19.65
rect metal1 50.2 [expr {$yvbn - 0.115}] 51.6 [expr {$yvbn + 0.115}]
set x [gatevia OFF_VBN 17.9]
rect metal2 [expr {$x - 0.16}] 17.9 [expr {$x + 0.16}] $yenable_n

# Pull vgn down beside the left tap
place OFF_VGN snb 18.215 32.5
rect metal1 16.1 32.85 [expr {[strip OFF_VGN 0] + 0.115}] 33.15
reach OFF_VGN {1} $vgn
set x [gatevia OFF_VGN 31.6]
rect metal2 [expr {$x - 0.16}] $yenable_n [expr {$x + 0.16}] 31.6

# Pull cm_gate down above the steering sink
place OFF_CM snb 93.85 23.4
reach OFF_CM {1} 25.7
via1 [strip OFF_CM 0] 23.9
track 23.9 91.7 [expr {[strip OFF_CM 0] + 0.16}]
column 92.0 [pady NSK] 23.9
via2 92.0 23.9
rect metal1 [expr {[finger OFF_CM 0] - 0.145}] [expr {[pady OFF_CM] - 0.115}] 95.46 [expr {[pady OFF_CM] + 0.115}]
via1 95.3 [pady OFF_CM] h
rect metal2 95.14 [pady OFF_CM] 95.46 $yenable_n

puts "z_mirror: flattening and writing"

# Flatten, label the ports and write out
flatten z_mirror
load z_mirror
pin vdd metal1 0 $yrail 1.0 [expr {$yrail + 1.0}] 1
pin vss metal1 0 0 1.0 1.0 2
pin feed_p metal2 0 9.35 0.5 9.65 3
pin feed_n metal2 0 38.35 0.5 38.65 4
pin zn metal3 118.3 [expr {$height - 0.7}] 118.7 $height 5
pin cm_gate metal3 91.8 0 92.2 0.5 6
pin ib metal2 0 35.3 0.5 35.6 7
pin enable metal2 0 [expr {$yenable - 0.15}] 0.5 [expr {$yenable + 0.15}] 8
pin enable_n metal2 0 [expr {$yenable_n - 0.15}] 0.5 [expr {$yenable_n + 0.15}] 9

write z_mirror
quit -noprompt
