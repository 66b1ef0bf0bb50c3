source [file join [file dirname [info script]] place.tcl]
load hold

# hold capacitors
# one row A B B A of two units a side, A on the positive side, so both sides share one centroid
set cw 4.08
set cl 8.16
set pitch [expr {$cw + 2.3}]
set xa [expr {1.5 * $pitch}]
set xb [expr {0.5 * $pitch}]
foreach x [list -$xa -$xb $xb $xa] i {1 2 3 4} {
    dev c$i cap_cmim $x 0 w $cw l $cl
}
set left [expr {min(-12.6, -$xa - $cw - 1.7)}]
set right 16.6
set base [expr {-$cl / 2 - 0.6}]

# switches
# resets to VCMH on both sides and the cross pair between them, each in its own p+ ring
set ysw [expr {$base - 5.8}]
dev m1 sg13_lv_nmos -6.6 $ysw w 2 l 0.13 nf 2 guard 1 conn_gates 1
dev m8 sg13_lv_nmos -1.8 $ysw w 1.5 l 0.13 nf 2 guard 1 conn_gates 1
dev m9 sg13_lv_nmos 1.8 $ysw w 1.5 l 0.13 nf 2 guard 1 conn_gates 1
dev m4 sg13_lv_nmos 6.6 $ysw w 2 l 0.13 nf 2 guard 1 conn_gates 1

# followers, each in its own n-well tied to its source
set yfo [expr {$ysw - 9.1}]
dev m2 sg13_lv_pmos -4.4 $yfo w 5 l 0.2 nf 6 guard 1 conn_gates 1
dev m5 sg13_lv_pmos 4.4 $yfo w 5 l 0.2 nf 6 guard 1 conn_gates 1

# current sources
# one row of 26 fingers in a VDDA well, drains A B B A A B | B A A B B A, a dummy finger at each end
set ycs [expr {$yfo - 8.5}]
# (the rings carry metal only over their contacts and none along the top, where the gate strips leave)
dev m3 sg13_lv_pmos 0 $ycs w 3.125 l 0.5 nf 26 guard 1 conn_gates 0 viagate 0 gtc 0 full_metal 0
dev m7 sg13_lv_pmos 14.5 $ycs w 1.5 l 0.5 nf 1 guard 1 conn_gates 1 viagate 0 gtc 0 full_metal 0

# held nodes
# The switch row turns into itself under a half turn with GP and GN exchanged: GP on a Metal4 line
# above it and GN below, RST on a Metal2 line outside each. A difference of 0.17 fF between the RST
# couplings of the two gates was 2 to 7 % of the signal at stages 3 and 4 with an alternating input.
set ydrop [expr {$base - 1.02}]
set ygp [expr {$ysw + 2.6}]
set ygn [expr {$ysw - 2.6}]
set yrt [expr {$ysw + 3.6}]
set yrb [expr {$ysw - 3.6}]
set ytop [expr {-$cl / 2 + 0.2}]
foreach x [list -$xa $xa] {
    wire 6 1.64 $x $ytop $x $ydrop
    via 4 6 $x $ydrop
    wire 4 0.3 $x $ydrop $x $ygp
}

# GN drops pass the upper RST line and GP on Metal5, far above both
foreach x [list [expr {-$xb - 0.4}] [expr {$xb + 0.4}]] {
    wire 6 1.64 $x $ytop $x $ydrop
    via 5 6 $x $ydrop
    wire 5 0.3 $x $ydrop $x $ygn
    via 4 5 $x $ygn
}
wire 4 0.3 -$xa $ygp $xa $ygp
wire 4 0.3 -$xa $ygn $xa $ygn

# switch columns: GP leaves from the top of its column, GN from the bottom
proc riser {x y ybar} {
    colvia $x $y
    wire 3 0.2 $x $y $x $ybar
    via 3 4 $x $ybar
}
lassign [cols m1] a b c
riser $b [expr {$ysw + 0.65}] $ygp
lassign [cols m4] a b c
riser $b [expr {$ysw - 0.65}] $ygn
lassign [cols m8] a b c
riser $a [expr {$ysw + 0.4}] $ygp
riser $c [expr {$ysw + 0.4}] $ygp
riser $b [expr {$ysw - 0.4}] $ygn
lassign [cols m9] a b c
riser $a [expr {$ysw - 0.4}] $ygn
riser $c [expr {$ysw - 0.4}] $ygn
riser $b [expr {$ysw + 0.4}] $ygp

