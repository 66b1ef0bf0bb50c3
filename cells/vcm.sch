v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=PD}
C {opin.sym} 0 -40 0 0 {name=p4 lab=VCMH}
C {opin.sym} 0 -20 0 0 {name=p5 lab=VCMC}
T {8 um: kicks 4.8 pF in a few ns} 230 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MI1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 1 {name=p6 lab=VDDA}
C {lab_pin.sym} 180 100 0 0 {name=p7 lab=PD}
C {lab_pin.sym} 220 130 0 1 {name=p8 lab=pdbh}
C {lab_pin.sym} 220 100 0 1 {name=p9 lab=VDDA}
T {2 um: kick back at pd} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 70 0 1 {name=p10 lab=pdbh}
C {lab_pin.sym} 500 100 0 0 {name=p11 lab=PD}
C {lab_pin.sym} 540 130 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=p13 lab=VSS}
T {8 um: own driver, no coupling to vcmh} 870 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=MI3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 70 0 1 {name=p14 lab=VDDA}
C {lab_pin.sym} 820 100 0 0 {name=p15 lab=PD}
C {lab_pin.sym} 860 130 0 1 {name=p16 lab=pdbc}
C {lab_pin.sym} 860 100 0 1 {name=p17 lab=VDDA}
T {2 um: kick back at pd} 1190 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 0 0 {name=MI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 70 0 1 {name=p18 lab=pdbc}
C {lab_pin.sym} 1140 100 0 0 {name=p19 lab=PD}
C {lab_pin.sym} 1180 130 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 1180 100 0 1 {name=p21 lab=VSS}
T {10 um: 255 ohm at ss, 0.5 % of rh1,
the same share as in the helper} 1510 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MSH l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 70 0 1 {name=p22 lab=VDDA}
C {lab_pin.sym} 1460 100 0 0 {name=p23 lab=PD}
C {lab_pin.sym} 1500 130 0 1 {name=p24 lab=th}
C {lab_pin.sym} 1500 100 0 1 {name=p25 lab=VDDA}
T {52 kohm: 20 ua at 1.2 v} 1830 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RH1 w=0.5u l=99.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=p26 lab=th}
C {lab_pin.sym} 1800 130 0 0 {name=p27 lab=VCMH}
T {8.6 kohm: ratio 0.145, 0.157 v at 1.08 v} 230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RH2 w=0.5u l=16.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=p28 lab=VCMH}
C {lab_pin.sym} 200 330 0 0 {name=p29 lab=VSS}
T {24 pF: ripple of the hold resets} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 300 0 0 {name=CH1 model=cap_cmim w=30u l=30u m=18 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=p30 lab=VCMH}
C {lab_pin.sym} 520 330 0 0 {name=p31 lab=VSS}
T {4.8 pF: 0.14 of 34.6 pF, loads included} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=CH2 model=cap_cmim w=28.31u l=28.31u m=4 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=p32 lab=VCMH}
C {lab_pin.sym} 840 330 0 0 {name=p33 lab=pdbh}
T {10 um: as msh} 1190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 300 0 0 {name=MSC l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 270 0 1 {name=p34 lab=VDDA}
C {lab_pin.sym} 1140 300 0 0 {name=p35 lab=PD}
C {lab_pin.sym} 1180 330 0 1 {name=p36 lab=tc}
C {lab_pin.sym} 1180 300 0 1 {name=p37 lab=VDDA}
T {50 kohm: 20 ua at 1.2 v} 1510 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 300 0 0 {name=RC1 w=0.5u l=97.0u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 270 0 0 {name=p38 lab=tc}
C {lab_pin.sym} 1480 330 0 0 {name=p39 lab=VCMC}
T {10 kohm: ratio 1/6} 1830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RC2 w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=p40 lab=VCMC}
C {lab_pin.sym} 1800 330 0 0 {name=p41 lab=VSS}
T {13.5 pF: ripple of the node resets} 230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CC1 model=cap_cmim w=30u l=30u m=10 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=p42 lab=VCMC}
C {lab_pin.sym} 200 530 0 0 {name=p43 lab=VSS}
T {3.1 pF: 1/6 of 18.6 pF, loads included} 550 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 500 0 0 {name=CC2 model=cap_cmim w=31.95u l=31.95u m=2 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=p44 lab=VCMC}
C {lab_pin.sym} 520 530 0 0 {name=p45 lab=pdbc}
T {83 kohm on ct: the helpers run
70 to 120 ns after pd falls} 870 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 500 0 0 {name=RT w=0.5u l=161u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 470 0 0 {name=p46 lab=pdbc}
C {lab_pin.sym} 840 530 0 0 {name=p47 lab=tm}
T {2 pF} 1190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 500 0 0 {name=CT model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 0 {name=p48 lab=tm}
C {lab_pin.sym} 1160 530 0 0 {name=p49 lab=VSS}
T {1 um: empties ct in a few ns of pd} 1510 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 500 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 470 0 1 {name=p50 lab=tm}
C {lab_pin.sym} 1460 500 0 0 {name=p51 lab=PD}
C {lab_pin.sym} 1500 530 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 1500 500 0 1 {name=p53 lab=VSS}
T {0.3/0.5 um: little crossover current
on the slow ramp} 1830 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MT2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 470 0 1 {name=p54 lab=VDDA}
C {lab_pin.sym} 1780 500 0 0 {name=p55 lab=tm}
C {lab_pin.sym} 1820 530 0 1 {name=p56 lab=tmi}
C {lab_pin.sym} 1820 500 0 1 {name=p57 lab=VDDA}
T {0.3/0.5 um} 230 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MT3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 670 0 1 {name=p58 lab=tmi}
C {lab_pin.sym} 180 700 0 0 {name=p59 lab=tm}
C {lab_pin.sym} 220 730 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=p61 lab=VSS}
T {1 um} 550 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 670 0 1 {name=p62 lab=VDDA}
C {lab_pin.sym} 500 700 0 0 {name=p63 lab=tmi}
C {lab_pin.sym} 540 730 0 1 {name=p64 lab=tmd}
C {lab_pin.sym} 540 700 0 1 {name=p65 lab=VDDA}
T {0.5 um} 870 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=MT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 670 0 1 {name=p66 lab=tmd}
C {lab_pin.sym} 820 700 0 0 {name=p67 lab=tmi}
C {lab_pin.sym} 860 730 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 860 700 0 1 {name=p69 lab=VSS}
T {2 um: nor of pd and tmd} 1190 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 700 0 0 {name=MT6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 670 0 1 {name=p70 lab=VDDA}
C {lab_pin.sym} 1140 700 0 0 {name=p71 lab=PD}
C {lab_pin.sym} 1180 730 0 1 {name=p72 lab=fs}
C {lab_pin.sym} 1180 700 0 1 {name=p73 lab=VDDA}
T {2 um} 1510 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 700 0 0 {name=MT7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 670 0 1 {name=p74 lab=fs}
C {lab_pin.sym} 1460 700 0 0 {name=p75 lab=tmd}
C {lab_pin.sym} 1500 730 0 1 {name=p76 lab=fast}
C {lab_pin.sym} 1500 700 0 1 {name=p77 lab=VDDA}
T {1 um} 1830 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MT8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 670 0 1 {name=p78 lab=fast}
C {lab_pin.sym} 1780 700 0 0 {name=p79 lab=PD}
C {lab_pin.sym} 1820 730 0 1 {name=p80 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=p81 lab=VSS}
T {1 um} 230 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MT9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 870 0 1 {name=p82 lab=fast}
C {lab_pin.sym} 180 900 0 0 {name=p83 lab=tmd}
C {lab_pin.sym} 220 930 0 1 {name=p84 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=p85 lab=VSS}
T {4 um: drives the helper tops,
one stage after the pass switches} 550 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MT10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 870 0 1 {name=p86 lab=VDDA}
C {lab_pin.sym} 500 900 0 0 {name=p87 lab=fast}
C {lab_pin.sym} 540 930 0 1 {name=p88 lab=fastb}
C {lab_pin.sym} 540 900 0 1 {name=p89 lab=VDDA}
T {2 um} 870 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=MT11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 870 0 1 {name=p90 lab=fastb}
C {lab_pin.sym} 820 900 0 0 {name=p91 lab=fast}
C {lab_pin.sym} 860 930 0 1 {name=p92 lab=VSS}
C {lab_pin.sym} 860 900 0 1 {name=p93 lab=VSS}
T {16 x msh} 1190 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 900 0 0 {name=MFH l=0.13u w=10u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 870 0 1 {name=p94 lab=VDDA}
C {lab_pin.sym} 1140 900 0 0 {name=p95 lab=fastb}
C {lab_pin.sym} 1180 930 0 1 {name=p96 lab=fth}
C {lab_pin.sym} 1180 900 0 1 {name=p97 lab=VDDA}
T {16 x rh1 in parallel} 1510 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 900 0 0 {name=RFH1 w=0.5u l=99.9u model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1480 870 0 0 {name=p98 lab=fth}
C {lab_pin.sym} 1480 930 0 0 {name=p99 lab=fh}
T {16 x rh2: the helper keeps the main ratio} 1830 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RFH2 w=0.5u l=16.8u model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1800 870 0 0 {name=p100 lab=fh}
C {lab_pin.sym} 1800 930 0 0 {name=p101 lab=VSS}
T {10 um: 110 ohm at ss; it carries no dc current
once settled, so it is not in the ratio} 230 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MXH l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1070 0 1 {name=p102 lab=fh}
C {lab_pin.sym} 180 1100 0 0 {name=p103 lab=fast}
C {lab_pin.sym} 220 1130 0 1 {name=p104 lab=VCMH}
C {lab_pin.sym} 220 1100 0 1 {name=p105 lab=VSS}
T {16 x msc} 550 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MFC l=0.13u w=10u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 0 1 {name=p106 lab=VDDA}
C {lab_pin.sym} 500 1100 0 0 {name=p107 lab=fastb}
C {lab_pin.sym} 540 1130 0 1 {name=p108 lab=ftc}
C {lab_pin.sym} 540 1100 0 1 {name=p109 lab=VDDA}
T {16 x rc1 in parallel} 870 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1100 0 0 {name=RFC1 w=0.5u l=97.0u model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 840 1070 0 0 {name=p110 lab=ftc}
C {lab_pin.sym} 840 1130 0 0 {name=p111 lab=fc}
T {16 x rc2} 1190 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 1100 0 0 {name=RFC2 w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1160 1070 0 0 {name=p112 lab=fc}
C {lab_pin.sym} 1160 1130 0 0 {name=p113 lab=VSS}
T {10 um: as mxh} 1510 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1100 0 0 {name=MXC l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1070 0 1 {name=p114 lab=fc}
C {lab_pin.sym} 1460 1100 0 0 {name=p115 lab=fast}
C {lab_pin.sym} 1500 1130 0 1 {name=p116 lab=VCMC}
C {lab_pin.sym} 1500 1100 0 1 {name=p117 lab=VSS}
