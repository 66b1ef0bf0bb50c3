late dac step of stage 2: n2 at the compare edge against its settled value, input 0.1 lsb above t1
.include ../netlist/frontend.spice
.include ../netlist/stage.spice
.include ../netlist/clkin.spice
.include ../netlist/clkgen.spice
.param cm=0.6
* the figures are tens of microvolts on nodes near 0.2 V, below what reltol=1e-3 resolves
.option reltol=1e-4

vdda vdda 0 {vdd}
* the logic supply ramps from 0 V with PD high, so the latches start from the trivial operating point
vddd vddd 0 pwl(0 0 1n {vddd})

* bias and common-mode levels awake from the operating point, so the run needs no wake-up
vbpd bpd 0 0
xbias vdda 0 bpd ihs1 ihs2 ihs3 ihs4 ihs5 ihs6 ihr1 ihr2 ihr3 ihr4 ihr5 ihr6 ic1 ic2 ic3 ic4 ic5 ic6 bias
xvcm vdda 0 bpd vcmh vcmc vcm

* clock through 50 ohm with 50 ps edges, rising at 2 and 6 ns and at 10 + 4n ns for sample n;
* the low phase after sample 17 lasts 6 ns, so stage 2 holds that sample long enough to settle
vclk clk_src 0 pwl(0 0 2n 0 2.05n {vddd} 4n {vddd} 4.05n 0 6n 0 6.05n {vddd} 8n {vddd} 8.05n 0 10n 0 10.05n {vddd}
+ 12n {vddd} 12.05n 0 14n 0 14.05n {vddd} 16n {vddd} 16.05n 0 18n 0 18.05n {vddd} 20n {vddd}
+ 20.05n 0 22n 0 22.05n {vddd} 24n {vddd} 24.05n 0 26n 0 26.05n {vddd} 28n {vddd} 28.05n 0 30n 0
+ 30.05n {vddd} 32n {vddd} 32.05n 0 34n 0 34.05n {vddd} 36n {vddd} 36.05n 0 38n 0 38.05n {vddd}
+ 40n {vddd} 40.05n 0 42n 0 42.05n {vddd} 44n {vddd} 44.05n 0 46n 0 46.05n {vddd} 48n {vddd}
+ 48.05n 0 50n 0 50.05n {vddd} 52n {vddd} 52.05n 0 54n 0 54.05n {vddd} 56n {vddd} 56.05n 0 58n 0
+ 58.05n {vddd} 60n {vddd} 60.05n 0 62n 0 62.05n {vddd} 64n {vddd} 64.05n 0 66n 0 66.05n {vddd}
+ 68n {vddd} 68.05n 0 70n 0 70.05n {vddd} 72n {vddd} 72.05n 0 74n 0 74.05n {vddd} 76n {vddd}
+ 76.05n 0 78n 0 78.05n {vddd} 80n {vddd} 80.05n 0 86n 0 86.05n {vddd} 88n {vddd} 88.05n 0)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 1n {vddd} 1.2n {vddd} 1.25n 0)
rpd pd_src pd 50

* differential input, each sample changed 1.5 ns after its CLK edge while the sampler holds:
* the code 31 centre (-3.906 mV) at every even sample, 0.1 lsb above t1 (781.25 uV) at 1, 3 and 17,
* and ties at 5, 7, 9, 11, 13 and 15 (0.4, 0.2, 0.05, 0.025, 0.0125 lsb and 0)
vdif dif 0 pwl(0 -3.90625m 11.5n -3.90625m 11.55n 781.25u 15.5n 781.25u 15.55n -3.90625m 19.5n -3.90625m
+ 19.55n 781.25u 23.5n 781.25u 23.55n -3.90625m 27.5n -3.90625m 27.55n 3.125m 31.5n 3.125m
+ 31.55n -3.90625m 35.5n -3.90625m 35.55n 1.5625m 39.5n 1.5625m 39.55n -3.90625m 43.5n -3.90625m
+ 43.55n 390.625u 47.5n 390.625u 47.55n -3.90625m 51.5n -3.90625m 51.55n 195.3125u 55.5n 195.3125u
+ 55.55n -3.90625m 59.5n -3.90625m 59.55n 97.65625u 63.5n 97.65625u 63.55n -3.90625m
+ 67.5n -3.90625m 67.55n 0 71.5n 0 71.55n -3.90625m 75.5n -3.90625m 75.55n 781.25u)
bip ip_src 0 v={cm} + v(dif) / 2
bin in_src 0 v={cm} - v(dif) / 2
rip ip_src ip 50
rin in_src in 50

