# trim_dac layout

set out build/layout
file mkdir $out

source [file join [file dirname [info script]] shapes.tcl]
source [file join [file dirname [info script]] devices.tcl]

# Unit array, top row first: 0 to 5 are the bits, c the sink reference copies, . a notch
# Every bit is point-symmetric about bit 0, and no row holds more than four nets.
set map {
    ". 4 4 5 3 . ."
    "5 c 5 5 5 5 4"
    "5 2 3 c 5 2 c"
    "5 4 c 5 5 5 5"
    "3 5 4 4 5 4 4"
    "5 3 1 0 1 3 5"
    "4 4 5 4 4 5 3"
    "5 5 5 5 c 4 5"
    "c 2 5 c 3 2 5"
    "4 5 5 5 5 c 5"
    ". . 3 5 4 4 ."
}
set pitch_x 9.0
set pitch_y 3.6

# Draw a dummy unit as the unit's gate stripe over field, its contact strapped to the tap above
# The dummies are gates only, because every extracted transistor is simulated with its own
# mismatch in each deck that reads the DAC.
proc dummy {x y ytap} {
    global dev
    lassign [dict get $dev(unit) diff] left bottom
    lassign [dict get $dev(unit) poly] pl pb pr pt
    lassign [dict get $dev(unit) contact] cl cb cr ct
    set dx [expr {$x - $left}]
    set dy [expr {$y - $bottom}]
    rect poly [expr {$dx + $pl}] [expr {$dy + $pb}] [expr {$dx + $pr}] [expr {$dy + $pt}]
    rect polycont [expr {$dx + $cl}] [expr {$dy + $cb}] [expr {$dx + $cr}] [expr {$dy + $ct}]
    rect locali [expr {$dx + $pl}] [expr {$dy + $cb}] [expr {$dx + $pr}] [expr {$dy + $ct}]
    rect viali [expr {$dx + $cl}] [expr {$dy + $cb}] [expr {$dx + $cr}] [expr {$dy + $ct}]
    rect metal1 [expr {$dx + $cl - 0.06}] [expr {$dy + $cb - 0.03}] [expr {$dx + $cr + 0.06}] [expr {$ytap + 0.2}]
}

# Finger centre k of a placed device
proc finger {name k} { return [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}] }

# Run a strip in metal1 out of its diffusion to y
proc extend {name k y} {
    set x [strip $name $k]
    if {$y < [get $name db]} {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[get $name db] + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {[get $name dt] - 0.1}] [expr {$x + 0.115}] $y
    }
}

# Join the gate contacts of fingers f1 to f2 in metal1
proc bar {name f1 f2} {
    set y [get $name pady]
    rect metal1 [expr {[strip $name $f1] + 0.165}] [expr {$y - 0.115}] \
        [expr {[strip $name [expr {$f2 + 1}]] - 0.165}] [expr {$y + 0.115}]
}

# Land a via2 on a metal2 square
proc land {x y} {
    square metal2 $x $y 0.2
    via2 $x $y
}

# Metal2 lines across and along, metal3 columns
proc hline {y x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}] }
proc vline {x y1 y2} { rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}] }
proc edgeline {y x} { rect metal2 0 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] }
proc column {x y1 y2} { rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }

