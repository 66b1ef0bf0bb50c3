# The drawing steps that the cell scripts share: place a device from the kit's generators, paint a
# wire or a via stack, label a port. Coordinates are in um, on the 5 nm grid.

# metal layers by level as Magic names them; level 6 is TopMetal1
set ::metal {{} metal1 metal2 metal3 metal4 metal5 metal6}
set ::cut {{} via1 via2 via3 via4 via5}
# the cut of each via level as Magic paints it
set ::cutsize {{} 0.2 0.2 0.2 0.2 0.62}

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# a device of the kit's generator GEN, its origin at (x, y); the rest of the arguments change its
# defaults. Records the device's frame so that pin and col can find its terminals.
proc dev {inst gen x y args} {
    set p [sg13g2::${gen}_defaults]
    foreach {k v} $args { dict set p $k $v }
    set top [cellname list self]
    set g [magic::gencell_makecell sg13g2::$gen {*}$p]
    load $g
    set ::ports($inst) {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set n [port $i name]
        findlabel $n
        lassign [box values] lx ly
        dict set ::ports($inst) $n [list [expr {$lx + $x}] [expr {$ly + $y}]]
        if {$i == [port last]} break
    }
    select top cell
    set ::bbox($inst) [box values]
    load $top
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $g child 0 0
    identify $inst
    select clear
    set ::origin($inst) [list $x $y]
    set ::params($inst) $p
}

# a labelled terminal of a placed device, as {x y}
proc pin {inst name} { return [dict get $::ports($inst) $name] }

# the x of every source or drain column of a MOS device, left to right: D0 S1 D2 S3 ...
proc cols {inst} {
    lassign [pin $inst D0] x0 y0
    set nf [dict get $::params($inst) nf]
    if {$nf > 1} { set pitch [expr {[lindex [pin $inst S1] 0] - $x0}] } else {
        set pitch [expr {[lindex [pin $inst S] 0] - $x0}] }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x0 + $i * $pitch}] }
    return $xs
}

# the columns that are drains (D) or sources (S)
proc sd {inst which} {
    set out {}
    set i 0
    foreach x [cols $inst] {
        if {($which eq "D") == ($i % 2 == 0)} { lappend out $x }
        incr i
    }
    return $out
}

# the y of the middle of a MOS device's diffusion
proc ymid {inst} { return [lindex [pin $inst D0] 1] }

# the bounding box of a placed device, in the parent's frame
proc bb {inst} {
    lassign $::bbox($inst) a b c d
    lassign $::origin($inst) x y
    return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
}

# a wire of metal level LEVEL and width W through Manhattan points x1 y1 x2 y2 ...
proc wire {level w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect [lindex $::metal $level] [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# a via stack at (x, y) from metal LO to HI. Each metal around a cut is a 0.39 um square, which meets
# the end enclosures and the least area of Metal2 to Metal5 on its own; the Metal1 under Via1 is
# 0.3 x 0.22 um (DIR h) or 0.22 x 0.3 um (v) to fit beside a ring's contact strip. TopVia1 takes
# 0.82 um of Metal5 and 1.64 um of TopMetal1. BARE leaves out the lowest metal, for a cut onto a
# generator's own strip.
proc via {lo hi x y {dir h} {bare 0}} {
    for {set l $lo} {$l < $hi} {incr l} {
        set h [expr {[lindex $::cutsize $l] / 2.0}]
        if {$l == 1} {
            lassign [expr {$dir eq "h" ? {0.15 0.11} : {0.11 0.15}}] ax ay
        } else {
            set ax [expr {$l == 5 ? 0.41 : 0.195}]
            set ay $ax
        }
        set b [expr {$l == 5 ? 0.82 : 0.195}]
        if {!($bare && $l == $lo)} {
            rect [lindex $::metal $l] [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
        }
        rect [lindex $::metal [expr {$l + 1}]] [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
        rect [lindex $::cut $l] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# a via from a column's Metal2 stripe to a Metal3 line 0.2 um wide, for columns 0.51 um apart
proc colvia {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the centre of a guard ring's contact strip at a corner (ll lr ul ur) of a placed device
proc corner {inst which} {
    lassign [bb $inst] x1 y1 x2 y2
    set x [expr {[string index $which 1] eq "l" ? $x1 + 0.46 : $x2 - 0.46}]
    set y [expr {[string index $which 0] eq "l" ? $y1 + 0.46 : $y2 - 0.46}]
    return [list $x $y]
}

# a port label on metal level LEVEL over a square of side S at (x, y)
proc port_label {name level x y idx {s 0.3}} {
    set h [expr {$s / 2.0}]
    set layer [lindex $::metal $level]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box values [snap [expr {$x - $h}]] [snap [expr {$y - $h}]] [snap [expr {$x + $h}]] [snap [expr {$y + $h}]]
    label $name FreeSans 0.1 0 0 0 center $layer
    select area label
    port make $idx
    select clear
}

# Magic's own DRC count of the cell in the edit window, for the script's log
proc drc_report {} {
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    puts "magic drc errors: $n"
    if {$n > 0} { foreach w [drc listall why] { puts "  $w" } }
    select clear
}
