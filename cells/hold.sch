v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold, P side} 60 -160 0 0 0.3 0.3 {}
T {hold, N side} 60 240 0 0 0.3 0.3 {}
T {100 fF as two 4.08 x 8.16 um units in one A B B A row:
the next stage's load sets the settling; share 0.84,
kT/C 0.2 mV. The drawn gate wiring takes the share lower} 20 50 0 0 0.2 0.2 {}
T {4 um as two fingers around one drain: the gate-to-gate
switches carry the differential current, so the clamps
hold the common mode. 6 um left the gain at 0.778 at ff} 240 50 0 0 0.2 0.2 {}
T {30/0.2 um, 6 fingers around 3 drains: gm/Id 12 at 125 uA,
and the shared drains halve the junction from VSS to the
output's own n-well. 24 um gained 1 % of gain at ff but
lost 0.07 % on the alternating input} 440 50 0 0 0.2 0.2 {}
T {37.5/0.5 um in 12 fingers sharing drains: 125 uA at
Vdsat 0.18 V. 25 separate fingers of 2.75 um put 50 fF of
junction and overlap on the output, 1.2 % on the
alternating input at ss -40 C} 660 50 0 0 0.2 0.2 {}
T {1.5/0.5 um diode: 5 uA line,
ratio 25 to each source} 880 50 0 0 0.2 0.2 {}
T {2 x 3 um between the gates, two fingers each, mirrored
so that both gates carry the same junction. The next
sample's current through the hold capacitors is
differential and sees a third of the clamps' resistance} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=4.08u l=8.16u m=2 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=GP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=5.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=VCMH}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.2u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=5.7p ps=26.16u pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=GP}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l10 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3 l=0.5u w=37.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.14p ad=7.14p ps=42.12u pd=42.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 720 30 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l17 lab=IB}
C {lab_pin.sym} 920 0 0 1 {name=l18 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C2 model=cap_cmim w=4.08u l=8.16u m=2 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 100 430 0 0 {name=l22 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=5.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=GN}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=RST}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=VCMH}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M5 l=0.2u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=5.7p ps=26.16u pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 370 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 480 400 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 520 430 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l30 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=M6 l=0.5u w=37.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.14p ad=7.14p ps=42.12u pd=42.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 680 400 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 720 430 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 720 400 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=0.57p ps=4.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 1 {name=l19 lab=GP}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=RST}
C {lab_pin.sym} 1120 30 0 1 {name=l35 lab=GN}
C {lab_pin.sym} 1120 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=0.57p ps=4.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 370 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 1080 400 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 1120 430 0 1 {name=l39 lab=GP}
C {lab_pin.sym} 1120 400 0 1 {name=l40 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=RST}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=VCMH}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=IB}