# Drop a via stack onto a column at each y, and draw the column through them
proc drop {x ys {dir v}} {
    foreach y $ys { stack $x $y $dir }
    column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

puts "trim_dac: generating devices"

# Units and cascodes
mos unit pfet_01v8_lvt 2 8 1 1 0
mos cas0 pfet_01v8_lvt 4 16 1 1 0
mos cas1 pfet_01v8_lvt 4 8 1 1 0
mos cas2 pfet_01v8_lvt 8 8 1 1 0
mos cas3 pfet_01v8_lvt 16 8 1 1 0
mos cas4 pfet_01v8_lvt 32 8 1 1 0
mos cas5 pfet_01v8_lvt 32 8 2 1 0
mos cascopy pfet_01v8_lvt 16 8 1 1 0

# Measure the unit's gate stripe for the dummies
dict set dev(unit) poly [measure [dict get $dev(unit) cell] poly]
dict set dev(unit) contact [measure [dict get $dev(unit) cell] polycont]

# Reference, its cascode and the power-down pfets
mos refsource pfet_01v8_lvt 23 8 4 1 0
mos refcascode pfet_01v8_lvt 26 8 3 0 1
mos offp pfet_01v8 1 0.15 1 1 0

# Switches and drivers
foreach k {0 1 2 3 4 5} w {1 1 1 2 4 8} {
    mos swx$k pfet_01v8_lvt $w 0.35 1 0 1
    mos swd$k pfet_01v8_lvt $w 0.35 1 0 1
}
mos drvp pfet_01v8 0.84 0.25 1 1 0
mos drvn nfet_01v8 0.42 0.25 1 1 0

# Sink, its reference and the power-down nfet
mos sink nfet_01v8 15.75 8 2 1 0
mos sref nfet_01v8 16 8 1 1 0
mos sinkcas nfet_01v8 15.75 1 2 1 0
mos srefcas nfet_01v8 16 1 1 1 0
mos offn nfet_01v8 1 0.15 1 1 0

# Cascode-bias resistors, folded so both ends sit at the top
set rescell_p [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 nx 2 guard 0]
set rescell_n [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 17 nx 10 guard 0]
lassign [measure $rescell_p metal1] rpl rpb rpr rpt
lassign [measure $rescell_n metal1] rnl rnb rnr rnt

load trim_dac_build

# Core columns and rows
set xa 37.0
set ya 54.0
set xtap_left [expr {$xa - 0.9}]
set xtap_right [expr {$xa + 8 * $pitch_x + [width unit] + 0.3}]
proc slot_x {i} { global xa pitch_x; return [expr {$xa + $i * $pitch_x}] }
proc slot_y {j} { global ya pitch_y; return [expr {$ya + $j * $pitch_y}] }
set rows [llength $map]
set yrail [expr {[slot_y [expr {$rows + 2}]] - 0.85}]
set height [expr {$yrail + 1.0}]

puts "trim_dac: placing the cascodes"

# Cascodes hang from one gate bar under the array
# Well taps stand between the tall ones, which reach more than 15 um from the rows of taps.
set ycas [expr {$ya - 1.7}]
set x $xa
set xwelltaps {}
foreach {name key nets gap} {
    CAS5 cas5 {steer_b5 tail_b5 steer_b5} 1.5
    CAS4 cas4 {tail_b4 steer_b4} 0.66
    CAS3 cas3 {tail_b3 steer_b3} 1.5
    CASC cascopy {copy_tail ncas} 0.66
    CAS2 cas2 {steer_b2 tail_b2} 0.66
    CAS1 cas1 {steer_b1 tail_b1} 0.66
    CAS0 cas0 {steer_b0 tail_b0} 0
} {
    put $name $key $x [expr {$ycas - [dict get $dev($key) w]}] $nets left
    set x [expr {$x + [width $key] + $gap}]
    if {$gap > 1} { lappend xwelltaps [expr {$x - $gap / 2.0}] [expr {[get $name db] - 0.3}] }
}
set xtap_low [expr {[get CAS0 right] + 0.3}]
set cellwidth [expr {$xtap_low + 1.0}]
set ycasgate [get CAS5 pady]
rect metal1 [expr {[strip CAS5 0] + 0.165}] [expr {$ycasgate - 0.115}] \
    [expr {[strip CAS0 1] - 0.165}] [expr {$ycasgate + 0.115}]

# Take every tail up from a via stack on its strip
foreach name {CAS5 CAS4 CAS3 CASC CAS2 CAS1 CAS0} {
    foreach x [get $name strips] net [get $name nets] {
        if {![string match *tail* $net]} continue
        set colx($net) $x
        set coly($net) [list [expr {$ycas - 0.4}]]
        stack $x [expr {$ycas - 0.4}]
    }
}

puts "trim_dac: placing the unit array"

# Sort the slots into live units, dummies and gaps
for {set j 0} {$j <= $rows + 1} {incr j} {
    for {set i 0} {$i <= 8} {incr i} { set kind($i,$j) "" }
}
set j $rows
foreach line $map {
    set i 1
    foreach ch $line {
        if {$ch ne "."} { set kind($i,$j) $ch }
        incr i
    }
    incr j -1
}
for {set j 0} {$j <= $rows + 1} {incr j} {
    for {set i 0} {$i <= 8} {incr i} {
        if {$kind($i,$j) ne ""} continue
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set n [expr {$i + $di}],[expr {$j + $dj}]
            if {[info exists kind($n)] && [string match {[0-5c]} $kind($n)]} { set kind($i,$j) d }
        }
    }
}