# RST
# both gate pads of every switch, the left pair's left fingers and the right pair's right fingers,
# joined through the middle of the row and out between the followers on a line under both
foreach d {m1 m8 m9 m4} side {-1 -1 1 1} {
    set gx [expr {[lindex $::origin($d) 0] + $side * 0.255}]
    set gy [expr {[lindex [pin $d G] 1] - $ysw}]
    wire 2 0.2 $gx [expr {$ysw + $gy}] $gx $yrt
    wire 2 0.2 $gx [expr {$ysw - $gy}] $gx $yrb
}
wire 2 0.3 -6.855 $yrt 6.855 $yrt
wire 2 0.3 -6.855 $yrb 6.855 $yrb
set yrst [expr {$yfo - 4.2}]
wire 2 0.3 0 $yrt 0 $yrst
wire 2 0.3 $left $yrst $right $yrst

# a GP stub over the upper RST line makes up the RST coupling that GN takes below the row
set lbal 2.95
via 3 4 -4.6 $ygp
wire 3 0.2 -4.6 $ygp -4.6 $yrt [expr {-4.6 + $lbal}] $yrt

# VCMH
# one Metal4 line along the middle of the switch row, over the columns of both held nodes alike,
# onto the outer columns of each reset switch
foreach d {m1 m4} {
    lassign [cols $d] a b c
    foreach x [list $a $c] {
        colvia $x $ysw
        via 3 4 $x $ysw
    }
}
wire 4 0.3 $left $ysw $right $ysw

# the GN drops cross the VCMH line on Metal5; two GP stubs cross it alike
foreach x [list [expr {1.0 - $xa}] [expr {$xa - 1.0}]] {
    via 4 5 $x $ygp
    wire 5 0.3 $x $ygp $x [expr {$ysw - 0.35}]
}

# VSS
# follower drains on one Metal3 line, every switch ring down to it from a lower corner
set yvss [expr {$yfo + 1.5}]
foreach d {m2 m5} {
    foreach x [sd $d D] { colvia $x $yvss }
}
foreach {d c} {m1 ll m8 lr m9 ll m4 lr} {
    lassign [corner $d $c] x y
    via 1 3 $x $y
    wire 3 0.2 $x $y $x $yvss
}
wire 3 0.3 $left $yvss [lindex [corner m4 lr] 0] $yvss

# follower gates
# GP down the left edge on Metal3, across on Metal4 to the inner gate pad; GN mirrored, with a dummy
# riser up to the GP line so that both gates carry the same wire
set yg [lindex [pin m2 G] 1]
foreach d {m2 m5} x [list -$xa $xa] y [list $ygp $ygn] s {-1 1} {
    set gx [expr {[lindex $::origin($d) 0] - $s * 0.29}]
    via 3 4 $x $y
    wire 3 0.3 $x $ygp $x $yg
    via 3 4 $x $yg
    wire 4 0.3 $x $yg $gx $yg
    via 2 4 $gx $yg h 1
}

# follower outputs
# sources on Metal3 below the middle, the n-well ring tied to them, out to the edge
set yout [expr {$yfo - 1.5}]
foreach d {m2 m5} c {ll lr} edge [list $left $right] far {end 0} {
    foreach x [sd $d S] { colvia $x $yout }
    lassign [corner $d $c] rx ry
    via 1 3 $rx $yout v
    wire 3 0.3 $edge $yout [lindex [sd $d S] $far] $yout
}

# current source drains
set ydd [expr {$ycs + 1.2}]
set yop $ycs
set yon [expr {$ycs - 1.2}]
set xs [cols m3]
set i 0
foreach x $xs {
    if {$i % 2 == 1 || $i == 0 || $i == 26} {
        colvia $x $ydd
    } elseif {[lsearch {2 8 10 16 18 24} $i] >= 0} {
        colvia $x $yop
    } else {
        colvia $x $yon
    }
    incr i
}
wire 3 0.3 [lindex $xs 0] $ydd [lindex $xs end] $ydd
wire 3 0.3 [lindex $xs 2] $yop [lindex $xs 24] $yop
wire 3 0.3 [lindex $xs 2] $yon [lindex $xs 24] $yon

# follower sources down to their current sources on Metal4
foreach x {-3.24 3.24} y [list $yop $yon] {
    via 3 4 $x $yout
    wire 4 0.3 $x $yout $x $y
    via 3 4 $x $y
}

