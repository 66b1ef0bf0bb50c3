source [file join [file dirname [info script]] place.tcl]

# the middle of a MOS device and the x of its columns, for one finger too (its terminals are D and S)
proc middle {inst} {
    if {[dict get $::params($inst) nf] > 1} { return [ymid $inst] }
    return [lindex [pin $inst D] 1]
}
proc columns {inst} {
    if {[dict get $::params($inst) nf] > 1} { return [cols $inst] }
    return [list [lindex [pin $inst D] 0] [lindex [pin $inst S] 0]]
}

# y of the gate strip of a MOS device on its top (side 1) or bottom (side -1)
proc gate {inst side} {
    set w [dict get $::params($inst) w]
    return [expr {[middle $inst] + $side * ($w / 2.0 + 0.22)}]
}

# x of gate finger i
proc fingerx {inst i} {
    set xs [cols $inst]
    return [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
}

# a gate contact: metal1 from the gate strip out to a via stack from metal1 to HI at x, clear of the
# metal2 of the columns
proc gatevia {inst side x {hi 2} {y ""}} {
    set w [dict get $::params($inst) w]
    if {$y eq ""} { set y [expr {[middle $inst] + $side * ($w / 2.0 + 0.55)}] }
    rect metal1 [expr {$x - 0.195}] [gate $inst $side] [expr {$x + 0.195}] $y
    via 1 $hi $x $y
    return $y
}

# an unused gate strip grown outwards to the least area of metal1
proc pad {inst side} {
    set xs [columns $inst]
    set y [gate $inst $side]
    rect metal1 [lindex $xs 0] [expr {$y - $side * 0.08}] [lindex $xs end] [expr {$y + $side * 0.3}]
}

# a tap ring of p+ (psd) or n+ (nsd) diffusion with metal1, on the centre line x1 y1 x2 y2
proc tapring {diff x1 y1 x2 y2} {
    set cont [dict get {psd psc nsd nsc} $diff]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
        rect metal1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $cont [expr {$a + 0.3}] [expr {$b - 0.08}] [expr {$c - 0.3}] [expr {$d + 0.08}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $cont [expr {$a - 0.08}] [expr {$b + 0.3}] [expr {$c + 0.08}] [expr {$d - 0.3}]
    }
}

# a straight tap of p+ or n+ diffusion with metal1 from x1 y1 to x2 y2
proc tap {diff x1 y1 x2 y2} {
    set cont [dict get {psd psc nsd nsc} $diff]
    rect $diff [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $cont [expr {$x1 - 0.1}] [expr {$y1 - 0.08}] [expr {$x2 + 0.1}] [expr {$y2 + 0.08}]
    } else {
        rect $cont [expr {$x1 - 0.08}] [expr {$y1 - 0.1}] [expr {$x2 + 0.08}] [expr {$y2 + 0.1}]
    }
}

# a dummy finger g of a row: its gate strip joined to its outer column c on the side given
proc tie {row side g c} {
    set w [dict get $::params($row) w]
    set y [gate $row $side]
    set xc [lindex [cols $row] $c]
    set xg [fingerx $row $g]
    set ye [expr {[ymid $row] + $side * ($w / 2.0 - 0.1)}]
    rect metal1 [expr {$xc - 0.15}] $ye [expr {$xc + 0.15}] [expr {$y + $side * 0.08}]
    rect metal1 $xc [expr {$y - 0.08}] [expr {$xg + ($g < $c ? -0.13 : 0.13)}] [expr {$y + 0.08}]
}

# the gate strip of fingers i0 to i1 of a row, on the side given
proc fingers {row side i0 i1} {
    set y [gate $row $side]
    rect metal1 [expr {[fingerx $row $i0] - 0.13}] [expr {$y - 0.08}] [expr {[fingerx $row $i1] + 0.13}] [expr {$y + 0.08}]
}

# a one-finger device of kind n or p, width w and length l, with its diffusion's top (align 1) or
# bottom (align -1) at y
proc mos {inst kind x y w l align} {
    set ym [expr {$y - $align * $w / 2.0}]
    dev $inst sg13_lv_${kind}mos $x $ym w $w l $l nf 1 guard 0 conn_gates 1 viagate 0
}

# the inner and outer column of a device on either side of the axis
proc inner {inst} {
    lassign [columns $inst] a b
    return [expr {abs($a) < abs($b) ? $a : $b}]
}
proc outer {inst} {
    lassign [columns $inst] a b
    return [expr {abs($a) < abs($b) ? $b : $a}]
}

# magic writes rppd without EXTBlock (111/0), which the kit's decks need over the resistor, so it is
# added to the GDS afterwards over each box x1 y1 x2 y2 (the resistor's frame, grown to its pSD)
proc extblock {gds boxes} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
layer = layout.layer(111, 0)
v = [float(a) for a in sys.argv[2:]]
for i in range(0, len(v), 4):
    top.shapes(layer).insert(db.DBox(v[i] - 0.18, v[i + 1] - 0.18, v[i + 2] + 0.18, v[i + 3] + 0.18))
layout.write(sys.argv[1])
}
    exec $python -c $code $gds {*}$boxes
}

