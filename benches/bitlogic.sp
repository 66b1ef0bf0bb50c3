bit logic behind the clock generator, checked against a comparator pattern
.include ../netlist/clkin.spice
.include ../netlist/clkgen.spice
.include ../netlist/bitlogic.spice
.include ../tests/cases/bitlogic_stimulus.spice

* power-up from 0 V with PD high
vdd vddd 0 pwl(0 0 1n {vddd})

* clock and power-down through 50 ohm with 50 ps edges
vclk clks 0 pulse(0 {vddd} 2n 50p 50p 1.95n 4n)
rclk clks clk 50
vpd pds 0 pwl(0 0 1n {vddd} 1.2n {vddd} 1.25n 0)
rpd pds pd 50

xin vddd 0 clk pd ck en clkin
xgen vddd 0 ck en ra rb ca cb c6 wa wb w6 la lb trk trkb sht shtb cko rna rnb clkgen
xbits vddd 0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 wa wb w6 la lb rna rnb cko s21h s21l s31h s31l s32h
+ s32l s41h s41l s42h s42l s43h s43l s51h s51l s52h s52l s53h s53l s54h s54l s61h s61l
+ s62h s62l s63h s63l s64h s64l s65h s65l dout5 dout4 dout3 dout2 dout1 dout0 bitlogic

* wire and gate loads of the converter, the switch gates estimated
xwra ra 0 cparasitic c=155f
xwrb rb 0 cparasitic c=155f
xwrna rna 0 cparasitic c=215f
xwrnb rnb 0 cparasitic c=240f
xwca ca 0 cparasitic c=55f
xwcb cb 0 cparasitic c=37f
xwc6 c6 0 cparasitic c=25f
xwtrk trk 0 cparasitic c=20f
xwtrkb trkb 0 cparasitic c=20f
xwsht sht 0 cparasitic c=20f
xwshtb shtb 0 cparasitic c=20f
xwcko cko 0 cparasitic c=5f

* dac switch gates and output pins, estimated: 0.7 ff for each switch gate and 5 ff of wire
xws21h s21h 0 cparasitic c=27f
xws21l s21l 0 cparasitic c=27f
xws31h s31h 0 cparasitic c=27f
xws31l s31l 0 cparasitic c=27f
xws32h s32h 0 cparasitic c=16f
xws32l s32l 0 cparasitic c=16f
xws41h s41h 0 cparasitic c=27f
xws41l s41l 0 cparasitic c=27f
xws42h s42h 0 cparasitic c=16f
xws42l s42l 0 cparasitic c=16f
xws43h s43h 0 cparasitic c=11f
xws43l s43l 0 cparasitic c=11f
xws51h s51h 0 cparasitic c=27f
xws51l s51l 0 cparasitic c=27f
xws52h s52h 0 cparasitic c=16f
xws52l s52l 0 cparasitic c=16f
xws53h s53h 0 cparasitic c=11f
xws53l s53l 0 cparasitic c=11f
xws54h s54h 0 cparasitic c=8f
xws54l s54l 0 cparasitic c=8f
xws61h s61h 0 cparasitic c=27f
xws61l s61l 0 cparasitic c=27f
xws62h s62h 0 cparasitic c=16f
xws62l s62l 0 cparasitic c=16f
xws63h s63h 0 cparasitic c=11f
xws63l s63l 0 cparasitic c=11f
xws64h s64h 0 cparasitic c=8f
xws64l s64l 0 cparasitic c=8f
xws65h s65h 0 cparasitic c=6f
xws65l s65l 0 cparasitic c=6f
xwdout5 dout5 0 cparasitic c=10f
xwdout4 dout4 0 cparasitic c=10f
xwdout3 dout3 0 cparasitic c=10f
xwdout2 dout2 0 cparasitic c=10f
xwdout1 dout1 0 cparasitic c=10f
xwdout0 dout0 0 cparasitic c=10f