* reference, 0.25 V about the input common mode
vrp rp_src 0 {cm + 0.125}
vrn rn_src 0 {cm - 0.125}
rrp rp_src rp 50
rrn rn_src rn 50

* clocks
xin vddd 0 clk pd ck en clkin
xgen vddd 0 ck en ra rb ca cb c6 wa wb w6 la lb trk trkb sht shtb cko rna rnb clkgen

* deadline latches, selects and pipeline latch of bitlogic that stages 2 and 3 use
xdl1 dl1 cmp1 wa vddd 0 sg13g2_dlhq_1
xdl2 dl2 cmp2 wb vddd 0 sg13g2_dlhq_1
xdn1 dn1 dl1 vddd 0 sg13g2_inv_1
xs21hn s21hn lb dl1 vddd 0 sg13g2_nand2_2
xs21h s21h s21hn vddd 0 sg13g2_inv_4
xs21ln s21ln lb dn1 vddd 0 sg13g2_nand2_2
xs21l s21l s21ln vddd 0 sg13g2_inv_4
xdn2 dn2 dl2 vddd 0 sg13g2_inv_1
xs32hn s32hn la dl2 vddd 0 sg13g2_nand2_2
xs32h s32h s32hn vddd 0 sg13g2_inv_4
xs32ln s32ln la dn2 vddd 0 sg13g2_nand2_2
xs32l s32l s32ln vddd 0 sg13g2_inv_4
xp13 s31h dl1 rna vddd 0 sg13g2_dlhq_1
xn13 s31l s31h vddd 0 sg13g2_inv_1

* both chains: samplers, stages 1 and 2, stage 3 as the load of stage 2
xfs vdda 0 ip in spp spn trk trkb sht shtb frontend
xfr vdda 0 rp rn rpp rpn trk trkb sht shtb frontend
xs1 vdda 0 spp spn s1p s1n rpp rpn r1p r1n ra rna ca vcmh vcmc ihs1 ihr1 ic1 cmp1 cmpb1 stage1
xs2 vdda 0 s1n s1p s2p s2n r1n r1p r2p r2n rb rnb cb vcmh vcmc ihs2 ihr2 ic2 cmp2 cmpb2 s21h s21l stage2
xs3 vdda 0 s2n s2p s3p s3n r2n r2p r3p r3n ra rna ca vcmh vcmc ihs3 ihr3 ic3 cmp3 cmpb3 s31h s31l s32h s32l stage3

* wiring as in sap_adc
xw_ra ra 0 cparasitic c=60f
xw_rb rb 0 cparasitic c=60f
xw_ca ca 0 cparasitic c=15f
xw_cb cb 0 cparasitic c=15f
xw_trk trk 0 cparasitic c=10f
xw_trkb trkb 0 cparasitic c=10f
xw_sht sht 0 cparasitic c=10f
xw_shtb shtb 0 cparasitic c=10f
xw_cko cko 0 cparasitic c=10f
xw_s21h s21h 0 cparasitic c=5f
xw_s21l s21l 0 cparasitic c=5f
xw_s31h s31h 0 cparasitic c=5f
xw_s31l s31l 0 cparasitic c=5f
xw_s32h s32h 0 cparasitic c=5f
xw_s32l s32l 0 cparasitic c=5f

