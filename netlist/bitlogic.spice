.subckt bitlogic VDDD VSS CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 WA WB LA LB RA RB CKO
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
xdl6 dl6 CMP6 WB VDDD VSS sg13g2_dlhq_1 $ x1: four gate inputs at most

* late-bit selects
xs21h S21H dl1 LB VDDD VSS sg13g2_and2_1 $ x1: one switch gate
xs21l S21L dl1 LB VDDD VSS sg13g2_nor2b_1 $ x1: one switch gate
xs32h S32H dl2 LA VDDD VSS sg13g2_and2_1 $ x1: one switch gate
xs32l S32L dl2 LA VDDD VSS sg13g2_nor2b_1 $ x1: one switch gate
xs43h S43H dl3 LB VDDD VSS sg13g2_and2_1 $ x1: one switch gate
xs43l S43L dl3 LB VDDD VSS sg13g2_nor2b_1 $ x1: one switch gate
xs54h S54H dl4 LA VDDD VSS sg13g2_and2_1 $ x1: one switch gate
xs54l S54L dl4 LA VDDD VSS sg13g2_nor2b_1 $ x1: one switch gate
xs65h S65H dl5 LB VDDD VSS sg13g2_and2_1 $ x1: one switch gate
xs65l S65L dl5 LB VDDD VSS sg13g2_nor2b_1 $ x1: one switch gate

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