# Place every unit, run its source into the tap below, and collect drains and gates by row
set live 0
set dummies 0
for {set j 0} {$j <= $rows + 1} {incr j} {
    set y [slot_y $j]
    set rownets($j) {}
    for {set i 0} {$i <= 8} {incr i} {
        set ch $kind($i,$j)
        if {$ch eq ""} continue
        set name U$i.$j
        if {$ch eq "d"} {
            dummy [slot_x $i] $y [expr {[slot_y [expr {$j + 1}]] - 0.85}]
            incr dummies
            continue
        }
        set net [expr {$ch eq "c" ? "copy_tail" : "tail_b$ch"}]
        put $name unit [slot_x $i] $y [list vdd $net] left
        extend $name 0 [expr {$y - 0.6}]
        if {$net ni $rownets($j)} { lappend rownets($j) $net }
        lappend drains($j,$net) [strip $name 1]
        lappend gates($j) [finger $name 0]
        incr live
    }
}
puts "trim_dac: $live units, $dummies dummies"

# Drains of a row on metal2 tracks over the diffusion, out to their columns
# A fifth track would land on the gate track.
for {set j 1} {$j <= $rows} {incr j} {
    if {[llength $rownets($j)] > 4} { error "trim_dac: row $j holds more than four nets" }
    set t 0
    foreach net [lsort $rownets($j)] {
        set y [expr {[slot_y $j] + 0.2 + 0.5 * $t}]
        foreach x $drains($j,$net) { via1 $x $y }
        set xs [concat $drains($j,$net) $colx($net)]
        hline $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        via2 $colx($net) $y
        lappend coly($net) $y
        incr t
    }
}
foreach net [array names colx] { column $colx($net) [tcl::mathfunc::min {*}$coly($net)] [tcl::mathfunc::max {*}$coly($net)] }

# Gates of a row on a metal2 track over the contacts, out to the pgate column
set xpgate [expr {$xa - 1.8}]
set ypgate {}
for {set j 1} {$j <= $rows} {incr j} {
    set y [expr {[slot_y $j] + 2.32}]
    foreach x $gates($j) { via1 $x $y h }
    hline $y $xpgate [tcl::mathfunc::max {*}$gates($j)]
    via2 $xpgate $y
    lappend ypgate $y
}

puts "trim_dac: switches and drivers"

