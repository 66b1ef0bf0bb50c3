v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=CLK}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=IB}
C {opin.sym} -200 -180 0 0 {name=p7 lab=OUTP}
C {opin.sym} -200 -160 0 0 {name=p8 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=IB}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VDDA}
T {2/0.5 um diode on IB:
5 uA, 1/28 of the tail} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=28 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 380 30 0 1 {name=l15 lab=PT}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VDDA}
T {28 x 2/0.5 um: 140 uA tail,
0.2 V above Vdsat at ss} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 640 30 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 640 0 0 1 {name=l20 lab=VDDA}
T {2 x 2/0.5 um:
10 uA into M4} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -30 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 860 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 900 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=l24 lab=VSS}
T {2/2 um diode: 10 uA,
gate of the sinks} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M5 l=2u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 -30 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1160 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1160 0 0 1 {name=l28 lab=VSS}
T {2.3/2 um: 11.5 uA sink,
sets DP near 0.27 V at tt} 1100 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M6 l=2u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=VSS}
T {2.3/2 um: as M5,
0.2 mV offset share} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=M7 l=0.16u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=10.01p ad=8.36p ps=58.64u pd=47.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 -30 0 1 {name=l33 lab=PT}
C {lab_pin.sym} 1640 0 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 1680 30 0 1 {name=l35 lab=DP}
C {lab_pin.sym} 1680 0 0 1 {name=l36 lab=PT}
T {44/0.16 um, 8 fingers: 7 um2,
1.2 mV pair offset, gm 1.2 mS,
own n-well on PT} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M8 l=0.16u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=10.01p ad=8.36p ps=58.64u pd=47.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 170 0 1 {name=l37 lab=PT}
C {lab_pin.sym} 80 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 120 230 0 1 {name=l39 lab=DN}
C {lab_pin.sym} 120 200 0 1 {name=l40 lab=PT}
T {44/0.16 um, 8 fingers:
matched to M7} 60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 170 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 340 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 380 230 0 1 {name=l43 lab=CKB}
C {lab_pin.sym} 380 200 0 1 {name=l44 lab=VDDA}
T {4 um: CKB rise
resets the latch} 320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 170 0 1 {name=l45 lab=CKB}
C {lab_pin.sym} 600 200 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 640 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l48 lab=VSS}
T {4 um: fast CKB fall
turns the tail on} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=M11 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 170 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 860 200 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 900 230 0 1 {name=l51 lab=LT}
C {lab_pin.sym} 900 200 0 1 {name=l52 lab=VDDA}
T {10 um: fast charge
of XP and XN} 840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=M12 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 170 0 1 {name=l53 lab=LT}
C {lab_pin.sym} 1120 200 0 0 {name=l54 lab=DP}
C {lab_pin.sym} 1160 230 0 1 {name=l55 lab=XP}
C {lab_pin.sym} 1160 200 0 1 {name=l56 lab=VDDA}
T {8/0.3 um: 1.4 mV, 0.33 mV
at INP after the gain} 1100 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M13 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 1 {name=l57 lab=LT}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 1420 230 0 1 {name=l59 lab=XN}
C {lab_pin.sym} 1420 200 0 1 {name=l60 lab=VDDA}
T {8/0.3 um: matched to M12} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 170 0 1 {name=l61 lab=XP}
C {lab_pin.sym} 1640 200 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 1680 230 0 1 {name=l63 lab=SP}
C {lab_pin.sym} 1680 200 0 1 {name=l64 lab=VDDA}
T {2 um: regeneration,
wider slows the decision} 1620 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 370 0 1 {name=l65 lab=XN}
C {lab_pin.sym} 80 400 0 0 {name=l66 lab=SP}
C {lab_pin.sym} 120 430 0 1 {name=l67 lab=SN}
C {lab_pin.sym} 120 400 0 1 {name=l68 lab=VDDA}
T {2 um: as M14} 60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 370 0 1 {name=l69 lab=SP}
C {lab_pin.sym} 340 400 0 0 {name=l70 lab=SN}
C {lab_pin.sym} 380 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l72 lab=VSS}
T {2 um: stronger than M14,
lowers the PMOS pair's offset share} 320 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 370 0 1 {name=l73 lab=SN}
C {lab_pin.sym} 600 400 0 0 {name=l74 lab=SP}
C {lab_pin.sym} 640 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 640 400 0 1 {name=l76 lab=VSS}
T {2 um: as M16} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 370 0 1 {name=l77 lab=SP}
C {lab_pin.sym} 860 400 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 900 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 900 400 0 1 {name=l80 lab=VSS}
T {0.3 um: reset,
light load on SP} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 400 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 370 0 1 {name=l81 lab=SN}
C {lab_pin.sym} 1120 400 0 0 {name=l82 lab=CKB}
C {lab_pin.sym} 1160 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1160 400 0 1 {name=l84 lab=VSS}
T {0.3 um: as M18} 1100 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 1 {name=l85 lab=XP}
C {lab_pin.sym} 1380 400 0 0 {name=l86 lab=CKB}
C {lab_pin.sym} 1420 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l88 lab=VSS}
T {0.3 um: reset,
light load on XP} 1360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 370 0 1 {name=l89 lab=XN}
C {lab_pin.sym} 1640 400 0 0 {name=l90 lab=CKB}
C {lab_pin.sym} 1680 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1680 400 0 1 {name=l92 lab=VSS}
T {0.3 um: as M20} 1620 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 570 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 80 600 0 0 {name=l94 lab=SP}
C {lab_pin.sym} 120 630 0 1 {name=l95 lab=QP}
C {lab_pin.sym} 120 600 0 1 {name=l96 lab=VDDA}
T {1.5 um: threshold above
the losing side's peak} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 570 0 1 {name=l97 lab=QP}
C {lab_pin.sym} 340 600 0 0 {name=l98 lab=SP}
C {lab_pin.sym} 380 630 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l100 lab=VSS}
T {1.5 um: equal to M22
for a high threshold} 320 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 570 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 600 600 0 0 {name=l102 lab=SN}
C {lab_pin.sym} 640 630 0 1 {name=l103 lab=QN}
C {lab_pin.sym} 640 600 0 1 {name=l104 lab=VDDA}
T {1.5 um: as M22} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 570 0 1 {name=l105 lab=QN}
C {lab_pin.sym} 860 600 0 0 {name=l106 lab=SN}
C {lab_pin.sym} 900 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 900 600 0 1 {name=l108 lab=VSS}
T {1.5 um: as M23} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 570 0 1 {name=l701 lab=VDDA}
C {lab_pin.sym} 1120 600 0 0 {name=l702 lab=QP}
C {lab_pin.sym} 1160 630 0 1 {name=l703 lab=XPB}
C {lab_pin.sym} 1160 600 0 1 {name=l704 lab=VDDA}
T {1 um: blocks OUTN once SP has won} 1180 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 1 {name=l705 lab=XPB}
C {lab_pin.sym} 1380 600 0 0 {name=l706 lab=QP}
C {lab_pin.sym} 1420 630 0 1 {name=l707 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l708 lab=VSS}
T {0.5 um: as M36} 1440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 570 0 1 {name=l709 lab=VDDA}
C {lab_pin.sym} 1640 600 0 0 {name=l710 lab=QN}
C {lab_pin.sym} 1680 630 0 1 {name=l711 lab=XNB}
C {lab_pin.sym} 1680 600 0 1 {name=l712 lab=VDDA}
T {1 um: as M36, for OUTP} 1700 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 570 0 1 {name=l713 lab=XNB}
C {lab_pin.sym} 1900 600 0 0 {name=l714 lab=QN}
C {lab_pin.sym} 1940 630 0 1 {name=l715 lab=VSS}
C {lab_pin.sym} 1940 600 0 1 {name=l716 lab=VSS}
T {0.5 um: as M36} 1960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 800 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 770 0 1 {name=l717 lab=VDDA}
C {lab_pin.sym} 1120 800 0 0 {name=l718 lab=QP}
C {lab_pin.sym} 1160 830 0 1 {name=l719 lab=OP1}
C {lab_pin.sym} 1160 800 0 1 {name=l720 lab=VDDA}
T {4 um: two in series, OUTP rises into
a latch input and 10 fF in 40 ps} 1180 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 1 {name=l721 lab=OP1}
C {lab_pin.sym} 1380 800 0 0 {name=l722 lab=XNB}
C {lab_pin.sym} 1420 830 0 1 {name=l723 lab=OUTP}
C {lab_pin.sym} 1420 800 0 1 {name=l724 lab=VDDA}
T {4 um: as M26} 1440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 800 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 770 0 1 {name=l725 lab=OUTP}
C {lab_pin.sym} 1640 800 0 0 {name=l726 lab=QP}
C {lab_pin.sym} 1680 830 0 1 {name=l727 lab=VSS}
C {lab_pin.sym} 1680 800 0 1 {name=l728 lab=VSS}
T {1 um: OUTP low in reset} 1700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 770 0 1 {name=l729 lab=OUTP}
C {lab_pin.sym} 1900 800 0 0 {name=l730 lab=XNB}
C {lab_pin.sym} 1940 830 0 1 {name=l731 lab=VSS}
C {lab_pin.sym} 1940 800 0 1 {name=l732 lab=VSS}
T {1 um: OUTP low on a 0} 1960 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1000 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 970 0 1 {name=l733 lab=VDDA}
C {lab_pin.sym} 1120 1000 0 0 {name=l734 lab=QN}
C {lab_pin.sym} 1160 1030 0 1 {name=l735 lab=ON1}
C {lab_pin.sym} 1160 1000 0 1 {name=l736 lab=VDDA}
T {4 um: as M26} 1180 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 970 0 1 {name=l737 lab=ON1}
C {lab_pin.sym} 1380 1000 0 0 {name=l738 lab=XPB}
C {lab_pin.sym} 1420 1030 0 1 {name=l739 lab=OUTN}
C {lab_pin.sym} 1420 1000 0 1 {name=l740 lab=VDDA}
T {4 um: as M26} 1440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1000 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 970 0 1 {name=l741 lab=OUTN}
C {lab_pin.sym} 1640 1000 0 0 {name=l742 lab=QN}
C {lab_pin.sym} 1680 1030 0 1 {name=l743 lab=VSS}
C {lab_pin.sym} 1680 1000 0 1 {name=l744 lab=VSS}
T {1 um: as M28} 1700 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 970 0 1 {name=l745 lab=OUTN}
C {lab_pin.sym} 1900 1000 0 0 {name=l746 lab=XPB}
C {lab_pin.sym} 1940 1030 0 1 {name=l747 lab=VSS}
C {lab_pin.sym} 1940 1000 0 1 {name=l748 lab=VSS}
T {1 um: as M29} 1960 980 0 0 0.2 0.2 {}
T {interlocked outputs: OUTP = NOR(QP, XNB) one gate after QP, exclusive with OUTN, low in reset and while
undecided; the StrongARM holds its decision until CLK falls, and the deadline latch holds it after that} 1100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1200 0 0 {name=R1 w=1e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1170 0 0 {name=l149 lab=DP}
C {lab_pin.sym} 100 1230 0 0 {name=l150 lab=VSS}
T {rppd 1/18 um: 4.7 kohm,
gain 4.6, tau 0.15 ns at tt} 60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1200 0 0 {name=R2 w=1e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1170 0 0 {name=l151 lab=DN}
C {lab_pin.sym} 360 1230 0 0 {name=l152 lab=VSS}
T {rppd 1/18 um: as R1} 320 1245 0 0 0.2 0.2 {}