load comparator

# input pair
# two rows of ten 5.5 um fingers, ABBA over BAAB in pairs of fingers around a drain, with a dummy
# finger at each end; A is XM7 (GP, DP), B is XM8 (GN, DN). The block is symmetric under a half
# turn that exchanges A and B, so GP and GN each take one outer and one inner bus.
set pair {w 5.5 l 0.16 nf 10 guard 0 conn_gates 0 viagate 0}
dev pa sg13_lv_pmos 0 3.7 {*}$pair
dev pb sg13_lv_pmos 0 -3.7 {*}$pair

# dummy gates tied to their outer column
foreach row {pa pb} {
    foreach side {1 -1} {
        tie $row $side 0 0
        tie $row $side 9 10
    }
}

# gate strips: each group of fingers joined on both ends, contacted on one
foreach side {1 -1} {
    foreach {i0 i1} {1 2 3 6 7 8} {
        fingers pa $side $i0 $i1
        fingers pb $side $i0 $i1
    }
}
foreach {i0 i1} {1 2 7 8} {
    set x [expr {([fingerx pa $i0] + [fingerx pa $i1]) / 2.0}]
    gatevia pa 1 $x
    gatevia pb -1 $x
}
foreach x [list [expr {([fingerx pa 3] + [fingerx pa 4]) / 2.0}] [expr {([fingerx pa 5] + [fingerx pa 6]) / 2.0}]] {
    gatevia pa -1 $x
    gatevia pb 1 $x
}

# gate buses on metal2, GP on the left strap and GN on the right
set yg [expr {3.7 + 3.3}]
wire 2 0.3 -3.3 -0.4 -3.3 $yg 1.82 $yg
wire 2 0.3 -3.3 -0.4 2.7 -0.4
wire 2 0.3 3.3 0.4 3.3 -$yg -1.82 -$yg
wire 2 0.3 3.3 0.4 -2.7 0.4
via 2 3 -3.3 0
via 2 3 3.3 0
rect metal2 -3.495 -0.4 -3.105 0
rect metal2 3.105 0 3.495 0.4

# drain and source columns to metal3: DP above, PT in the middle, DN below in both rows
foreach row {pa pb} nets {{PT PT DP PT DN PT DN PT DP PT PT} {PT PT DN PT DP PT DP PT DN PT PT}} {
    set ym [ymid $row]
    set xs [cols $row]
    foreach net $nets x $xs {
        set y [dict get [list DP [expr {$ym + 1.6}] PT $ym DN [expr {$ym - 1.6}]] $net]
        via 2 3 $x $y
    }
    rect metal2 [lindex $xs 0] [expr {$ym - 0.195}] [lindex $xs 1] [expr {$ym + 0.195}]
    rect metal2 [lindex $xs 9] [expr {$ym - 0.195}] [lindex $xs 10] [expr {$ym + 0.195}]
    wire 3 0.4 -4.0 $ym 4.0 $ym
}
set xs [cols pa]
wire 3 0.4 -4.0 5.3 [lindex $xs 8] 5.3
wire 3 0.4 [lindex $xs 4] 2.1 4.0 2.1
wire 3 0.4 -4.0 -2.1 [lindex $xs 6] -2.1
wire 3 0.4 [lindex $xs 2] -5.3 4.0 -5.3

# drain straps on metal4
wire 4 0.4 -4.0 -2.1 -4.0 5.3
wire 4 0.4 4.0 2.1 4.0 -5.3
foreach {x y} {-4.0 -2.1 -4.0 5.3 4.0 2.1 4.0 -5.3} { via 3 4 $x $y }

# n-well tied to PT by its own ring
rect nwell -4.5 -8.15 4.5 8.15
tapring nsd -4.0 -7.65 4.0 7.65
foreach {x y} {-4.0 3.7 4.0 3.7 -4.0 -3.7 4.0 -3.7} { via 1 3 $x $y }