# Each bit's x and dump switches flank its steer column, the driver under the dump switch.
# Bits 2 to 0 and 3 drop straight from their cascodes; 4 and 5 come across on metal2.
set ysw 24.0
set yxline 33.2
set yvssline 33.8
set ydp 21.1
set ydn 18.0
set bridge(3) [lindex [pick CAS3 steer_b3] 0]
set bridge(2) [lindex [pick CAS2 steer_b2] 0]
set bridge(1) [lindex [pick CAS1 steer_b1] 0]
set bridge(0) [lindex [pick CAS0 steer_b0] 0]
set bridge(4) [expr {$bridge(3) - 6.0}]
set bridge(5) [expr {($bridge(3) + $bridge(2)) / 2.0}]
foreach k {4 3 5 2 1 0} {
    set b $bridge($k)
    put SWX$k swx$k [expr {$b - 1.895}] $ysw [list x steer_b$k] left
    put SWD$k swd$k [expr {$b + 0.965}] $ysw [list steer_b$k vss] left
    set top [get SWX$k dt]
    set yb [expr {$top + 0.45}]
    extend SWX$k 1 [expr {$yb + 0.15}]
    extend SWD$k 0 [expr {$yb + 0.15}]
    rect metal1 [expr {[strip SWX$k 1] - 0.115}] [expr {$yb - 0.15}] [expr {[strip SWD$k 0] + 0.115}] [expr {$yb + 0.15}]
    set ysteer($k) [list $yb]

    # Collect x and vss above the switches
    extend SWX$k 0 [expr {$yxline + 0.16}]
    via1 [strip SWX$k 0] $yxline
    extend SWD$k 1 [expr {$yvssline + 0.16}]
    via1 [strip SWD$k 1] $yvssline

    # Driver: trim in on the right column, on_b out on the left
    set xon [finger SWX$k 0]
    set xtrim [finger SWD$k 0]
    put DP$k drvp $xtrim $ydp [list on_b$k vdd]
    put DN$k drvn $xtrim $ydn [list on_b$k vss]
    extend DP$k 1 19.7
    extend DN$k 1 0.5
    foreach d [list DP$k DN$k] {
        set y [expr {([get $d db] + [get $d dt]) / 2.0}]
        rect metal1 [expr {$xon - 0.16}] [expr {$y - 0.13}] [expr {[strip $d 0] + 0.115}] [expr {$y + 0.13}]
        lappend yon($k) $y
    }
    drop $xon [concat $yon($k) [get SWX$k pady]] h
    drop $xtrim [list [get DP$k pady] [get DN$k pady] [get SWD$k pady]] h
    column $xtrim 0.2 [get SWD$k pady]
}
hline $yxline [strip SWX4 0] [strip SWD0 1]
hline $yvssline [strip SWX4 0] [strip SWD0 1]

# Steer from the cascodes
foreach k {3 2 1 0} name {CAS3 CAS2 CAS1 CAS0} {
    lappend ysteer($k) [expr {[get $name db] + 0.4}]
}
set ystr4 34.6
set ystr5 35.4
via1 [lindex [pick CAS4 steer_b4] 0] $ystr4
hline $ystr4 [lindex [pick CAS4 steer_b4] 0] $bridge(4)
lappend ysteer(4) $ystr4
foreach x [pick CAS5 steer_b5] { via1 $x $ystr5 }
hline $ystr5 [strip CAS5 0] $bridge(5)
lappend ysteer(5) $ystr5
foreach k {0 1 2 3 4 5} {
    set yb [lindex $ysteer($k) 0]
    set ytop [lindex $ysteer($k) 1]
    stack $bridge($k) $yb h
    if {$k < 4} { stack $bridge($k) $ytop } else { land $bridge($k) $ytop }
    column $bridge($k) $yb $ytop
}

puts "trim_dac: sink"

# Sink sources S S R S S, cascodes beside them, on one bar each
set ysink 17.6
set x 4.5
foreach {name key nets space} {
    SNKL sink {vss sink_tail vss} 0
    SREF sref {vss sref_tail} 0
    SNKR sink {vss sink_tail vss} 0
    CSNKL sinkcas {x sink_tail x} 0.7
    CSREF srefcas {ngate sref_tail} 0
    CSNKR sinkcas {x sink_tail x} 0
} {
    set x [expr {$x + $space}]
    put $name $key $x [expr {$ysink - [dict get $dev($key) w]}] $nets left
    set x [expr {$x + [width $key] + 1.0}]
    foreach k [lsearch -all [get $name nets] vss] { extend $name $k 0.5 }
}
set yngate [get SREF pady]
rect metal1 [expr {[strip SNKL 0] + 0.165}] [expr {$yngate - 0.115}] [expr {[strip SNKR 2] + 0.5}] [expr {$yngate + 0.115}]
rect metal1 [expr {[strip CSNKL 0] + 0.165}] [expr {$yngate - 0.115}] [expr {[strip CSNKR 2] - 0.165}] [expr {$yngate + 0.115}]