* loads of the stages and logic left out, so the clock edges keep their converter timing:
* the reset switch gates as devices, the rest estimated
xg5 vcmc ra vcmc 0 sg13_lv_nmos w=70u l=0.13u ng=1 m=1 as=23.80p ad=23.80p ps=140.68u pd=140.68u $ 70 um: reset gates of stage 5
xg46 vcmc rb vcmc 0 sg13_lv_nmos w=138.8u l=0.13u ng=1 m=1 as=47.19p ad=47.19p ps=278.28u pd=278.28u $ 138.8 um: reset gates of stages 4 and 6
xl_ra ra 0 cparasitic c=25f
xl_rb rb 0 cparasitic c=30f
xl_ca ca 0 cparasitic c=20f
xl_cb cb 0 cparasitic c=20f
xl_c6 c6 0 cparasitic c=35f
xl_wa wa 0 cparasitic c=6f
xl_wb wb 0 cparasitic c=6f
xl_la la 0 cparasitic c=5f
xl_lb lb 0 cparasitic c=10f
xl_cko cko 0 cparasitic c=20f

.csparam half={vddd / 2}

.control
save v(xs2.np) v(xs2.nn) v(xs2.xcore.xcmp.dp) v(xs2.xcore.xcmp.dn) v(xs2.xcore.xcmp.hs) v(xs2.xcore.xhold_s.gp) v(xs2.xcore.xhold_s.gn) v(ca) v(cb) v(wa) v(cmp1) v(dl1) v(s21h) v(s21l) v(xs1.xcore.xcmp.lp) v(xs1.xcore.xcmp.ln)
* The operating point has no DC solution that Newton iteration, gmin or source stepping finds, and
* the transient fallback that a tran starts runs only 100 of its steps (2 ns), too short for the bias
* and VCM cells: a transient of 2 us with the supplies ramped over 10 ns finds it instead
optran 0 0 0 1n 2u 10n
tran 20p 87.2n 0 50p
let n2 = v(xs2.np) - v(xs2.nn)
let pre = v(xs2.xcore.xcmp.dp) - v(xs2.xcore.xcmp.dn)
let split = abs(v(xs1.xcore.xcmp.lp) - v(xs1.xcore.xcmp.ln))

* stage 2 compares sample 3 at about 26.6 ns; sample 17, whose hold is stretched, is read at the same
* instant of its own cycle (56 ns later) and again at its own compare edge, when it has settled
meas tran fast when v(cb)=$&half rise=1 td=25.5n
let early = fast + 56n
meas tran slow when v(cb)=$&half rise=1 td=85.5n
meas tran n2_early find n2 at=$&early
meas tran n2_settled find n2 at=$&slow
meas tran pre_early find pre at=$&early
meas tran pre_settled find pre at=$&slow
meas tran bit_settled find v(s21h) at=$&slow

* lsb at n2 from the settled value, whose threshold t1 is +125 mV for bit 1 = 1 and -125 mV for 0
let target_bit = 1 * (bit_settled gt half)
let n2_gain = abs(n2_settled / (781.25u - (2 * target_bit - 1) * 125m))
let lsb = n2_gain * 0.5 / 64
let residual_lsb = abs(n2_early - n2_settled) / lsb
let preamp_residual_lsb = abs(pre_early - pre_settled) / abs(pre_settled / n2_settled) / lsb
print target_bit n2_gain residual_lsb preamp_residual_lsb

* margin from comparator 2's hold switches opening (their gate through half the supply) to stage 2's
* hold gates moving 2 mV apart as the stage resets, at the compare edge of sample 3; the gates first move
* together with the feedthrough of stage 1's clamps, which N does not see
meas tran hs_open when v(xs2.xcore.xcmp.hs)=$&half fall=1 td=$&fast
let g_diff = v(xs2.xcore.xhold_s.gp) - v(xs2.xcore.xhold_s.gn)
meas tran g_held find g_diff at=$&fast
let g_shift = abs(g_diff - g_held)
meas tran g_move when g_shift=2m rise=1 td=$&fast
let hold_margin_ns = 1e9 * (g_move - hs_open)
print hold_margin_ns