# Miller caps over the pair: XC1 from DP to GN on the left, XC2 from DN to GP on the right
dev c1 cap_cmim -2.53 0 w 3.6 l 3.6
dev c2 cap_cmim 2.53 0 w 3.6 l 3.6
foreach x {-2.53 2.53} y {0.4 -0.4} {
    via 2 4 $x $y
    wire 4 0.4 $x $y $x 3.1
    via 4 6 $x 3.1
    rect metal6 [expr {$x - 0.82}] 1.5 [expr {$x + 0.82}] 2.4
}
# via4 keeps 0.81 um from the MIM, outside the bottom plate, so each plate takes a tab of Metal5
via 4 5 -4.0 2.75
via 4 5 4.0 -2.75
rect metal5 -4.195 2.3 -3.805 2.75
rect metal5 3.805 -2.75 4.195 -2.3

# loads
dev r1 rppd -6.0 0 w 1 l 18 bar 0 guard 0
dev r2 rppd 6.0 0 w 1 l 18 bar 0 guard 0
set rtop [lindex [pin r1 R1] 1]
foreach x {-6.0 6.0} s {-1 1} {
    via 2 3 $x $rtop
    wire 3 0.3 $x $rtop [expr {$s * 4.0}] $rtop
    via 3 4 [expr {$s * 4.0}] $rtop
}

# sinks and their diode
dev m5 sg13_lv_nmos -3.2 10.0 w 2.3 l 2 nf 1 guard 0 conn_gates 1 viagate 0
dev m4 sg13_lv_nmos 0 10.0 w 1 l 2 nf 1 guard 0 conn_gates 1 viagate 0
dev m6 sg13_lv_nmos 3.2 10.0 w 2.3 l 2 nf 1 guard 0 conn_gates 1 viagate 0
foreach {x y} {-4.0 5.3 4.0 -5.3} xd [list [lindex [pin m5 D] 0] [lindex [pin m6 S] 0]] {
    wire 4 0.4 $x $y $x 10.0 $xd 10.0
    via 2 4 $xd 10.0
}
wire 1 0.3 -3.2 11.8 3.2 11.8
foreach m {m5 m4 m6} { lassign [pin $m G] x y ; wire 1 0.3 $x $y $x 11.8 }
lassign [pin m4 D] x y
rect metal1 [expr {$x - 0.15}] [expr {$y + 0.3}] [expr {$x + 0.15}] [expr {[gate m4 1] + 0.08}]
foreach x [list [lindex [pin m5 S] 0] [lindex [pin m4 S] 0] [lindex [pin m6 D] 0]] {
    wire 2 0.2 $x 10.0 $x 12.4
    via 1 2 $x 12.4
}

# tail mirror: XM3 and fourteen fingers of XM2 in the lower row, fourteen of XM2 and the diode XM1 in
# the upper one, each track of a row on metal3: VDDA above, PT below
set unit {w 2 l 0.5 nf 15 guard 0 conn_gates 1 viagate 0}
dev ba sg13_lv_pmos 0 15.4 {*}$unit
dev bb sg13_lv_pmos 0 18.6 {*}$unit
foreach row {ba bb} first {NB VDDA} {
    set ym [ymid $row]
    set i 0
    foreach x [cols $row] {
        set net [expr {$i % 2 == ($first eq "NB") ? "VDDA" : "PT"}]
        if {$i == 0 && $first eq "NB"} { set net NB }
        if {$i == 15 && $first eq "VDDA"} { set net IB }
        if {$net eq "VDDA"} { via 2 3 $x [expr {$ym + 0.45}] }
        if {$net eq "PT"} { via 2 3 $x [expr {$ym - 0.45}] }
        incr i
    }
    wire 3 0.4 -7.6 [expr {$ym + 0.45}] 7.6 [expr {$ym + 0.45}]
    via 3 4 0 [expr {$ym - 0.45}]
    foreach x {-7.6 7.6} { via 1 3 $x [expr {$ym + 0.45}] }
}
set xs [cols ba]
wire 3 0.4 [lindex $xs 2] 14.95 [lindex $xs 14] 14.95
set xs [cols bb]
wire 3 0.4 [lindex $xs 1] 18.15 [lindex $xs 13] 18.15
wire 4 0.6 0 -3.7 0 18.15
foreach y {-3.7 3.7} { via 3 4 0 $y }
foreach x [list [fingerx ba 0] 0 [fingerx ba 14]] { rect metal1 [expr {$x - 0.15}] [gate ba 1] [expr {$x + 0.15}] [gate bb -1] }
tie bb 1 14 15
rect nwell -8.1 13.05 8.1 20.95
tapring nsd -7.6 13.55 7.6 20.45