* comparator stand-ins: decision delay taps on each compare clock
* Taps 0 to 4 are short-channel gates like the deadline delay, so they decide at about 0.1 to 0.6
* of the deadline at every corner, ahead of it by more than the latch needs. Tap 5 decides after
* the deadline on the odd clock and between the two deadlines on the even one. Tap 6, on
* comparator 6 alone, decides after the bit-6 deadline. The even taps run on C6, which rises with
* CB and falls after the bit-6 deadline; the latches of bits 2 and 4 have closed long before.
xta0 ta0 ca vddd 0 sg13g2_buf_1
xta1 ta1 ca vddd 0 sg13g2_dlygate4sd1_1
xta2a ta2a ta1 vddd 0 sg13g2_inv_1
xta2 ta2 ta2a vddd 0 sg13g2_inv_1
xta3a ta3a ca ca ca ca vddd 0 sg13g2_nand4_1
xta3 ta3 ta3a ta3a vddd 0 sg13g2_nor2_1
xta4a ta4a ta3 vddd 0 sg13g2_inv_1
xta4 ta4 ta4a vddd 0 sg13g2_inv_1
xtb0 tb0 c6 vddd 0 sg13g2_buf_1
xtb1 tb1 c6 vddd 0 sg13g2_dlygate4sd1_1
xtb2a tb2a tb1 vddd 0 sg13g2_inv_1
xtb2 tb2 tb2a vddd 0 sg13g2_inv_1
xtb3a tb3a c6 c6 c6 c6 vddd 0 sg13g2_nand4_1
xtb3 tb3 tb3a tb3a vddd 0 sg13g2_nor2_1
xtb4a tb4a tb3 vddd 0 sg13g2_inv_1
xtb4 tb4 tb4a vddd 0 sg13g2_inv_1
xta5a ta5a ca vddd 0 sg13g2_dlygate4sd3_1
xta5b ta5b ta5a vddd 0 sg13g2_dlygate4sd3_1
xta5 ta5 ta5b vddd 0 sg13g2_dlygate4sd1_1
xtb5a tb5a tb0 tb0 tb0 tb0 vddd 0 sg13g2_nand4_1
xtb5b tb5b tb5a tb5a tb5a vddd 0 sg13g2_nor3_1
xtb5c tb5c tb5b tb5b vddd 0 sg13g2_nand2_1
xtb5d tb5d tb5c tb5c vddd 0 sg13g2_nor2_1
xtb5 tb5 tb5d vddd 0 sg13g2_dlygate4sd1_1
xtb6a tb6a c6 vddd 0 sg13g2_dlygate4sd3_1
xtb6b tb6b tb6a vddd 0 sg13g2_dlygate4sd3_1
xtb6c tb6c tb6b vddd 0 sg13g2_dlygate4sd3_1
xtb6 tb6 tb6c vddd 0 sg13g2_dlygate4sd3_1

* comparator outputs: bit times the chosen tap, through 50 ohm
bcmp1 cmp1s 0 v = v(bit1) * (v(tap1) < 0.5 ? v(ta0) : v(tap1) < 1.5 ? v(ta1) : v(tap1) < 2.5 ? v(ta2) : v(tap1) < 3.5 ? v(ta3) : v(tap1) < 4.5 ? v(ta4) : v(ta5))
rcmp1 cmp1s cmp1 50
bcmp2 cmp2s 0 v = v(bit2) * (v(tap2) < 0.5 ? v(tb0) : v(tap2) < 1.5 ? v(tb1) : v(tap2) < 2.5 ? v(tb2) : v(tap2) < 3.5 ? v(tb3) : v(tap2) < 4.5 ? v(tb4) : v(tb5))
rcmp2 cmp2s cmp2 50
bcmp3 cmp3s 0 v = v(bit3) * (v(tap3) < 0.5 ? v(ta0) : v(tap3) < 1.5 ? v(ta1) : v(tap3) < 2.5 ? v(ta2) : v(tap3) < 3.5 ? v(ta3) : v(tap3) < 4.5 ? v(ta4) : v(ta5))
rcmp3 cmp3s cmp3 50
bcmp4 cmp4s 0 v = v(bit4) * (v(tap4) < 0.5 ? v(tb0) : v(tap4) < 1.5 ? v(tb1) : v(tap4) < 2.5 ? v(tb2) : v(tap4) < 3.5 ? v(tb3) : v(tap4) < 4.5 ? v(tb4) : v(tb5))
rcmp4 cmp4s cmp4 50
bcmp5 cmp5s 0 v = v(bit5) * (v(tap5) < 0.5 ? v(ta0) : v(tap5) < 1.5 ? v(ta1) : v(tap5) < 2.5 ? v(ta2) : v(tap5) < 3.5 ? v(ta3) : v(tap5) < 4.5 ? v(ta4) : v(ta5))
rcmp5 cmp5s cmp5 50
bcmp6 cmp6s 0 v = v(bit6) * (v(tap6) < 0.5 ? v(tb0) : v(tap6) < 1.5 ? v(tb1) : v(tap6) < 2.5 ? v(tb2) : v(tap6) < 3.5 ? v(tb3) : v(tap6) < 4.5 ? v(tb4) : v(tap6) < 5.5 ? v(tb5) : v(tb6))
rcmp6 cmp6s cmp6 50

.control
set num_threads=1
save vddd ra rb rna rnb ca cb cko s21h s21l s31h s31l s32h s32l s41h s41l s42h s42l s43h s43l s51h s51l
+ s52h s52l s53h s53l s54h s54l s61h s61l s62h s62l s63h s63l s64h s64l s65h s65l dout5
+ dout4 dout3 dout2 dout1 dout0
tran 20p 66n
rusage time totiter accept
linearize
set wr_singlescale
set wr_vecnames
wrdata bitlogic.dat vddd ra rb rna rnb ca cb cko s21h s21l s31h s31l s32h s32l s41h s41l s42h s42l s43h
+ s43l s51h s51l s52h s52l s53h s53l s54h s54l s61h s61l s62h s62l s63h s63l s64h s64l
+ s65h s65l dout5 dout4 dout3 dout2 dout1 dout0
rusage
.endc
.end