* for each tie sample, from the compare edge of comparator 1 (ca rising): its deadline (wa falling), the bit
* left in dl1, the select of that bit turning on, the other select, dl1 after the select is on, the
* decision of comparator 1 (its latch nodes apart) and the bit it reached before its reset
meas tran wa1 when v(wa)=$&half fall=1 td=15.5n
meas tran ca1 when v(ca)=$&half rise=1 td=15.5n
meas tran bit1 find v(dl1) at=18.5n
let high1 = 1 * (bit1 gt half)
let right1 = high1 * v(s21h) + (1 - high1) * v(s21l)
let wrong1 = (1 - high1) * v(s21h) + high1 * v(s21l)
meas tran on1 when right1=$&half rise=1 td=$&ca1
meas tran stray1 max wrong1 from=$&ca1 to=18.5n
meas tran top1 max v(dl1) from=$&on1 to=18.5n
meas tran bottom1 min v(dl1) from=$&on1 to=18.5n
meas tran decide1 when split=$&half rise=1 td=$&ca1
meas tran out1 find v(cmp1) at=18.2n

meas tran wa3 when v(wa)=$&half fall=1 td=23.5n
meas tran ca3 when v(ca)=$&half rise=1 td=23.5n
meas tran bit3 find v(dl1) at=26.5n
let high3 = 1 * (bit3 gt half)
let right3 = high3 * v(s21h) + (1 - high3) * v(s21l)
let wrong3 = (1 - high3) * v(s21h) + high3 * v(s21l)
meas tran on3 when right3=$&half rise=1 td=$&ca3
meas tran stray3 max wrong3 from=$&ca3 to=26.5n
meas tran top3 max v(dl1) from=$&on3 to=26.5n
meas tran bottom3 min v(dl1) from=$&on3 to=26.5n
meas tran decide3 when split=$&half rise=1 td=$&ca3
meas tran out3 find v(cmp1) at=26.2n

meas tran wa5 when v(wa)=$&half fall=1 td=31.5n
meas tran ca5 when v(ca)=$&half rise=1 td=31.5n
meas tran bit5 find v(dl1) at=34.5n
let high5 = 1 * (bit5 gt half)
let right5 = high5 * v(s21h) + (1 - high5) * v(s21l)
let wrong5 = (1 - high5) * v(s21h) + high5 * v(s21l)
meas tran on5 when right5=$&half rise=1 td=$&ca5
meas tran stray5 max wrong5 from=$&ca5 to=34.5n
meas tran top5 max v(dl1) from=$&on5 to=34.5n
meas tran bottom5 min v(dl1) from=$&on5 to=34.5n
meas tran decide5 when split=$&half rise=1 td=$&ca5
meas tran out5 find v(cmp1) at=34.2n

meas tran wa7 when v(wa)=$&half fall=1 td=39.5n
meas tran ca7 when v(ca)=$&half rise=1 td=39.5n
meas tran bit7 find v(dl1) at=42.5n
let high7 = 1 * (bit7 gt half)
let right7 = high7 * v(s21h) + (1 - high7) * v(s21l)
let wrong7 = (1 - high7) * v(s21h) + high7 * v(s21l)
meas tran on7 when right7=$&half rise=1 td=$&ca7
meas tran stray7 max wrong7 from=$&ca7 to=42.5n
meas tran top7 max v(dl1) from=$&on7 to=42.5n
meas tran bottom7 min v(dl1) from=$&on7 to=42.5n
meas tran decide7 when split=$&half rise=1 td=$&ca7
meas tran out7 find v(cmp1) at=42.2n

meas tran wa9 when v(wa)=$&half fall=1 td=47.5n
meas tran ca9 when v(ca)=$&half rise=1 td=47.5n
meas tran bit9 find v(dl1) at=50.5n
let high9 = 1 * (bit9 gt half)
let right9 = high9 * v(s21h) + (1 - high9) * v(s21l)
let wrong9 = (1 - high9) * v(s21h) + high9 * v(s21l)
meas tran on9 when right9=$&half rise=1 td=$&ca9
meas tran stray9 max wrong9 from=$&ca9 to=50.5n
meas tran top9 max v(dl1) from=$&on9 to=50.5n
meas tran bottom9 min v(dl1) from=$&on9 to=50.5n
meas tran decide9 when split=$&half rise=1 td=$&ca9
meas tran out9 find v(cmp1) at=50.2n