# NB down to the sinks, IB out to the right
set xnb [lindex [cols ba] 0]
via 2 3 $xnb 14.95
wire 3 0.3 $xnb 14.95 $xnb 11.8
via 1 3 $xnb 11.8
wire 1 0.3 $xnb 11.8 -3.2 11.8
set xib [lindex [cols bb] 15]
via 2 3 $xib 18.15

# hold switches
dev m46 sg13_lv_nmos -2.0 -10.0 w 2 l 0.13 nf 1 guard 0 conn_gates 1 viagate 0
dev m47 sg13_lv_nmos 2.0 -10.0 w 2 l 0.13 nf 1 guard 0 conn_gates 1 viagate 0
foreach s {-1 1} m {m46 m47} {
    set xg [lindex [columns $m] [expr {$s < 0 ? 0 : 1}]]
    wire 3 0.3 [expr {$s * 3.3}] 0 [expr {$s * 4.9}] 0 [expr {$s * 4.9}] -9.5 $xg -9.5
    via 2 3 $xg -9.5
}
set y [gate m46 -1]
rect metal1 [lindex [columns m46] 1] [expr {$y - 0.08}] [lindex [columns m47] 0] [expr {$y + 0.08}]
pad m46 1
pad m47 1

# latch NMOS, tops at 30.6
foreach {left right x w l} {m16 m17 1.4 8 0.35  m20 m21 2.8 1 0.13} {
    mos $left n -$x 30.6 $w $l 1
    mos $right n $x 30.6 $w $l 1
}
mos m40 n 0 30.6 6 0.13 1
mos m10 n -4.2 30.6 4 0.13 1
mos m43 n 4.2 30.6 1 0.13 1

# latch PMOS, bottoms at 34.1
foreach {left right x w} {m12 m13 1.6 8  m44 m45 3.2 10  m14 m15 4.8 3} {
    mos $left p -$x 34.1 $w 0.13 -1
    mos $right p $x 34.1 $w 0.13 -1
}
mos m11 p 0 34.1 4 0.13 -1
mos m9 p -6.4 34.1 4 0.13 -1
mos m42 p 6.4 34.1 2 0.13 -1

# gate tracks between the rows on metal2: CKB, LN, LP
set t1 31.75
set t2 32.35
set t3 32.95
set ygate 33.55
foreach m {m20 m21 m43} { gatevia $m 1 [lindex [pin $m G] 0] 2 $t1 }
foreach m {m11 m42} { gatevia $m -1 [lindex [pin $m G] 0] 2 $t1 }
gatevia m16 1 -1.4 2 $t2
gatevia m14 -1 -4.8 2 $t2
gatevia m17 1 1.4 2 $t3
gatevia m15 -1 4.8 2 $t3
wire 2 0.3 -5.3 $t1 6.4 $t1
wire 2 0.3 -4.8 $t2 3.6 $t2
wire 2 0.3 -3.6 $t3 4.8 $t3
foreach m {m40 m10 m12 m13 m44 m45 m14 m15 m11 m9 m42} { pad $m 1 }
foreach m {m16 m17 m20 m21 m43} { pad $m -1 }

# LS, VSS and the latch nodes in the NMOS row
via 2 3 [lindex [columns m40] 0] 25.6
foreach m {m16 m17} { via 2 3 [inner $m] 25.6 }
wire 3 0.3 [inner m16] 25.6 [inner m17] 25.6
foreach m {m20 m21 m43} {
    set x [expr {$m eq "m43" ? [inner $m] : [outer $m]}]
    wire 2 0.2 $x 30.1 $x 28.8
}
foreach x [list [outer m20] [outer m21] [inner m43] [inner m10] [lindex [columns m40] 1]] { via 2 3 $x 28.8 }
wire 3 0.4 -8.8 28.8 8.8 28.8
foreach x {-8.8 8.8} { via 1 3 $x 28.8 }

# LP and LN up to the PMOS row and the output stage on metal4
foreach s {-1 1} m {m16 m17} {
    via 2 3 [outer $m] 23.3
    wire 3 0.3 [outer $m] 23.3 [expr {$s * 3.6}] 23.3
    via 3 4 [expr {$s * 3.6}] 23.3
    wire 4 0.3 [expr {$s * 3.6}] 23.3 [expr {$s * 3.6}] 50.25
    via 2 4 [expr {$s * 3.6}] [expr {$s < 0 ? $t3 : $t2}]
    via 3 4 [expr {$s * 3.6}] 34.8
    via 2 4 [expr {$s * 3.6}] 50.25
}

