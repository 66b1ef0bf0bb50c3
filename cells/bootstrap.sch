v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrap: GATE = VIN + VDDA while ON; CB is recharged across VDDA while off, never discharged} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
T {150 fF: 7x the 20 fF on GATE, boost 0.88 VDDA} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=BOT}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=ONB}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=VSS}
T {1 um: BOT to ground in 0.1 ns} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=TOP}
T {1 um: tops up CB in the off phase; well on TOP} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=BOT}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=GATE}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=VSS}
T {2 um: lifts BOT to VIN, 150 fF in 50 ps} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=TOP}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=GATE}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=TOP}
T {2 um: charges GATE in 50 ps; well on TOP} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 270 0 1 {name=l19 lab=X}
C {lab_pin.sym} 280 300 0 0 {name=l20 lab=GATE}
C {lab_pin.sym} 320 330 0 1 {name=l21 lab=BOT}
C {lab_pin.sym} 320 300 0 1 {name=l22 lab=VSS}
T {0.5 um: holds X at VIN so M4 sees VDDA} 340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 1 {name=l23 lab=X}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=ON}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=BOT}
C {lab_pin.sym} 620 300 0 1 {name=l26 lab=VSS}
T {0.3 um: starts M4 from BOT} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 880 300 0 0 {name=l28 lab=ON}
C {lab_pin.sym} 920 330 0 1 {name=l29 lab=X}
C {lab_pin.sym} 920 300 0 1 {name=l30 lab=VDDA}
T {0.5 um: X to VDDA turns M4 off} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=GATE}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=VDDA}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=MID}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=VSS}
T {1 um cascode: keeps VDDA + VIN off M9} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 570 0 1 {name=l35 lab=MID}
C {lab_pin.sym} 280 600 0 0 {name=l36 lab=ONB}
C {lab_pin.sym} 320 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l38 lab=VSS}
T {1 um: GATE low in 60 ps} 340 580 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p39 lab=VDDA}
C {iopin.sym} -300 -280 0 0 {name=p40 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p41 lab=ON}
C {ipin.sym} -300 -240 0 0 {name=p42 lab=ONB}
C {ipin.sym} -300 -220 0 0 {name=p43 lab=VIN}
C {opin.sym} -300 -200 0 0 {name=p44 lab=GATE}