meas tran wa11 when v(wa)=$&half fall=1 td=55.5n
meas tran ca11 when v(ca)=$&half rise=1 td=55.5n
meas tran bit11 find v(dl1) at=58.5n
let high11 = 1 * (bit11 gt half)
let right11 = high11 * v(s21h) + (1 - high11) * v(s21l)
let wrong11 = (1 - high11) * v(s21h) + high11 * v(s21l)
meas tran on11 when right11=$&half rise=1 td=$&ca11
meas tran stray11 max wrong11 from=$&ca11 to=58.5n
meas tran top11 max v(dl1) from=$&on11 to=58.5n
meas tran bottom11 min v(dl1) from=$&on11 to=58.5n
meas tran decide11 when split=$&half rise=1 td=$&ca11
meas tran out11 find v(cmp1) at=58.2n

meas tran wa13 when v(wa)=$&half fall=1 td=63.5n
meas tran ca13 when v(ca)=$&half rise=1 td=63.5n
meas tran bit13 find v(dl1) at=66.5n
let high13 = 1 * (bit13 gt half)
let right13 = high13 * v(s21h) + (1 - high13) * v(s21l)
let wrong13 = (1 - high13) * v(s21h) + high13 * v(s21l)
meas tran on13 when right13=$&half rise=1 td=$&ca13
meas tran stray13 max wrong13 from=$&ca13 to=66.5n
meas tran top13 max v(dl1) from=$&on13 to=66.5n
meas tran bottom13 min v(dl1) from=$&on13 to=66.5n
meas tran decide13 when split=$&half rise=1 td=$&ca13
meas tran out13 find v(cmp1) at=66.2n

meas tran wa15 when v(wa)=$&half fall=1 td=71.5n
meas tran ca15 when v(ca)=$&half rise=1 td=71.5n
meas tran bit15 find v(dl1) at=74.5n
let high15 = 1 * (bit15 gt half)
let right15 = high15 * v(s21h) + (1 - high15) * v(s21l)
let wrong15 = (1 - high15) * v(s21h) + high15 * v(s21l)
meas tran on15 when right15=$&half rise=1 td=$&ca15
meas tran stray15 max wrong15 from=$&ca15 to=74.5n
meas tran top15 max v(dl1) from=$&on15 to=74.5n
meas tran bottom15 min v(dl1) from=$&on15 to=74.5n
meas tran decide15 when split=$&half rise=1 td=$&ca15
meas tran out15 find v(cmp1) at=74.2n

meas tran wa17 when v(wa)=$&half fall=1 td=79.5n
meas tran ca17 when v(ca)=$&half rise=1 td=79.5n
meas tran bit17 find v(dl1) at=82.5n
let high17 = 1 * (bit17 gt half)
let right17 = high17 * v(s21h) + (1 - high17) * v(s21l)
let wrong17 = (1 - high17) * v(s21h) + high17 * v(s21l)
meas tran on17 when right17=$&half rise=1 td=$&ca17
meas tran stray17 max wrong17 from=$&ca17 to=82.5n
meas tran top17 max v(dl1) from=$&on17 to=82.5n
meas tran bottom17 min v(dl1) from=$&on17 to=82.5n
meas tran decide17 when split=$&half rise=1 td=$&ca17
meas tran out17 find v(cmp1) at=82.2n

