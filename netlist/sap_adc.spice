* 6-bit 250 MS/s successive-approximation pipelined converter
.subckt sap_adc VDDA VDDD VSS INP INN REFP REFN CLK PD DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 READY

* bias and common-mode levels
xbias VDDA VSS PD IHS1 IHS2 IHS3 IHS4 IHS5 IHS6 IHR1 IHR2 IHR3 IHR4 IHR5 IHR6 IC1 IC2 IC3 IC4 IC5 IC6 bias
xvcm VDDA VSS PD VCMH VCMC vcm

* clocks
xclkin VDDD VSS CLK PD CK EN clkin
xclkgen VDDD VSS CK EN RA RB CA CB C6 WA WB W6 LA LB TRK TRKB SHT SHTB CKO RNA RNB clkgen

* samplers of both chains
xfront_s VDDA VSS INP INN SPP SPN TRK TRKB SHT SHTB frontend
xfront_r VDDA VSS REFP REFN RPP RPN TRK TRKB SHT SHTB frontend

* stages; each takes the previous outputs crossed
xstage1 VDDA VSS SPP SPN S1P S1N RPP RPN R1P R1N RA RNA CA VCMH VCMC IHS1 IHR1 IC1 CMP1 CMPB1 stage1
xstage2 VDDA VSS S1N S1P S2P S2N R1N R1P R2P R2N RB RNB CB VCMH VCMC IHS2 IHR2 IC2 CMP2 CMPB2 S21H S21L stage2
xstage3 VDDA VSS S2N S2P S3P S3N R2N R2P R3P R3N RA RNA CA VCMH VCMC IHS3 IHR3 IC3 CMP3 CMPB3 S31H S31L S32H S32L stage3
xstage4 VDDA VSS S3N S3P S4P S4N R3N R3P R4P R4N RB RNB CB VCMH VCMC IHS4 IHR4 IC4 CMP4 CMPB4 S41H S41L S42H S42L S43H S43L stage4
xstage5 VDDA VSS S4N S4P S5P S5N R4N R4P R5P R5N RA RNA CA VCMH VCMC IHS5 IHR5 IC5 CMP5 CMPB5 S51H S51L S52H S52L S53H S53L S54H S54L stage5
xstage6 VDDA VSS S5N S5P S6P S6N R5N R5P R6P R6N RB RNB C6 VCMH VCMC IHS6 IHR6 IC6 CMP6 CMPB6 S61H S61L S62H S62L S63H S63L S64H S64L S65H S65L stage6

* deadline latches, bit pipeline, selects and output register; the pipeline latches open with the
* node resets, so earlier selects change only while N is held at VCMC
xbits VDDD VSS CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 WA WB W6 LA LB RNA RNB CKO S21H S21L S31H S31L S32H S32L S41H S41L S42H S42L S43H S43L S51H S51L S52H S52L S53H S53L S54H S54L S61H S61L S62H S62L S63H S63L S64H S64L S65H S65L DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 bitlogic

* no wake-up sequencer yet, so READY stays low
xready READY VDDD VSS sg13g2_tielo

* estimated wiring of the long clock and select lines
xw_ra RA VSS cparasitic c=40f
xw_rb RB VSS cparasitic c=40f
xw_rna RNA VSS cparasitic c=40f
xw_rnb RNB VSS cparasitic c=40f
xw_ca CA VSS cparasitic c=15f
xw_cb CB VSS cparasitic c=15f
xw_c6 C6 VSS cparasitic c=15f
xw_trk TRK VSS cparasitic c=10f
xw_trkb TRKB VSS cparasitic c=10f
xw_sht SHT VSS cparasitic c=10f
xw_shtb SHTB VSS cparasitic c=10f
xw_cko CKO VSS cparasitic c=10f
xw_s21h S21H VSS cparasitic c=5f
xw_s21l S21L VSS cparasitic c=5f
xw_s31h S31H VSS cparasitic c=5f
xw_s31l S31L VSS cparasitic c=5f
xw_s32h S32H VSS cparasitic c=5f
xw_s32l S32L VSS cparasitic c=5f
xw_s41h S41H VSS cparasitic c=5f
xw_s41l S41L VSS cparasitic c=5f
xw_s42h S42H VSS cparasitic c=5f
xw_s42l S42L VSS cparasitic c=5f
xw_s43h S43H VSS cparasitic c=5f
xw_s43l S43L VSS cparasitic c=5f
xw_s51h S51H VSS cparasitic c=5f
xw_s51l S51L VSS cparasitic c=5f
xw_s52h S52H VSS cparasitic c=5f
xw_s52l S52L VSS cparasitic c=5f
xw_s53h S53H VSS cparasitic c=5f
xw_s53l S53L VSS cparasitic c=5f
xw_s54h S54H VSS cparasitic c=5f
xw_s54l S54L VSS cparasitic c=5f
xw_s61h S61H VSS cparasitic c=5f
xw_s61l S61L VSS cparasitic c=5f
xw_s62h S62H VSS cparasitic c=5f
xw_s62l S62L VSS cparasitic c=5f
xw_s63h S63H VSS cparasitic c=5f
xw_s63l S63L VSS cparasitic c=5f
xw_s64h S64H VSS cparasitic c=5f
xw_s64l S64L VSS cparasitic c=5f
xw_s65h S65H VSS cparasitic c=5f
xw_s65l S65L VSS cparasitic c=5f
.ends sap_adc
