v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=PD}
C {opin.sym} 0 -360 0 0 {name=p4 lab=IHS1}
C {opin.sym} 0 -340 0 0 {name=p5 lab=IHS2}
C {opin.sym} 0 -320 0 0 {name=p6 lab=IHS3}
C {opin.sym} 0 -300 0 0 {name=p7 lab=IHS4}
C {opin.sym} 0 -280 0 0 {name=p8 lab=IHS5}
C {opin.sym} 0 -260 0 0 {name=p9 lab=IHS6}
C {opin.sym} 0 -240 0 0 {name=p10 lab=IHR1}
C {opin.sym} 0 -220 0 0 {name=p11 lab=IHR2}
C {opin.sym} 0 -200 0 0 {name=p12 lab=IHR3}
C {opin.sym} 0 -180 0 0 {name=p13 lab=IHR4}
C {opin.sym} 0 -160 0 0 {name=p14 lab=IHR5}
C {opin.sym} 0 -140 0 0 {name=p15 lab=IHR6}
C {opin.sym} 0 -120 0 0 {name=p16 lab=IC1}
C {opin.sym} 0 -100 0 0 {name=p17 lab=IC2}
C {opin.sym} 0 -80 0 0 {name=p18 lab=IC3}
C {opin.sym} 0 -60 0 0 {name=p19 lab=IC4}
C {opin.sym} 0 -40 0 0 {name=p20 lab=IC5}
C {opin.sym} 0 -20 0 0 {name=p21 lab=IC6}
T {0.5 um: five small gates and rt} 230 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 1 {name=p22 lab=VDDA}
C {lab_pin.sym} 180 100 0 0 {name=p23 lab=PD}
C {lab_pin.sym} 220 130 0 1 {name=p24 lab=pdb}
C {lab_pin.sym} 220 100 0 1 {name=p25 lab=VDDA}
T {minimum: pdb pull-down} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 70 0 1 {name=p26 lab=pdb}
C {lab_pin.sym} 500 100 0 0 {name=p27 lab=PD}
C {lab_pin.sym} 540 130 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=p29 lab=VSS}
T {1.1/1 um: strong inversion at 5 ua, so the
current goes nearly as 1/(mobility r^2)} 870 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=MP1 l=1u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.374p ad=0.374p ps=2.88u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 70 0 1 {name=p30 lab=VDDA}
C {lab_pin.sym} 820 100 0 0 {name=p31 lab=vpg}
C {lab_pin.sym} 860 130 0 1 {name=p32 lab=vpg}
C {lab_pin.sym} 860 100 0 1 {name=p33 lab=VDDA}
T {16 x mp1: 5 ua with r1} 1190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=MP2 l=1u w=1.1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
as=0.374p ad=0.374p ps=2.88u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 70 0 1 {name=p34 lab=vs}
C {lab_pin.sym} 1140 100 0 0 {name=p35 lab=vpg}
C {lab_pin.sym} 1180 130 0 1 {name=p36 lab=vn}
C {lab_pin.sym} 1180 100 0 1 {name=p37 lab=VDDA}
T {46 kohm of rsil, +3100 ppm/K: its fall in the cold
offsets the mobility rise, 5.1 ua lines at tt} 1510 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1480 100 0 0 {name=R1 w=0.5u l=110u model=rsil body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 1480 70 0 0 {name=p38 lab=VDDA}
C {lab_pin.sym} 1480 130 0 0 {name=p39 lab=vs}
T {0.5/2 um: the line unit} 1830 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 70 0 1 {name=p40 lab=vpg}
C {lab_pin.sym} 1780 100 0 0 {name=p41 lab=vn}
C {lab_pin.sym} 1820 130 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=p43 lab=VSS}
T {0.5/2 um: diode of the core and of the lines} 230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 270 0 1 {name=p44 lab=vn}
C {lab_pin.sym} 180 300 0 0 {name=p45 lab=vn}
C {lab_pin.sym} 220 330 0 1 {name=p46 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=p47 lab=VSS}
T {minimum: holds vpg at vdda in pd} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 270 0 1 {name=p48 lab=VDDA}
C {lab_pin.sym} 500 300 0 0 {name=p49 lab=pdb}
C {lab_pin.sym} 540 330 0 1 {name=p50 lab=vpg}
C {lab_pin.sym} 540 300 0 1 {name=p51 lab=VDDA}
T {minimum: clears vn in pd} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 270 0 1 {name=p52 lab=vn}
C {lab_pin.sym} 820 300 0 0 {name=p53 lab=PD}
C {lab_pin.sym} 860 330 0 1 {name=p54 lab=VSS}
C {lab_pin.sym} 860 300 0 1 {name=p55 lab=VSS}
T {0.5 um: pulls vpg down in ns} 1190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 270 0 1 {name=p56 lab=vpg}
C {lab_pin.sym} 1140 300 0 0 {name=p57 lab=x}
C {lab_pin.sym} 1180 330 0 1 {name=p58 lab=sx}
C {lab_pin.sym} 1180 300 0 1 {name=p59 lab=VSS}
T {0.5 um: in series with ms1} 1510 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 300 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 270 0 1 {name=p60 lab=sx}
C {lab_pin.sym} 1460 300 0 0 {name=p61 lab=pdb}
C {lab_pin.sym} 1500 330 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 1500 300 0 1 {name=p63 lab=VSS}
T {10 um long: 0.1 ua keeper} 1830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 270 0 1 {name=p64 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=p65 lab=PD}
C {lab_pin.sym} 1820 330 0 1 {name=p66 lab=x}
C {lab_pin.sym} 1820 300 0 1 {name=p67 lab=VDDA}
T {1/0.5: beats ms3 once vn is up} 230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MS4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 470 0 1 {name=p68 lab=x}
C {lab_pin.sym} 180 500 0 0 {name=p69 lab=vn}
C {lab_pin.sym} 220 530 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=p71 lab=VSS}
T {minimum: presets x in pd} 550 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 470 0 1 {name=p72 lab=VDDA}
C {lab_pin.sym} 500 500 0 0 {name=p73 lab=pdb}
C {lab_pin.sym} 540 530 0 1 {name=p74 lab=x}
C {lab_pin.sym} 540 500 0 1 {name=p75 lab=VDDA}
T {49 kohm on ct: the boost ends
15 to 25 ns after pd falls} 870 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 500 0 0 {name=RT w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 470 0 0 {name=p76 lab=pdb}
C {lab_pin.sym} 840 530 0 0 {name=p77 lab=tb}
T {0.49 pF} 1190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 500 0 0 {name=CT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=p78 lab=tb}
C {lab_pin.sym} 1160 530 0 0 {name=p79 lab=VSS}
T {minimum: clears tb in pd} 1510 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 500 0 0 {name=MT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 470 0 1 {name=p80 lab=tb}
C {lab_pin.sym} 1460 500 0 0 {name=p81 lab=PD}
C {lab_pin.sym} 1500 530 0 1 {name=p82 lab=VSS}
C {lab_pin.sym} 1500 500 0 1 {name=p83 lab=VSS}
T {0.5 um: timer inverter} 1830 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 470 0 1 {name=p84 lab=VDDA}
C {lab_pin.sym} 1780 500 0 0 {name=p85 lab=tb}
C {lab_pin.sym} 1820 530 0 1 {name=p86 lab=tbi}
C {lab_pin.sym} 1820 500 0 1 {name=p87 lab=VDDA}
T {minimum} 230 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 670 0 1 {name=p88 lab=tbi}
C {lab_pin.sym} 180 700 0 0 {name=p89 lab=tb}
C {lab_pin.sym} 220 730 0 1 {name=p90 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=p91 lab=VSS}
T {minimum: nand of tbi and pdb} 550 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 670 0 1 {name=p92 lab=VDDA}
C {lab_pin.sym} 500 700 0 0 {name=p93 lab=tbi}
C {lab_pin.sym} 540 730 0 1 {name=p94 lab=boostb}
C {lab_pin.sym} 540 700 0 1 {name=p95 lab=VDDA}
T {minimum} 870 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=MT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 670 0 1 {name=p96 lab=VDDA}
C {lab_pin.sym} 820 700 0 0 {name=p97 lab=pdb}
C {lab_pin.sym} 860 730 0 1 {name=p98 lab=boostb}
C {lab_pin.sym} 860 700 0 1 {name=p99 lab=VDDA}
T {0.5 um} 1190 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 700 0 0 {name=MT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 670 0 1 {name=p100 lab=boostb}
C {lab_pin.sym} 1140 700 0 0 {name=p101 lab=tbi}
C {lab_pin.sym} 1180 730 0 1 {name=p102 lab=st}
C {lab_pin.sym} 1180 700 0 1 {name=p103 lab=VSS}
T {0.5 um} 1510 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 700 0 0 {name=MT7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 670 0 1 {name=p104 lab=st}
C {lab_pin.sym} 1460 700 0 0 {name=p105 lab=pdb}
C {lab_pin.sym} 1500 730 0 1 {name=p106 lab=VSS}
C {lab_pin.sym} 1500 700 0 1 {name=p107 lab=VSS}
T {1 um: boost switch} 1830 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 670 0 1 {name=p108 lab=VDDA}
C {lab_pin.sym} 1780 700 0 0 {name=p109 lab=boostb}
C {lab_pin.sym} 1820 730 0 1 {name=p110 lab=sb}
C {lab_pin.sym} 1820 700 0 1 {name=p111 lab=VDDA}
T {1 x mp1 into vn: with the core loop, about
three times the line current while the stage mirrors charge} 230 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MB2 l=1u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.374p ad=0.374p ps=2.88u pd=2.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 870 0 1 {name=p112 lab=sb}
C {lab_pin.sym} 180 900 0 0 {name=p113 lab=vpg}
C {lab_pin.sym} 220 930 0 1 {name=p114 lab=vn}
C {lab_pin.sym} 220 900 0 1 {name=p115 lab=VDDA}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 550 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MO1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 870 0 1 {name=p116 lab=IHS1}
C {lab_pin.sym} 500 900 0 0 {name=p117 lab=vn}
C {lab_pin.sym} 540 930 0 1 {name=p118 lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=p119 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 870 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=MO2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 870 0 1 {name=p120 lab=IHS2}
C {lab_pin.sym} 820 900 0 0 {name=p121 lab=vn}
C {lab_pin.sym} 860 930 0 1 {name=p122 lab=VSS}
C {lab_pin.sym} 860 900 0 1 {name=p123 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1190 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 900 0 0 {name=MO3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 870 0 1 {name=p124 lab=IHS3}
C {lab_pin.sym} 1140 900 0 0 {name=p125 lab=vn}
C {lab_pin.sym} 1180 930 0 1 {name=p126 lab=VSS}
C {lab_pin.sym} 1180 900 0 1 {name=p127 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1510 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 900 0 0 {name=MO4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 870 0 1 {name=p128 lab=IHS4}
C {lab_pin.sym} 1460 900 0 0 {name=p129 lab=vn}
C {lab_pin.sym} 1500 930 0 1 {name=p130 lab=VSS}
C {lab_pin.sym} 1500 900 0 1 {name=p131 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1830 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MO5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 870 0 1 {name=p132 lab=IHS5}
C {lab_pin.sym} 1780 900 0 0 {name=p133 lab=vn}
C {lab_pin.sym} 1820 930 0 1 {name=p134 lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=p135 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 230 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MO6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1070 0 1 {name=p136 lab=IHS6}
C {lab_pin.sym} 180 1100 0 0 {name=p137 lab=vn}
C {lab_pin.sym} 220 1130 0 1 {name=p138 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=p139 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 550 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MO7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 1 {name=p140 lab=IHR1}
C {lab_pin.sym} 500 1100 0 0 {name=p141 lab=vn}
C {lab_pin.sym} 540 1130 0 1 {name=p142 lab=VSS}
C {lab_pin.sym} 540 1100 0 1 {name=p143 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 870 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MO8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1070 0 1 {name=p144 lab=IHR2}
C {lab_pin.sym} 820 1100 0 0 {name=p145 lab=vn}
C {lab_pin.sym} 860 1130 0 1 {name=p146 lab=VSS}
C {lab_pin.sym} 860 1100 0 1 {name=p147 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1190 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1100 0 0 {name=MO9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1070 0 1 {name=p148 lab=IHR3}
C {lab_pin.sym} 1140 1100 0 0 {name=p149 lab=vn}
C {lab_pin.sym} 1180 1130 0 1 {name=p150 lab=VSS}
C {lab_pin.sym} 1180 1100 0 1 {name=p151 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1510 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1100 0 0 {name=MO10 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1070 0 1 {name=p152 lab=IHR4}
C {lab_pin.sym} 1460 1100 0 0 {name=p153 lab=vn}
C {lab_pin.sym} 1500 1130 0 1 {name=p154 lab=VSS}
C {lab_pin.sym} 1500 1100 0 1 {name=p155 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1830 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MO11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1070 0 1 {name=p156 lab=IHR5}
C {lab_pin.sym} 1780 1100 0 0 {name=p157 lab=vn}
C {lab_pin.sym} 1820 1130 0 1 {name=p158 lab=VSS}
C {lab_pin.sym} 1820 1100 0 1 {name=p159 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 230 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MO12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1270 0 1 {name=p160 lab=IHR6}
C {lab_pin.sym} 180 1300 0 0 {name=p161 lab=vn}
C {lab_pin.sym} 220 1330 0 1 {name=p162 lab=VSS}
C {lab_pin.sym} 220 1300 0 1 {name=p163 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 550 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MO13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1270 0 1 {name=p164 lab=IC1}
C {lab_pin.sym} 500 1300 0 0 {name=p165 lab=vn}
C {lab_pin.sym} 540 1330 0 1 {name=p166 lab=VSS}
C {lab_pin.sym} 540 1300 0 1 {name=p167 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 870 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MO14 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1270 0 1 {name=p168 lab=IC2}
C {lab_pin.sym} 820 1300 0 0 {name=p169 lab=vn}
C {lab_pin.sym} 860 1330 0 1 {name=p170 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=p171 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1190 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1300 0 0 {name=MO15 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1270 0 1 {name=p172 lab=IC3}
C {lab_pin.sym} 1140 1300 0 0 {name=p173 lab=vn}
C {lab_pin.sym} 1180 1330 0 1 {name=p174 lab=VSS}
C {lab_pin.sym} 1180 1300 0 1 {name=p175 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1510 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1300 0 0 {name=MO16 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1270 0 1 {name=p176 lab=IC4}
C {lab_pin.sym} 1460 1300 0 0 {name=p177 lab=vn}
C {lab_pin.sym} 1500 1330 0 1 {name=p178 lab=VSS}
C {lab_pin.sym} 1500 1300 0 1 {name=p179 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 1830 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MO17 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1270 0 1 {name=p180 lab=IC5}
C {lab_pin.sym} 1780 1300 0 0 {name=p181 lab=vn}
C {lab_pin.sym} 1820 1330 0 1 {name=p182 lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=p183 lab=VSS}
T {0.5/2 um as mn2: 5 ua, 3 % sigma} 230 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MO18 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1470 0 1 {name=p184 lab=IC6}
C {lab_pin.sym} 180 1500 0 0 {name=p185 lab=vn}
C {lab_pin.sym} 220 1530 0 1 {name=p186 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=p187 lab=VSS}
T {line pull-ups: in power-down each line is held at VDDA, so the stage mirrors shut at once} 200 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 1 {name=p900 lab=VDDA}
C {lab_pin.sym} 180 1800 0 0 {name=p901 lab=pdb}
C {lab_pin.sym} 220 1830 0 1 {name=p902 lab=IHS1}
C {lab_pin.sym} 220 1800 0 1 {name=p903 lab=VDDA}
T {0.3/0.13 um: 0.1 fF on the line, off while awake} 230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1770 0 1 {name=p904 lab=VDDA}
C {lab_pin.sym} 500 1800 0 0 {name=p905 lab=pdb}
C {lab_pin.sym} 540 1830 0 1 {name=p906 lab=IHS2}
C {lab_pin.sym} 540 1800 0 1 {name=p907 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1770 0 1 {name=p908 lab=VDDA}
C {lab_pin.sym} 820 1800 0 0 {name=p909 lab=pdb}
C {lab_pin.sym} 860 1830 0 1 {name=p910 lab=IHS3}
C {lab_pin.sym} 860 1800 0 1 {name=p911 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1800 0 0 {name=MU4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1770 0 1 {name=p912 lab=VDDA}
C {lab_pin.sym} 1140 1800 0 0 {name=p913 lab=pdb}
C {lab_pin.sym} 1180 1830 0 1 {name=p914 lab=IHS4}
C {lab_pin.sym} 1180 1800 0 1 {name=p915 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1800 0 0 {name=MU5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1770 0 1 {name=p916 lab=VDDA}
C {lab_pin.sym} 1460 1800 0 0 {name=p917 lab=pdb}
C {lab_pin.sym} 1500 1830 0 1 {name=p918 lab=IHS5}
C {lab_pin.sym} 1500 1800 0 1 {name=p919 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MU6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1770 0 1 {name=p920 lab=VDDA}
C {lab_pin.sym} 1780 1800 0 0 {name=p921 lab=pdb}
C {lab_pin.sym} 1820 1830 0 1 {name=p922 lab=IHS6}
C {lab_pin.sym} 1820 1800 0 1 {name=p923 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MU7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1970 0 1 {name=p924 lab=VDDA}
C {lab_pin.sym} 180 2000 0 0 {name=p925 lab=pdb}
C {lab_pin.sym} 220 2030 0 1 {name=p926 lab=IHR1}
C {lab_pin.sym} 220 2000 0 1 {name=p927 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MU8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1970 0 1 {name=p928 lab=VDDA}
C {lab_pin.sym} 500 2000 0 0 {name=p929 lab=pdb}
C {lab_pin.sym} 540 2030 0 1 {name=p930 lab=IHR2}
C {lab_pin.sym} 540 2000 0 1 {name=p931 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2000 0 0 {name=MU9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1970 0 1 {name=p932 lab=VDDA}
C {lab_pin.sym} 820 2000 0 0 {name=p933 lab=pdb}
C {lab_pin.sym} 860 2030 0 1 {name=p934 lab=IHR3}
C {lab_pin.sym} 860 2000 0 1 {name=p935 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2000 0 0 {name=MU10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1970 0 1 {name=p936 lab=VDDA}
C {lab_pin.sym} 1140 2000 0 0 {name=p937 lab=pdb}
C {lab_pin.sym} 1180 2030 0 1 {name=p938 lab=IHR4}
C {lab_pin.sym} 1180 2000 0 1 {name=p939 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2000 0 0 {name=MU11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1970 0 1 {name=p940 lab=VDDA}
C {lab_pin.sym} 1460 2000 0 0 {name=p941 lab=pdb}
C {lab_pin.sym} 1500 2030 0 1 {name=p942 lab=IHR5}
C {lab_pin.sym} 1500 2000 0 1 {name=p943 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MU12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1970 0 1 {name=p944 lab=VDDA}
C {lab_pin.sym} 1780 2000 0 0 {name=p945 lab=pdb}
C {lab_pin.sym} 1820 2030 0 1 {name=p946 lab=IHR6}
C {lab_pin.sym} 1820 2000 0 1 {name=p947 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MU13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 2170 0 1 {name=p948 lab=VDDA}
C {lab_pin.sym} 180 2200 0 0 {name=p949 lab=pdb}
C {lab_pin.sym} 220 2230 0 1 {name=p950 lab=IC1}
C {lab_pin.sym} 220 2200 0 1 {name=p951 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MU14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 2170 0 1 {name=p952 lab=VDDA}
C {lab_pin.sym} 500 2200 0 0 {name=p953 lab=pdb}
C {lab_pin.sym} 540 2230 0 1 {name=p954 lab=IC2}
C {lab_pin.sym} 540 2200 0 1 {name=p955 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2200 0 0 {name=MU15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2170 0 1 {name=p956 lab=VDDA}
C {lab_pin.sym} 820 2200 0 0 {name=p957 lab=pdb}
C {lab_pin.sym} 860 2230 0 1 {name=p958 lab=IC3}
C {lab_pin.sym} 860 2200 0 1 {name=p959 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2200 0 0 {name=MU16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 2170 0 1 {name=p960 lab=VDDA}
C {lab_pin.sym} 1140 2200 0 0 {name=p961 lab=pdb}
C {lab_pin.sym} 1180 2230 0 1 {name=p962 lab=IC4}
C {lab_pin.sym} 1180 2200 0 1 {name=p963 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2200 0 0 {name=MU17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 2170 0 1 {name=p964 lab=VDDA}
C {lab_pin.sym} 1460 2200 0 0 {name=p965 lab=pdb}
C {lab_pin.sym} 1500 2230 0 1 {name=p966 lab=IC5}
C {lab_pin.sym} 1500 2200 0 1 {name=p967 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=MU18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2170 0 1 {name=p968 lab=VDDA}
C {lab_pin.sym} 1780 2200 0 0 {name=p969 lab=pdb}
C {lab_pin.sym} 1820 2230 0 1 {name=p970 lab=IC6}
C {lab_pin.sym} 1820 2200 0 1 {name=p971 lab=VDDA}
