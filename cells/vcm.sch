v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=PD}
C {opin.sym} 0 -140 0 0 {name=p4 lab=VCMH}
C {opin.sym} 0 -120 0 0 {name=p5 lab=VCMC}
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
T {8 x 10 um: 0.8 % of the top resistor at ss} 1510 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MSH l=0.13u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 70 0 1 {name=p22 lab=VDDA}
C {lab_pin.sym} 1460 100 0 0 {name=p23 lab=PD}
C {lab_pin.sym} 1500 130 0 1 {name=p24 lab=th}
C {lab_pin.sym} 1500 100 0 1 {name=p25 lab=VDDA}
T {12.9 kohm: 80 ua at 1.2 v, 1.8 kohm source
clears the wake-up bump of the followers four times faster} 1830 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RH1 w=0.5u l=24.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {name=p26 lab=th}
C {lab_pin.sym} 1800 130 0 0 {name=p27 lab=VCMH}
T {2.1 kohm: ratio 0.14, 0.151 v at 1.08 v} 230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RH2 w=0.5u l=4.02u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=p28 lab=VCMH}
C {lab_pin.sym} 200 330 0 0 {name=p29 lab=VSS}
T {24 pF: 0.5 mV ripple with 1 um switches} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 300 0 0 {name=CH1 model=cap_cmim w=30u l=30u m=18 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=p30 lab=VCMH}
C {lab_pin.sym} 520 330 0 0 {name=p31 lab=VSS}
T {4.8 pF: 0.14 of 34.6 pF, loads included} 870 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=CH2 model=cap_cmim w=28.31u l=28.31u m=4 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=p32 lab=VCMH}
C {lab_pin.sym} 840 330 0 0 {name=p33 lab=pdbh}
T {8 x 10 um: 0.8 % of the top resistor at ss} 1190 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 300 0 0 {name=MSC l=0.13u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 270 0 1 {name=p34 lab=VDDA}
C {lab_pin.sym} 1140 300 0 0 {name=p35 lab=PD}
C {lab_pin.sym} 1180 330 0 1 {name=p36 lab=tc}
C {lab_pin.sym} 1180 300 0 1 {name=p37 lab=VDDA}
T {12.6 kohm: 80 ua at 1.2 v, 2 kohm source} 1510 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 300 0 0 {name=RC1 w=0.5u l=24.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 270 0 0 {name=p38 lab=tc}
C {lab_pin.sym} 1480 330 0 0 {name=p39 lab=VCMC}
T {2.5 kohm: ratio 1/6} 1830 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RC2 w=0.5u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=p40 lab=VCMC}
C {lab_pin.sym} 1800 330 0 0 {name=p41 lab=VSS}
T {13.5 pF: 0.5 mV ripple} 230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CC1 model=cap_cmim w=30u l=30u m=10 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=p42 lab=VCMC}
C {lab_pin.sym} 200 530 0 0 {name=p43 lab=VSS}
T {3.1 pF: 1/6 of 18.6 pF, loads included} 550 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 500 0 0 {name=CC2 model=cap_cmim w=31.95u l=31.95u m=2 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=p44 lab=VCMC}
C {lab_pin.sym} 520 530 0 0 {name=p45 lab=pdbc}
