# Generated devices placed by their diffusion

# Generate a device cell and measure its diffusion and gate contacts
proc mos {key type w l nf top bottom} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
        guard 0 full_metal 1 topc $top botc $bottom]
    set pmos [string match p* $type]
    set diff [measure $cell [expr {$pmos ? "pdiff" : "ndiff"}]]
    lassign [measure $cell polycont] pl pb pr pt
    set dev($key) [dict create cell $cell l $l w $w nf $nf top $top bottom $bottom \
        gap [expr {$pmos ? 0.32 : 0.275}] diff $diff pad [expr {($pb + $pt) / 2.0}]]
}

proc width {key} {
    global dev
    lassign [dict get $dev($key) diff] left bottom right top
    return [expr {$right - $left}]
}

proc get {name field} { global inst; return [dict get $inst($name) $field] }
proc strip {name k} { return [lindex [get $name strips] $k] }

# Place a device with the bottom edge of its diffusion on y, centred on x or
# with its left edge on x, and a net for each strip
proc put {name key x y {nets {}} {anchor centre}} {
    global dev inst
    set d $dev($key)
    lassign [dict get $d diff] left bottom right top
    set middle [expr {$anchor eq "left" ? $left : ($left + $right) / 2.0}]
    set ox [grid [expr {$x - $middle}]]
    set oy [grid [expr {$y - $bottom}]]
    box values 0 0 0 0
    getcell [dict get $d cell] child 0 0 parent ${ox}um ${oy}um
    set pitch [expr {[dict get $d l] + 0.29}]
    set strips {}
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        lappend strips [expr {$ox + $left + 0.145 + $k * $pitch}]
    }
    set inst($name) [dict merge $d [dict create strips $strips nets $nets \
        left [expr {$ox + $left}] right [expr {$ox + $right}] \
        db [expr {$oy + $bottom}] dt [expr {$oy + $top}] pady [expr {$oy + [dict get $d pad]}]]]
}

# Strips of one net over one or more devices
proc pick {names net} {
    set xs {}
    foreach name $names {
        foreach x [get $name strips] n [get $name nets] {
            if {$n eq $net} { lappend xs $x }
        }
    }
    return $xs
}