let lead = vector(9)
let stray = vector(9)
let moved = vector(9)
let decision = vector(9)
let lead[0] = on1 - wa1
let stray[0] = stray1
let moved[0] = top1 - bottom1
let decision[0] = abs(decide1 - wa1)
let lead[1] = on3 - wa3
let stray[1] = stray3
let moved[1] = top3 - bottom3
let decision[1] = abs(decide3 - wa3)
let lead[2] = on5 - wa5
let stray[2] = stray5
let moved[2] = top5 - bottom5
let decision[2] = abs(decide5 - wa5)
let lead[3] = on7 - wa7
let stray[3] = stray7
let moved[3] = top7 - bottom7
let decision[3] = abs(decide7 - wa7)
let lead[4] = on9 - wa9
let stray[4] = stray9
let moved[4] = top9 - bottom9
let decision[4] = abs(decide9 - wa9)
let lead[5] = on11 - wa11
let stray[5] = stray11
let moved[5] = top11 - bottom11
let decision[5] = abs(decide11 - wa11)
let lead[6] = on13 - wa13
let stray[6] = stray13
let moved[6] = top13 - bottom13
let decision[6] = abs(decide13 - wa13)
let lead[7] = on15 - wa15
let stray[7] = stray15
let moved[7] = top15 - bottom15
let decision[7] = abs(decide15 - wa15)
let lead[8] = on17 - wa17
let stray[8] = stray17
let moved[8] = top17 - bottom17
let decision[8] = abs(decide17 - wa17)
let missed_ones = 1 * (out1 gt half) * (bit1 lt half) + 1 * (out3 gt half) * (bit3 lt half) + 1 * (out5 gt half) * (bit5 lt half) + 1 * (out7 gt half) * (bit7 lt half) + 1 * (out9 gt half) * (bit9 lt half) + 1 * (out11 gt half) * (bit11 lt half) + 1 * (out13 gt half) * (bit13 lt half) + 1 * (out15 gt half) * (bit15 lt half) + 1 * (out17 gt half) * (bit17 lt half)
let ties_decided = high1 + high3 + high5 + high7 + high9 + high11 + high13 + high15 + high17
let select_after_deadline_ns = vecmin(lead) * 1e9
let wrong_select_v = vecmax(stray)
let bit_change_after_select_v = vecmax(moved)
let closest_decision_ns = vecmin(decision) * 1e9

* a tie sample fails if its select came on before the deadline, if the other select rose above 0.1 V,
* or if dl1 moved by more than 0.1 V once the select was on
let bad1 = 1 * ((on1 - wa1) lt 0) + 1 * (stray1 gt 0.1) + 1 * ((top1 - bottom1) gt 0.1)
let bad3 = 1 * ((on3 - wa3) lt 0) + 1 * (stray3 gt 0.1) + 1 * ((top3 - bottom3) gt 0.1)
let bad5 = 1 * ((on5 - wa5) lt 0) + 1 * (stray5 gt 0.1) + 1 * ((top5 - bottom5) gt 0.1)
let bad7 = 1 * ((on7 - wa7) lt 0) + 1 * (stray7 gt 0.1) + 1 * ((top7 - bottom7) gt 0.1)
let bad9 = 1 * ((on9 - wa9) lt 0) + 1 * (stray9 gt 0.1) + 1 * ((top9 - bottom9) gt 0.1)
let bad11 = 1 * ((on11 - wa11) lt 0) + 1 * (stray11 gt 0.1) + 1 * ((top11 - bottom11) gt 0.1)
let bad13 = 1 * ((on13 - wa13) lt 0) + 1 * (stray13 gt 0.1) + 1 * ((top13 - bottom13) gt 0.1)
let bad15 = 1 * ((on15 - wa15) lt 0) + 1 * (stray15 gt 0.1) + 1 * ((top15 - bottom15) gt 0.1)
let bad17 = 1 * ((on17 - wa17) lt 0) + 1 * (stray17 gt 0.1) + 1 * ((top17 - bottom17) gt 0.1)
let early_selects = 1 * (bad1 gt 0) + 1 * (bad3 gt 0) + 1 * (bad5 gt 0) + 1 * (bad7 gt 0) + 1 * (bad9 gt 0) + 1 * (bad11 gt 0) + 1 * (bad13 gt 0) + 1 * (bad15 gt 0) + 1 * (bad17 gt 0)
print ties_decided missed_ones select_after_deadline_ns wrong_select_v bit_change_after_select_v closest_decision_ns early_selects
rusage
.endc