set ytail 9.0
set ysref_tail 11.0
set yngate_line 12.5
set yxbus 14.0
set tails [concat [pick {SNKL SNKR CSNKL CSNKR} sink_tail]]
foreach x $tails { via1 $x $ytail }
hline $ytail [tcl::mathfunc::min {*}$tails] [tcl::mathfunc::max {*}$tails]
set xs [pick {SREF CSREF} sref_tail]
foreach x $xs { via1 $x $ysref_tail }
hline $ysref_tail {*}$xs
set xx [expr {[strip CSNKR 2] + 1.8}]
set xs [pick {CSNKL CSNKR} x]
foreach x $xs { via1 $x $yxbus }
hline $yxbus [lindex $xs 0] $xx

# ngate from the reference cascode drain up onto the source bar
set xjoin [expr {[strip SNKR 2] + 0.35}]
via1 [strip CSREF 0] $yngate_line
hline $yngate_line $xjoin [strip CSREF 0]
vline $xjoin $yngate_line $yngate
via1 $xjoin $yngate h

# x from the switches down to the cascode drains and the bottom edge
land $xx $yxbus
land $xx $yxline
hline $yxline $xx [strip SWX4 0]
column $xx 0.2 $yxline

# vss from the dump switches down to the rail
set xvss 108.0
drop $xvss [list 0.5 $yvssline]
hline $yvssline [strip SWD0 1] $xvss

puts "trim_dac: reference"

# Reference source under the rail, cascode below it on the same strip pitch
set xref 1.5
put REFS refsource $xref [expr {$yrail - 0.72 - 23}] {vdd ref_tail vdd ref_tail vdd} left
set yrefc [expr {[get REFS db] - 1.6}]
put REFC refcascode [expr {$xref + 8.29}] [expr {$yrefc - 26}] {ref_tail pgate ref_tail pgate} left
bar REFS 0 3
bar REFC 0 2

# Join ref_tail across the tap between them
set ymid [expr {([get REFS db] + [get REFC dt]) / 2.0}]
foreach x [pick REFS ref_tail] {
    via1 $x [expr {[get REFS db] + 0.3}]
    via1 $x [expr {[get REFC dt] - 0.3}]
    vline $x [expr {[get REFS db] + 0.3}] [expr {[get REFC dt] - 0.3}]
}
hline $ymid {*}[pick REFS ref_tail]

# Sources to the array's left tap on metal2
set yvdd [expr {[get REFS dt] - 0.4}]
foreach x [pick REFS vdd] { via1 $x $yvdd }
via1 [expr {$xtap_left + 0.3}] $yvdd
hline $yvdd [strip REFS 0] [expr {$xtap_left + 0.3}]

# pgate: source gates, cascode drains and the column
set ypg [get REFS pady]
rect metal1 [expr {[strip REFS 4] - 0.2}] [expr {$ypg - 0.115}] [expr {$xpgate + 0.2}] [expr {$ypg + 0.115}]
stack $xpgate $ypg h
lappend ypgate $ypg
set ypgline [expr {[get REFC db] + 10.0}]
foreach x [pick REFC pgate] { via1 $x $ypgline }
hline $ypgline [strip REFC 1] $xpgate
land $xpgate $ypgline
lappend ypgate $ypgline
column $xpgate [tcl::mathfunc::min {*}$ypgate] [tcl::mathfunc::max {*}$ypgate]

# ib: reference cascode gates to the cascode bar under the array
set yib [get REFC pady]
set xib [finger REFC 2]
via1 $xib $yib h
rect metal2 [expr {$xib - 0.15}] [expr {$yib - 0.13}] [expr {$xib + 0.15}] [expr {$ycasgate + 0.15}]
hline $ycasgate $xib [expr {[strip CAS5 0] + 0.5}]
via1 [expr {[strip CAS5 0] + 0.5}] $ycasgate h

