v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: bootstrapped input switches and plate short of stage 1} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GTP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {4 um: 150 ohm on 220 fF, 33 ps} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=INN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GTN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=PN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {4 um: matches M1} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=PP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=GSH}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=PN}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {2 um: plates equal in 0.2 ns} 640 -20 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p13 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p14 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p15 lab=INN}
C {iopin.sym} -300 -240 0 0 {name=p16 lab=PP}
C {iopin.sym} -300 -220 0 0 {name=p17 lab=PN}
C {ipin.sym} -300 -200 0 0 {name=p18 lab=GTP}
C {ipin.sym} -300 -180 0 0 {name=p19 lab=GTN}
C {ipin.sym} -300 -160 0 0 {name=p20 lab=GSH}