# PMOS row: LT, LP, LN at 34.8, VDDA at 35.7
foreach m {m11 m12 m13} { via 2 3 [expr {$m eq "m11" ? [lindex [columns $m] 0] : [inner $m]}] 34.8 }
wire 3 0.3 [inner m12] 34.8 [inner m13] 34.8
foreach s {-1 1} a {m14 m15} b {m44 m45} {
    via 2 3 [inner $a] 34.8
    via 2 3 [outer $b] 34.8
    wire 3 0.3 [inner $a] 34.8 [outer $b] 34.8
}
foreach x [list [outer m9] [outer m14] [inner m44] [lindex [columns m11] 1] [inner m45] [outer m15] [outer m42]] {
    via 2 3 $x 35.7
}
wire 3 0.4 -8.0 35.7 8.0 35.7

# XP and XN: latch input drains, reset devices and the gates of XM44, XM45 on metal4
foreach s {-1 1} n {m20 m21} d {m12 m13} g {m44 m45} {
    set xn [inner $n]
    via 2 4 $xn 30.1
    wire 4 0.3 $xn 30.1 $xn 36.5 [outer $d] 36.5
    via 2 4 [outer $d] 36.5
    set xg [expr {$s * 2.95}]
    gatevia $g -1 $xg 4 $ygate
    wire 4 0.39 $xg $ygate $xn $ygate
}

# DP and DN from the preamplifier to the latch inputs
foreach s {-1 1} m {m12 m13} {
    set x [expr {$s * 4.0}]
    wire 4 0.4 $x 10.0 $x 22.0 [expr {$s * 1.6}] 22.0 [expr {$s * 1.6}] $ygate
    gatevia $m -1 [expr {$s * 1.6}] 4 $ygate
}

# clock: CLK into XM9, XM10; CKB out to the channel; CK2 to the second tail. Both clock outputs
# drop 1.7 um outside the LP and LN risers, and CK2 runs on past the axis under both
gatevia m9 -1 -6.4 4 $ygate
gatevia m10 -1 -4.2 4 26.05
via 2 4 [outer m10] 28.0
via 2 4 [inner m9] 34.8
wire 4 0.3 [inner m9] 34.8 -5.3 34.8 -5.3 28.0 [outer m10] 28.0
via 2 4 -5.3 $t1
via 2 4 [outer m43] 30.1
via 2 4 [inner m42] 34.8
wire 4 0.3 [inner m42] 34.8 5.1 34.8 5.1 24.05
wire 4 0.3 [outer m43] 30.1 5.1 30.1
via 3 4 5.1 24.05
wire 3 0.3 5.1 24.05 -4.4 24.05
gatevia m40 -1 0 3 24.05

# output stage: PMOS tops at 49.4, NMOS bottoms at 52.2, gates joined in between
foreach {left right x wp wn} {m36 m38 0.8 1 0.75  m26 m30 2.4 4 1  m27 m31 4.0 4 1} {
    mos $left p -$x 49.4 $wp 0.13 1
    mos $right p $x 49.4 $wp 0.13 1
}
foreach {left right x w} {m37 m39 0.8 0.75  m28 m32 2.4 1  m29 m33 4.0 1} {
    mos $left n -$x 52.2 $w 0.13 -1
    mos $right n $x 52.2 $w 0.13 -1
}
set ta 50.25
set tb 50.85
set tc 51.45
foreach {p n} {m36 m37 m38 m39 m26 m28 m30 m32 m27 m29 m31 m33} {
    set x [lindex [pin $p G] 0]
    rect metal1 [expr {$x - 0.15}] [gate $p 1] [expr {$x + 0.15}] [gate $n -1]
    pad $p -1
    pad $n 1
}
foreach x {-0.8 -2.4 0.8 2.4} { via 1 2 $x $ta }
via 1 2 -4.0 $tb
via 1 2 4.0 $tc
wire 2 0.3 -3.6 $ta -0.8 $ta
wire 2 0.3 0.8 $ta 3.6 $ta
wire 2 0.3 -4.0 $tb [inner m38] $tb
wire 2 0.3 [inner m36] $tc 4.0 $tc