puts "trim_dac: power-down switches and resistors"

# Pull ib and pgate up to vdd beside the reference cascode, enable on metal3 between the gates
set yoff [expr {[get REFC db] + 4.0}]
put OFFIB offp 2.5 $yoff {vdd ib} left
put OFFPG offp 2.5 [expr {$yoff + 3.5}] {vdd pgate} left
foreach name {OFFIB OFFPG} {
    rect metal1 0.3 [expr {[get $name db] + 0.2}] [expr {[strip $name 0] + 0.115}] [expr {[get $name db] + 0.5}]
}
drop [finger OFFIB 0] [list [get OFFIB pady] [get OFFPG pady]] h
edgeline [get OFFPG pady] [finger OFFPG 0]
set ypgoff [expr {[get OFFPG db] + 0.5}]
via1 [strip OFFPG 1] $ypgoff
via1 [strip REFC 1] $ypgoff
hline $ypgoff [strip OFFPG 1] [strip REFC 1]

# ib from the pin along the reference cascode's gate bar, the switch above it
via1 [strip OFFIB 1] [expr {[get OFFIB db] + 0.3}]
vline [strip OFFIB 1] $yib [expr {[get OFFIB db] + 0.3}]
edgeline $yib $xib

# Resistors under the reference, both ends of each at the top
set yres_top 46.5
set xres_p 4.0
set xres_n 8.0
box values 0 0 0 0
getcell $rescell_p child 0 0 parent [grid [expr {$xres_p - $rpl}]]um [grid [expr {$yres_top - $rpt}]]um
box values 0 0 0 0
getcell $rescell_n child 0 0 parent [grid [expr {$xres_n - $rnl}]]um [grid [expr {$yres_top - $rnt}]]um
proc segment {x0 k} { return [expr {$x0 + 0.125 + $k * 0.83}] }
set yhead_top [expr {$yres_top - 1.0}]
set yhead_p [expr {$yres_top - ($rpt - $rpb) + 1.0}]
set yhead_n [expr {$yres_top - ($rnt - $rnb) + 1.0}]
rect metal1 [expr {[segment $xres_p 0] - 0.125}] [expr {$yhead_p - 0.3}] [expr {[segment $xres_p 1] + 0.125}] [expr {$yhead_p + 0.3}]
for {set k 0} {$k < 9} {incr k} {
    set y [expr {$k % 2 ? $yhead_top : $yhead_n}]
    rect metal1 [expr {[segment $xres_n $k] - 0.125}] [expr {$y - 0.3}] [expr {[segment $xres_n [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}]
}

# res_pcas from ib to pgate, pgate on metal3 over the ib line
via1 [segment $xres_p 0] $yhead_top
vline [segment $xres_p 0] $yhead_top $yib
drop [segment $xres_p 1] [list $yhead_top $ypgoff]

# res_ncas from ncas to ngate
set yncas 40.0
via1 [segment $xres_n 9] $yhead_top
vline [segment $xres_n 9] $yhead_top $yncas
via1 [strip CASC 1] $yncas
hline $yncas [segment $xres_n 9] [strip CASC 1]
set xncas [expr {[strip CSNKR 2] + 0.8}]
land $xncas $yncas
stack $xncas $yngate h
column $xncas $yngate $yncas
rect metal1 [expr {[strip CSNKR 2] - 0.2}] [expr {$yngate - 0.115}] [expr {$xncas + 0.2}] [expr {$yngate + 0.115}]
via1 [segment $xres_n 0] $yhead_top
set xng [expr {[segment $xres_n 0] - 1.5}]
hline $yhead_top $xng [segment $xres_n 0]
vline $xng $yngate $yhead_top
via1 $xng $yngate h
rect metal1 $xng [expr {$yngate - 0.115}] [expr {[strip SNKL 0] + 0.3}] [expr {$yngate + 0.115}]

# Pull ngate down beside the sink
put OFFNG offn 1.0 8.0 {ngate vss} left
extend OFFNG 1 0.5
set y [expr {[get OFFNG db] + 0.5}]
via1 [strip OFFNG 0] $y
hline $y [strip OFFNG 0] 3.2
vline 3.2 $y $yngate
rect metal2 3.05 [expr {$yngate - 0.15}] $xng [expr {$yngate + 0.15}]
set yenable_n [expr {[get OFFNG pady] + 1.2}]
via1 [finger OFFNG 0] [get OFFNG pady] h
vline [finger OFFNG 0] [get OFFNG pady] $yenable_n
edgeline $yenable_n [finger OFFNG 0]

puts "trim_dac: taps and wells"

# Array taps under every row and over the top one, tied at both sides
for {set j 0} {$j <= $rows + 2} {incr j} {
    set y [slot_y $j]
    tap n $xtap_left [expr {$y - 0.85}] [expr {$xtap_right + 0.6}] [expr {$y - 0.3}]
}
tap n $xtap_left [slot_y 0] [expr {$xtap_left + 0.6}] $yrail
tap n $xtap_right [expr {[slot_y 0] - 0.85}] [expr {$xtap_right + 0.6}] $yrail

# Core well taps under and between the cascodes, clear of their gate bar
tap n $xtap_left 19.4 [expr {$xtap_low + 0.6}] 20.0
tap n $xtap_low 19.4 [expr {$xtap_low + 0.6}] [slot_y 0]
tap n $xtap_right [expr {[slot_y 0] - 0.85}] [expr {$xtap_low + 0.6}] [expr {[slot_y 0] - 0.3}]
foreach {x y} $xwelltaps { tap n [expr {$x - 0.3}] [expr {$y < 20.5 ? 19.4 : $y}] [expr {$x + 0.3}] $ycas }

# Reference taps along the left edge, between the devices and under the cascode
tap n 0.3 [expr {[get REFC db] - 1.2}] 0.9 $yrail
tap n 0.3 $yrail $xtap_left [expr {$yrail + 0.55}]
tap n 0.3 [expr {$ymid - 0.3}] $xtap_left [expr {$ymid + 0.3}]
tap n 0.3 [expr {[get REFC db] - 1.2}] $xtap_left [expr {[get REFC db] - 0.6}]
rect nwell 0.1 [expr {[get REFC db] - 1.4}] [expr {$xtap_right + 0.8}] $height
rect nwell [expr {$xtap_left - 0.2}] 19.2 [expr {$xtap_low + 0.8}] $height

# Substrate taps along the bottom and over the drivers
tap p 0.3 0.2 [expr {$cellwidth - 0.3}] 0.8
tap p 63.0 16.3 [expr {$xtap_low + 0.6}] 16.9
tap p 0.5 18.5 [expr {$xtap_left - 0.8}] 19.1

# Rails
rect metal1 0 0 $cellwidth 1.0
rect metal1 0 $yrail $cellwidth $height

puts "trim_dac: flattening and writing"

flatten trim_dac
load trim_dac
pin vdd metal1 0 $yrail 1.0 $height 1
pin vss metal1 0 0 1.0 1.0 2
pin x metal3 [expr {$xx - 0.2}] 0 [expr {$xx + 0.2}] 0.5 3
foreach k {0 1 2 3 4 5} {
    set x [finger SWD$k 0]
    pin trim$k metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5 [expr {4 + $k}]
}
pin ib metal2 0 [expr {$yib - 0.15}] 0.5 [expr {$yib + 0.15}] 10
pin enable metal2 0 [expr {[get OFFPG pady] - 0.15}] 0.5 [expr {[get OFFPG pady] + 0.15}] 11
pin enable_n metal2 0 [expr {$yenable_n - 0.15}] 0.5 [expr {$yenable_n + 0.15}] 12

write trim_dac
quit -noprompt
