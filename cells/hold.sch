v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold, P side} 60 -160 0 0 0.3 0.3 {}
T {hold, N side} 60 240 0 0 0.3 0.3 {}
T {100 fF: the next stage's load sets the settling;
share 0.84, kT/C 0.2 mV} 20 50 0 0 0.2 0.2 {}
T {6 um as two fingers around one drain: half the
resistance of 3 um for the same junction on G,
because the clamp takes the next sample's tracking current} 240 50 0 0 0.2 0.2 {}
T {6 x 5 um, L 0.2 um: gm/Id 12 at 125 uA,
L 0.2 gives 98.6 % settled in 1.5 ns at gain 0.89; bulk on source (own n-well)} 440 50 0 0 0.2 0.2 {}
T {25 x 2.75 um, L 0.5 um: 125 uA, Vdsat 0.13 V for
headroom at 1.08 V; 100 uA left the signal 2 % short
of the replica on a half-scale step at stage 6} 660 50 0 0 0.2 0.2 {}
T {2.75/0.5 um diode: 5 uA line,
ratio 25 to each source} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=1.02p ps=13.36u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=VCMH}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.2u w=5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=GP}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l10 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3 l=0.5u w=2.75u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X
as=0.935p ad=0.935p ps=6.18u pd=6.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.5u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.935p ad=0.935p ps=6.18u pd=6.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l17 lab=IB}
C {lab_pin.sym} 920 0 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C2 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 100 430 0 0 {name=l22 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=1.02p ps=13.36u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=GN}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=RST}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=VCMH}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M5 l=0.2u w=5u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 370 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 480 400 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 520 430 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l30 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M6 l=0.5u w=2.75u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X
as=0.935p ad=0.935p ps=6.18u pd=6.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 680 400 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 720 430 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 720 400 0 1 {name=l34 lab=VDDA}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=RST}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=VCMH}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=IB}
