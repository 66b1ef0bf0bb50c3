v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacbit: switches of one unit of a bit's capacitor pairs, plates TA to TD} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=TA}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=SL}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=NP}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {0.3 um: 7 ps rc on 2.5 fF, 0.2 fF junction} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=TB}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=SH}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=NP}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l17 lab=TC}
C {lab_pin.sym} 280 400 0 0 {name=l18 lab=SH}
C {lab_pin.sym} 320 430 0 1 {name=l19 lab=NN}
C {lab_pin.sym} 320 400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 570 0 1 {name=l21 lab=TD}
C {lab_pin.sym} 280 600 0 0 {name=l22 lab=SL}
C {lab_pin.sym} 320 630 0 1 {name=l23 lab=NN}
C {lab_pin.sym} 320 600 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=TA}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VCMC}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
T {0.3 um: resets 2.5 fF well inside a phase} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=TB}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=VCMC}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 1 {name=l33 lab=TC}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=VCMC}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 570 0 1 {name=l37 lab=TD}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=VCMC}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p41 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p42 lab=VCMC}
C {ipin.sym} -300 -260 0 0 {name=p43 lab=RST}
C {iopin.sym} -300 -200 0 0 {name=p46 lab=NP}
C {iopin.sym} -300 -180 0 0 {name=p47 lab=NN}
C {ipin.sym} -300 -160 0 0 {name=p48 lab=SH}
C {ipin.sym} -300 -140 0 0 {name=p49 lab=SL}
C {iopin.sym} -300 -120 0 0 {name=p50 lab=TA}
C {iopin.sym} -300 -100 0 0 {name=p51 lab=TB}
C {iopin.sym} -300 -80 0 0 {name=p52 lab=TC}
C {iopin.sym} -300 -60 0 0 {name=p53 lab=TD}