# XPB, XNB and the outputs on metal3 across the gap
foreach s {-1 1} i {m36 m38} n {m37 m39} p2 {m27 m31} a {m28 m32} b {m29 m33} c {m26 m30} {
    set x [inner $i]
    via 2 3 $x 48.9
    via 2 3 $x [middle $n]
    wire 3 0.3 $x 48.9 $x [middle $n]
    via 2 3 $x [expr {$s < 0 ? $tc : $tb}]
    set xo [outer $p2]
    via 2 3 $xo 48.6
    via 2 3 $xo [middle $b]
    via 2 3 [outer $a] [middle $a]
    wire 3 0.3 $xo 48.6 $xo 55.0
    wire 3 0.3 $xo [middle $b] [outer $a] [middle $a]
    via 2 3 [outer $c] 47.0
    via 2 3 [inner $p2] 47.0
    wire 3 0.3 [outer $c] 47.0 [inner $p2] 47.0
    foreach m [list $i $c] { set x [expr {$m eq $i ? [outer $m] : [inner $m]}] ; wire 2 0.2 $x [middle $m] $x 46.2 ; via 2 3 $x 46.2 }
    foreach m [list $n $a $b] {
        set x [expr {$m eq $n ? [outer $m] : [inner $m]}]
        wire 2 0.2 $x [middle $m] $x 54.3
        via 1 2 $x 54.3
    }
}
wire 3 0.4 -8.0 46.2 8.0 46.2

# wells and taps of the latch
rect nwell -8.1 33.6 8.1 50.0
foreach x {-7.6 7.6} {
    tap nsd $x 34.1 $x 49.4
    foreach y {35.7 46.2} { via 1 3 $x $y }
}
tapring psd -8.8 21.6 8.8 54.3

# substrate ring around the preamplifier, tap between the sinks and the mirror
tapring psd -8.8 -12.2 8.8 21.6
tap psd -8.8 12.4 8.8 12.4
foreach x {-6.0 6.0} { wire 1 0.3 $x [expr {-$rtop}] $x -12.2 }

# HS inverter below the preamplifier
mos m49 n 0 -13.1 1 0.13 1
mos m48 p 0 -15.2 1.5 0.13 1
pad m49 1
pad m48 -1
rect metal1 [lindex [columns m49] 0] [expr {[gate m48 1] - 0.08}] 1.15 [expr {[gate m49 -1] + 0.08}]
via 1 4 0.95 -14.65
set xhs [lindex [columns m48] 0]
wire 2 0.2 $xhs [middle m48] $xhs [gate m46 -1]
via 1 2 $xhs [gate m46 -1]
set x [lindex [columns m49] 1]
wire 2 0.2 $x [middle m49] $x -12.2
via 1 2 $x -12.2
wire 2 0.2 $x [middle m48] $x -17.7
via 1 2 $x -17.7
rect nwell -1.35 -18.2 1.35 -14.85
tap nsd -0.9 -17.7 0.9 -17.7
wire 2 0.3 -8.0 -17.7 8.0 -17.7

# VDDA straps on metal5
foreach x {-8.0 8.0} {
    wire 5 0.6 $x -17.7 $x 46.2
    via 2 5 $x -17.7
    foreach y {15.85 19.05 35.7 46.2} { via 3 5 $x $y }
}
foreach y {15.85 19.05} { wire 3 0.4 -8.0 $y 8.0 $y }

# inputs at the bottom edge, outputs at the top
foreach m {m46 m47} {
    set x [inner $m]
    via 2 3 $x -10.5
    wire 3 0.3 $x -10.5 $x -17.9
}
wire 4 0.3 0.95 -14.65 -9.5 -14.65
wire 4 0.3 -9.5 -17.9 -9.5 $ygate -6.4 $ygate
wire 4 0.3 -9.5 26.05 -4.2 26.05
wire 3 0.3 $xib 18.15 9.5 18.15
via 3 4 9.5 18.15
wire 4 0.3 9.5 18.15 9.5 -17.9
port_label VDDA 5 -8.0 -17.5 1
port_label VSS 1 -8.8 0 2
port_label INP 3 [inner m46] -17.75 3
port_label INN 3 [inner m47] -17.75 4
port_label CLK 4 -9.5 -17.75 5
port_label IB 4 9.5 -17.75 6
port_label OUTP 3 [outer m27] 54.85 7
port_label OUTN 3 [outer m31] 54.85 8

drc_report
gds write comparator.gds
extblock comparator.gds [concat [bb r1] [bb r2]]
puts "layout written"
quit -noprompt
