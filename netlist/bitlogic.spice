.subckt bitlogic VDDD VSS CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 WA WB W6 LA LB RA RB CKO
+ S21H S21L S31H S31L S32H S32L S41H S41L S42H S42L
+ S43H S43L S51H S51L S52H S52L S53H S53L S54H S54L
+ S61H S61L S62H S62L S63H S63L S64H S64L S65H S65L
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0

* deadline latches
xdl1 dl1 CMP1 WA VDDD VSS sg13g2_dlhq_1 $ x1: four gate inputs at most
xdl2 dl2 CMP2 WB VDDD VSS sg13g2_dlhq_1 $ x1: four gate inputs at most
xdl3 dl3 CMP3 WA VDDD VSS sg13g2_dlhq_1 $ x1: four gate inputs at most
xdl4 dl4 CMP4 WB VDDD VSS sg13g2_dlhq_1 $ x1: four gate inputs at most
xdl5 dl5 CMP5 WA VDDD VSS sg13g2_dlhq_1 $ x1: four gate inputs at most
xdl6 dl6 CMP6 W6 VDDD VSS sg13g2_dlhq_1 $ x1: one latch input

* late-bit selects
* Each select passes a nand and an x4 buffer. The enable drives the top nmos of the nand, whose
* lower one has settled with the deadline latch.
xdn1 dn1 dl1 VDDD VSS sg13g2_inv_1 $ x1: one gate
xs21hn s21hn LB dl1 VDDD VSS sg13g2_nand2_2 $ x2: drives one x4 fast
xs21h S21H s21hn VDDD VSS sg13g2_inv_4 $ x4: 32 switch gates at most and wire
xs21ln s21ln LB dn1 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs21l S21L s21ln VDDD VSS sg13g2_inv_4 $ as xs21h
xdn2 dn2 dl2 VDDD VSS sg13g2_inv_1 $ as xdn1
xs32hn s32hn LA dl2 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs32h S32H s32hn VDDD VSS sg13g2_inv_4 $ as xs21h
xs32ln s32ln LA dn2 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs32l S32L s32ln VDDD VSS sg13g2_inv_4 $ as xs21h
xdn3 dn3 dl3 VDDD VSS sg13g2_inv_1 $ as xdn1
xs43hn s43hn LB dl3 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs43h S43H s43hn VDDD VSS sg13g2_inv_4 $ as xs21h
xs43ln s43ln LB dn3 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs43l S43L s43ln VDDD VSS sg13g2_inv_4 $ as xs21h
xdn4 dn4 dl4 VDDD VSS sg13g2_inv_1 $ as xdn1
xs54hn s54hn LA dl4 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs54h S54H s54hn VDDD VSS sg13g2_inv_4 $ as xs21h
xs54ln s54ln LA dn4 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs54l S54L s54ln VDDD VSS sg13g2_inv_4 $ as xs21h
xdn5 dn5 dl5 VDDD VSS sg13g2_inv_1 $ as xdn1
xs65hn s65hn LB dl5 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs65h S65H s65hn VDDD VSS sg13g2_inv_4 $ as xs21h
xs65ln s65ln LB dn5 VDDD VSS sg13g2_nand2_2 $ as xs21hn
xs65l S65L s65ln VDDD VSS sg13g2_inv_4 $ as xs21h

* bit pipeline
xp13 S31H dl1 RA VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn13 S31L S31H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp14 S41H S31H RB VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn14 S41L S41H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp15 S51H S41H RA VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn15 S51L S51H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp16 S61H S51H RB VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn16 S61L S61H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp24 S42H dl2 RB VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn24 S42L S42H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp25 S52H S42H RA VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn25 S52L S52H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp26 S62H S52H RB VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn26 S62L S62H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp35 S53H dl3 RA VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn35 S53L S53H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp36 S63H S53H RB VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn36 S63L S63H VDDD VSS sg13g2_inv_1 $ x1: one switch gate
xp46 S64H dl4 RB VDDD VSS sg13g2_dlhq_1 $ x1: one switch gate and one latch
xn46 S64L S64H VDDD VSS sg13g2_inv_1 $ x1: one switch gate

* alignment to the output register
xa1 a1 S61H RA VDDD VSS sg13g2_dlhq_1 $ x1: one latch input
xb1 b1 a1 RB VDDD VSS sg13g2_dlhq_1 $ x1: one flop input
xa2 a2 S62H RA VDDD VSS sg13g2_dlhq_1 $ x1: one latch input
xb2 b2 a2 RB VDDD VSS sg13g2_dlhq_1 $ x1: one flop input
xa3 a3 S63H RA VDDD VSS sg13g2_dlhq_1 $ x1: one latch input
xb3 b3 a3 RB VDDD VSS sg13g2_dlhq_1 $ x1: one flop input
xa4 a4 S64H RA VDDD VSS sg13g2_dlhq_1 $ x1: one latch input
xb4 b4 a4 RB VDDD VSS sg13g2_dlhq_1 $ x1: one flop input
xb5 b5 dl5 RB VDDD VSS sg13g2_dlhq_1 $ x1: one flop input
xa6 b6 dl6 RA VDDD VSS sg13g2_dlhq_1 $ x1: one flop input

* output register
xtie one VDDD VSS sg13g2_tiehi $ tie cell: no gate on the rail
xq1 DOUT5 CKO b1 one VDDD VSS sg13g2_dfrbpq_1 $ x1: one output load
xq2 DOUT4 CKO b2 one VDDD VSS sg13g2_dfrbpq_1 $ x1: one output load
xq3 DOUT3 CKO b3 one VDDD VSS sg13g2_dfrbpq_1 $ x1: one output load
xq4 DOUT2 CKO b4 one VDDD VSS sg13g2_dfrbpq_1 $ x1: one output load
xq5 DOUT1 CKO b5 one VDDD VSS sg13g2_dfrbpq_1 $ x1: one output load
xq6 DOUT0 CKO b6 one VDDD VSS sg13g2_dfrbpq_1 $ x1: one output load
.ends bitlogic
