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
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 640 30 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 640 0 0 1 {name=l20 lab=VDDA}
T {2/0.5 um:
5 uA into M4} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -30 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 860 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 900 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=l24 lab=VSS}
T {1/2 um diode: 5 uA at the
density of the sinks} 840 45 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1640 0 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1680 30 0 1 {name=l35 lab=DP}
C {lab_pin.sym} 1680 0 0 1 {name=l36 lab=PT}
T {44/0.16 um, 8 fingers: 7 um2,
1.2 mV pair offset, gm 1.2 mS,
own n-well on PT} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M8 l=0.16u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=10.01p ad=8.36p ps=58.64u pd=47.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 -30 0 1 {name=l37 lab=PT}
C {lab_pin.sym} 1900 0 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 1940 30 0 1 {name=l39 lab=DN}
C {lab_pin.sym} 1940 0 0 1 {name=l40 lab=PT}
T {44/0.16 um, 8 fingers:
matched to M7} 1880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 170 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=HS}
C {lab_pin.sym} 120 230 0 1 {name=l43 lab=GP}
C {lab_pin.sym} 120 200 0 1 {name=l44 lab=VSS}
T {2 um hold switch: 0.07 ns into
the late step, and the same device
on both sides, so its charge is common mode} 60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 170 0 1 {name=l45 lab=INN}
C {lab_pin.sym} 340 200 0 0 {name=l46 lab=HS}
C {lab_pin.sym} 380 230 0 1 {name=l47 lab=GN}
C {lab_pin.sym} 380 200 0 1 {name=l48 lab=VSS}
T {2 um: as M46} 320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 170 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 600 200 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 640 230 0 1 {name=l51 lab=HS}
C {lab_pin.sym} 640 200 0 1 {name=l52 lab=VDDA}
T {1.5 um: HS rises as CLK falls
and rejoins the gates to N} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 170 0 1 {name=l53 lab=HS}
C {lab_pin.sym} 860 200 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 900 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 900 200 0 1 {name=l56 lab=VSS}
T {1 um: HS falls one gate after CLK,
before the stage resets} 840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 170 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1120 200 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 1160 230 0 1 {name=l59 lab=CKB}
C {lab_pin.sym} 1160 200 0 1 {name=l60 lab=VDDA}
T {4 um: CKB rise
resets the latch} 1100 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=CKB}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSS}
T {4 um: fast CKB fall
turns the first tail on} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 170 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1640 200 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 1680 230 0 1 {name=l67 lab=LT}
C {lab_pin.sym} 1680 200 0 1 {name=l68 lab=VDDA}
T {4 um first tail: 10 um kicked DP and DN
harder and decided 0.5 mV 0.035 ns later
at ss and 105 C} 1620 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 170 0 1 {name=l69 lab=LT}
C {lab_pin.sym} 1900 200 0 0 {name=l70 lab=DP}
C {lab_pin.sym} 1940 230 0 1 {name=l71 lab=XP}
C {lab_pin.sym} 1940 200 0 1 {name=l72 lab=VDDA}
T {8/0.13 um: 0.67 mV share at N; short, so XP
rises fast and the second stage draws
less current while M44 is still on} 1880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 370 0 1 {name=l73 lab=LT}
C {lab_pin.sym} 80 400 0 0 {name=l74 lab=DN}
C {lab_pin.sym} 120 430 0 1 {name=l75 lab=XN}
C {lab_pin.sym} 120 400 0 1 {name=l76 lab=VDDA}
T {8/0.13 um: matched to M12} 60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 370 0 1 {name=l77 lab=XP}
C {lab_pin.sym} 340 400 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 380 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l80 lab=VSS}
T {1 um: XP low soon after CLK falls, so LP
and LN are reset well before the next hold;
0.5 um left LP low until the hold began} 320 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 370 0 1 {name=l81 lab=XN}
C {lab_pin.sym} 600 400 0 0 {name=l82 lab=CKB}
C {lab_pin.sym} 640 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 640 400 0 1 {name=l84 lab=VSS}
T {1 um: as M20} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 370 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 860 400 0 0 {name=l86 lab=CKB}
C {lab_pin.sym} 900 430 0 1 {name=l87 lab=CK2}
C {lab_pin.sym} 900 400 0 1 {name=l88 lab=VDDA}
T {4 um: CK2 one gate after CKB,
so LP and LN stay high
until XP and XN rise} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 400 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 370 0 1 {name=l89 lab=CK2}
C {lab_pin.sym} 1120 400 0 0 {name=l90 lab=CKB}
C {lab_pin.sym} 1160 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1160 400 0 1 {name=l92 lab=VSS}
T {1 um: CK2 low in reset} 1100 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M40 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=LS}
C {lab_pin.sym} 1380 400 0 0 {name=l94 lab=CK2}
C {lab_pin.sym} 1420 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=VSS}
T {6 um second tail: with M44 and M45 it sets the
current drawn before XP and XN rise; 4 um
decided 0.5 mV 0.02 ns later at ss and 105 C} 1360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 400 0 0 {name=M16 l=0.35u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 370 0 1 {name=l97 lab=LP}
C {lab_pin.sym} 1640 400 0 0 {name=l98 lab=LN}
C {lab_pin.sym} 1680 430 0 1 {name=l99 lab=LS}
C {lab_pin.sym} 1680 400 0 1 {name=l100 lab=VSS}
T {8/0.35 um: regenerates with its gate near VDDA,
two devices stacked; 0.7 mV offset share at N,
8/0.26 um gave 1.0 mV and 2.03 mV sigma in all} 1620 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M17 l=0.35u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 370 0 1 {name=l101 lab=LN}
C {lab_pin.sym} 1900 400 0 0 {name=l102 lab=LP}
C {lab_pin.sym} 1940 430 0 1 {name=l103 lab=LS}
C {lab_pin.sym} 1940 400 0 1 {name=l104 lab=VSS}
T {8/0.35 um: as M16} 1880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 570 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 80 600 0 0 {name=l106 lab=LN}
C {lab_pin.sym} 120 630 0 1 {name=l107 lab=LP}
C {lab_pin.sym} 120 600 0 1 {name=l108 lab=VDDA}
T {3 um: pulls the losing side back to VDDA,
which releases the winning output; 1 um
left OUTP 0.1 ns later at 0.5 mV} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 570 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 340 600 0 0 {name=l110 lab=LP}
C {lab_pin.sym} 380 630 0 1 {name=l111 lab=LN}
C {lab_pin.sym} 380 600 0 1 {name=l112 lab=VDDA}
T {3 um: as M14} 320 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=M44 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 570 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 600 600 0 0 {name=l114 lab=XP}
C {lab_pin.sym} 640 630 0 1 {name=l115 lab=LP}
C {lab_pin.sym} 640 600 0 1 {name=l116 lab=VDDA}
T {10 um: resets LP and passes the first stage
difference; wider lowers the offset share of
M16 and M17 but draws more current} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=M45 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 570 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 860 600 0 0 {name=l118 lab=XN}
C {lab_pin.sym} 900 630 0 1 {name=l119 lab=LN}
C {lab_pin.sym} 900 600 0 1 {name=l120 lab=VDDA}
T {10 um: as M44} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 570 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1120 600 0 0 {name=l122 lab=LP}
C {lab_pin.sym} 1160 630 0 1 {name=l123 lab=XPB}
C {lab_pin.sym} 1160 600 0 1 {name=l124 lab=VDDA}
T {1 um: blocks OUTN once LP has won} 1100 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M37 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=XPB}
C {lab_pin.sym} 1380 600 0 0 {name=l126 lab=LP}
C {lab_pin.sym} 1420 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=VSS}
T {0.75 um: threshold below the losing
side's dip; 1.5 um let OUTN rise at ff} 1360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 570 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 1640 600 0 0 {name=l130 lab=LN}
C {lab_pin.sym} 1680 630 0 1 {name=l131 lab=XNB}
C {lab_pin.sym} 1680 600 0 1 {name=l132 lab=VDDA}
T {1 um: as M36, for OUTP} 1620 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M39 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.255p ad=0.255p ps=2.18u pd=2.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 570 0 1 {name=l133 lab=XNB}
C {lab_pin.sym} 1900 600 0 0 {name=l134 lab=LN}
C {lab_pin.sym} 1940 630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1940 600 0 1 {name=l136 lab=VSS}
T {0.75 um: as M37} 1880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 770 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 80 800 0 0 {name=l138 lab=LP}
C {lab_pin.sym} 120 830 0 1 {name=l139 lab=OP1}
C {lab_pin.sym} 120 800 0 1 {name=l140 lab=VDDA}
T {4 um: two in series, OUTP rises into
a latch input and 10 fF in 40 ps} 60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 770 0 1 {name=l141 lab=OP1}
C {lab_pin.sym} 340 800 0 0 {name=l142 lab=XNB}
C {lab_pin.sym} 380 830 0 1 {name=l143 lab=OUTP}
C {lab_pin.sym} 380 800 0 1 {name=l144 lab=VDDA}
T {4 um: as M26} 320 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 770 0 1 {name=l145 lab=OUTP}
C {lab_pin.sym} 600 800 0 0 {name=l146 lab=LP}
C {lab_pin.sym} 640 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l148 lab=VSS}
T {1 um: OUTP low in reset} 580 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 770 0 1 {name=l149 lab=OUTP}
C {lab_pin.sym} 860 800 0 0 {name=l150 lab=XNB}
C {lab_pin.sym} 900 830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 900 800 0 1 {name=l152 lab=VSS}
T {1 um: OUTP low on a 0} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 800 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 770 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 1120 800 0 0 {name=l154 lab=LN}
C {lab_pin.sym} 1160 830 0 1 {name=l155 lab=ON1}
C {lab_pin.sym} 1160 800 0 1 {name=l156 lab=VDDA}
T {4 um: as M26} 1100 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 770 0 1 {name=l157 lab=ON1}
C {lab_pin.sym} 1380 800 0 0 {name=l158 lab=XPB}
C {lab_pin.sym} 1420 830 0 1 {name=l159 lab=OUTN}
C {lab_pin.sym} 1420 800 0 1 {name=l160 lab=VDDA}
T {4 um: as M26} 1360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 800 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 770 0 1 {name=l161 lab=OUTN}
C {lab_pin.sym} 1640 800 0 0 {name=l162 lab=LN}
C {lab_pin.sym} 1680 830 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1680 800 0 1 {name=l164 lab=VSS}
T {1 um: as M28} 1620 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 770 0 1 {name=l165 lab=OUTN}
C {lab_pin.sym} 1900 800 0 0 {name=l166 lab=XPB}
C {lab_pin.sym} 1940 830 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1940 800 0 1 {name=l168 lab=VSS}
T {1 um: as M29} 1880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1000 0 0 {name=R1 w=1e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 970 0 0 {name=l169 lab=DP}
C {lab_pin.sym} 100 1030 0 0 {name=l170 lab=VSS}
T {rppd 1/18 um: 4.7 kohm,
gain 4.6, tau 0.15 ns at tt} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1000 0 0 {name=R2 w=1e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 970 0 0 {name=l171 lab=DN}
C {lab_pin.sym} 360 1030 0 0 {name=l172 lab=VSS}
T {rppd 1/18 um: as R1} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1000 0 0 {name=C1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l173 lab=GN}
C {lab_pin.sym} 620 1030 0 0 {name=l174 lab=DP}
T {3.6 x 3.6 um MIM, 19 fF: cancels the gate-drain
overlap of M7, so the preamplifier output settling
after a compare puts no charge on N; 15 fF left
3.5 % of the last sample on N at the next hold} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 1000 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 880 970 0 0 {name=l175 lab=GP}
C {lab_pin.sym} 880 1030 0 0 {name=l176 lab=DN}
T {as C1, for M8} 840 1045 0 0 0.2 0.2 {}
T {interlocked outputs: OUTP = NOR(LP, XNB) and OUTN = NOR(LN, XPB), low in reset and while LP and LN are both high;
the latch holds its decision until CLK falls, and the deadline latch holds it after that} 1100 940 0 0 0.2 0.2 {}