# IB
# mirror drain and every gate strip on one Metal3 line above the row
set yib [expr {$ycs + 3.6}]
# active gates joined at both ends of their fingers, the dummies' gates tied to the ring
set gs [lindex [pin m3 G0] 1]
set gb [expr {2 * $ycs - $gs}]
rect metal1 -10.35 [expr {$gs - 0.08}] 10.35 [expr {$gs + 0.08}]
rect metal1 -10.35 [expr {$gb - 0.08}] 10.35 [expr {$gb + 0.08}]
foreach s {-1 1} {
    rect metal1 [expr {$s * 12.03}] [expr {$gs - 0.08}] [expr {$s * 10.77}] [expr {$gs + 0.08}]
    rect metal1 [expr {$s * 11.23}] [expr {$ycs - 2.235}] [expr {$s * 10.77}] [expr {$gb + 0.08}]
}
wire 1 0.2 0.44 $gs 0.44 $yib
via 1 3 0.44 $yib
lassign [pin m7 G] gx gy
wire 1 0.2 $gx $gy $gx $yib
via 1 3 $gx $yib
lassign [pin m7 D] dx dy
colvia $dx [expr {$ycs + 0.55}]
wire 3 0.2 $dx [expr {$ycs + 0.55}] $dx $yib
rect metal3 [expr {$dx - 0.1}] [expr {$yib - 0.195}] $gx [expr {$yib - 0.15}]
wire 3 0.3 0.44 $yib $right $yib

# VDDA
# one Metal4 line along the bottom edge, the wells' rings and the sources down to it
set yvdd [expr {$ycs - 3.2}]
foreach x [list [lindex $xs 1] [lindex $xs 25]] {
    via 3 4 $x $ydd
    wire 4 0.3 $x $ydd $x $yvdd
}
foreach {d c dy} {m3 ll 0 m3 lr 0 m7 lr 0.4} {
    set x [lindex [corner $d $c] 0]
    set y [expr {$ycs + $dy}]
    via 1 4 $x $y v
    wire 4 0.3 $x $y $x $yvdd
}
lassign [pin m7 S] sx sy
colvia $sx [expr {$ycs - 0.4}]
wire 3 0.2 $sx [expr {$ycs - 0.4}] [expr {$sx + 1.4}] [expr {$ycs - 0.4}]
via 3 4 [expr {$sx + 1.4}] [expr {$ycs - 0.4}]
wire 4 0.3 [expr {$sx + 1.4}] [expr {$ycs - 0.4}] [expr {$sx + 1.4}] $yvdd
wire 4 0.3 $left $yvdd $right $yvdd

# inputs
# A bottom plates joined on Metal5 above the row, the B plates merged and out on Metal4
# (Via4 stays 0.81 um from the MIM, so the B plates reach it on a Metal5 tab)
set yin [expr {$cl / 2 + 1.72}]
set ytab [expr {$cl / 2 + 0.82}]
foreach x [list -$xa $xa] { wire 5 0.6 $x [expr {$cl / 2 + 0.42}] $x $yin }
wire 5 0.6 -$xa $yin $xa $yin
# (the A plates carry as much Metal5 beyond their outer edges as the merged B plates carry between
# them, so that each top plate sees the same Metal5 of its own bottom plate)
set xm [expr {$xb - $cw / 2 - 0.5}]
rect metal5 -$xm [expr {-$cl / 2 - 0.6}] $xm [expr {$cl / 2 + 0.6}]
set xo [expr {$xa + $cw / 2 + 0.6}]
set xstrip 1.5
rect metal5 [expr {-$xo - $xstrip}] [expr {-$cl / 2 - 0.6}] [expr {-$xo + 0.1}] [expr {$cl / 2 + 0.6}]
rect metal5 [expr {$xo - 0.1}] [expr {-$cl / 2 - 0.6}] [expr {$xo + $xstrip}] [expr {$cl / 2 + 0.6}]
rect metal5 -0.3 [expr {-$cl / 2 - 0.6}] 0.3 [expr {$ytab + 0.1}]
via 4 5 0 $ytab
wire 4 0.3 0 $ytab 0 [expr {$yin + 1.2}]

# ports
port_label INP 5 -5.6 $yin 3 0.6
port_label INN 4 0 [expr {$yin + 1.2}] 4
port_label OUTP 3 $left $yout 5
port_label OUTN 3 $right $yout 6
port_label RST 2 $left $yrst 7
port_label VCMH 4 $left $ysw 8
port_label IB 3 $right $yib 9
port_label VDDA 4 $left $yvdd 1
port_label VSS 3 $left $yvss 2

drc_report
gds write hold.gds
puts "layout written"
quit -noprompt
