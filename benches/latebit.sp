late dac bit of stage 3: n3 at the compare edge after an opposite sample and after an equal one
.include ../netlist/frontend.spice
.include ../netlist/stage.spice
.param cm=0.6
* the figures are tens of microvolts on nodes near 0.2 V, below what reltol=1e-3 resolves
.option reltol=1e-4

vdda vdda 0 {vdd}
* the logic supply ramps from 0 V, so the latches start from the trivial operating point
vddd vddd 0 pwl(0 0 1n {vddd})

* bias and common-mode levels awake from the operating point, so the run needs no wake-up
vbpd bpd 0 0
xbias vdda 0 bpd ihs1 ihs2 ihs3 ihs4 ihs5 ihs6 ihr1 ihr2 ihr3 ihr4 ihr5 ihr6 ic1 ic2 ic3 ic4 ic5 ic6 bias
xvcm vdda 0 bpd vcmh vcmc vcm

* sample n is taken 0.1 ns after the CLK edge at 10 + 4n ns

* differential input in mV, each sample changed 1.5 ns after its CLK edge while the sampler holds:
* +72 for samples 0 to 8 except -70 at 4, -72 for 9 to 17 except +70 at 13, then +20 and +110;
* 5 (+72 after -70) is compared with 2 and 7 (+72 after +72), 14 with 11 and 16 likewise, and every
* one of them has the same sample after it and two before it, so only the sample before differs;
* the mean of the two references cancels a slow drift of the levels, and 18 and 19 give the gain
vdif dif 0 pwl(0n 72m 23.5n 72m 23.55n -70m 27.5n -70m 27.55n 72m 43.5n 72m 43.55n -72m 59.5n -72m 59.55n 70m
+ 63.5n 70m 63.55n -72m 79.5n -72m 79.55n 20m 83.5n 20m 83.55n 110m)
bip ip_src 0 v={cm} + v(dif) / 2
bin in_src 0 v={cm} - v(dif) / 2
rip ip_src ip 50
rin in_src in 50

* reference, 0.25 V about the input common mode
vrp rp_src 0 {cm + 0.125}
vrn rn_src 0 {cm - 0.125}
rrp rp_src rp 50
rrn rn_src rn 50

* clocks in the order of the new generator, from kit buffers, as in the chains testbenches: at each
* boundary (0.1 ns after a CLK edge) one parity's resets open, its compare clock rises 0.05 ns later,
* and the other parity's resets close one gap later. The deadline windows close 0.85 ns after the
* compare edge, and the late selects are enabled from just after the deadline until the receiving stage
* has reset.
.param gap=0.25n
.param width=0.92n
vra_ ra_ 0 pulse(0 {vddd} {0.1n + gap} 30p 30p {2n - gap - 30p} 4n)
vrb_ rb_ 0 pulse(0 {vddd} {2.1n + gap} 30p 30p {2n - gap - 30p} 4n)
vtk_ tk_ 0 pulse(0 {vddd} {0.15n + gap} 30p 30p {2n - gap - 30p} 4n)
vsh_ sh_ 0 pulse(0 {vddd} 2.18n 30p 30p {1.89n + gap} 4n)
vca_ ca_ 0 pulse(0 {vddd} 0.15n 30p 30p {width} 4n)
vcb_ cb_ 0 pulse(0 {vddd} 2.15n 30p 30p {width} 4n)
vwa_ wa_ 0 pulse(0 {vddd} 0.15n 30p 30p 0.82n 4n)
vwb_ wb_ 0 pulse(0 {vddd} 2.15n 30p 30p 0.82n 4n)
vla_ la_ 0 pulse(0 {vddd} 3.05n 30p 30p 1.6n 4n)
vlb_ lb_ 0 pulse(0 {vddd} 1.05n 30p 30p 1.6n 4n)
xbra ra ra_ vddd 0 sg13g2_buf_8
xbrb rb rb_ vddd 0 sg13g2_buf_8
xbrna rna ra_ vddd 0 sg13g2_buf_8
xbrnb rnb rb_ vddd 0 sg13g2_buf_8
xbtk trk tk_ vddd 0 sg13g2_buf_2
xbtkb trkb tk_ vddd 0 sg13g2_inv_2
xbsh sht sh_ vddd 0 sg13g2_buf_2
xbshb shtb sh_ vddd 0 sg13g2_inv_2
xbca ca ca_ vddd 0 sg13g2_buf_4
xbcb cb cb_ vddd 0 sg13g2_buf_4
xbwa wa wa_ vddd 0 sg13g2_buf_2
xbwb wb wb_ vddd 0 sg13g2_buf_2
xbla la la_ vddd 0 sg13g2_buf_2
xblb lb lb_ vddd 0 sg13g2_buf_2

* deadline latches, selects and pipeline latches of bitlogic that stages 2 to 4 use
xdl1 dl1 cmp1 wa vddd 0 sg13g2_dlhq_1
xdl2 dl2 cmp2 wb vddd 0 sg13g2_dlhq_1
xdl3 dl3 cmp3 wa vddd 0 sg13g2_dlhq_1
xs21h s21h dl1 lb vddd 0 sg13g2_and2_1
xs21l s21l dl1 lb vddd 0 sg13g2_nor2b_1
xs32h s32h dl2 la vddd 0 sg13g2_and2_1
xs32l s32l dl2 la vddd 0 sg13g2_nor2b_1
xs43h s43h dl3 lb vddd 0 sg13g2_and2_1
xs43l s43l dl3 lb vddd 0 sg13g2_nor2b_1
xp13 s31h dl1 rna vddd 0 sg13g2_dlhq_1
xn13 s31l s31h vddd 0 sg13g2_inv_1
xp14 s41h s31h rnb vddd 0 sg13g2_dlhq_1
xn14 s41l s41h vddd 0 sg13g2_inv_1
xp24 s42h dl2 rnb vddd 0 sg13g2_dlhq_1
xn24 s42l s42h vddd 0 sg13g2_inv_1

* both chains: samplers, stages 1 to 3, stage 4 as the load of stage 3
xfs vdda 0 ip in spp spn trk trkb sht shtb frontend
xfr vdda 0 rp rn rpp rpn trk trkb sht shtb frontend
xs1 vdda 0 spp spn s1p s1n rpp rpn r1p r1n ra rna ca vcmh vcmc ihs1 ihr1 ic1 cmp1 cmpb1 stage1
xs2 vdda 0 s1n s1p s2p s2n r1n r1p r2p r2n rb rnb cb vcmh vcmc ihs2 ihr2 ic2 cmp2 cmpb2 s21h s21l stage2
xs3 vdda 0 s2n s2p s3p s3n r2n r2p r3p r3n ra rna ca vcmh vcmc ihs3 ihr3 ic3 cmp3 cmpb3 s31h s31l s32h s32l stage3
xs4 vdda 0 s3n s3p s4p s4n r3n r3p r4p r4n rb rnb cb vcmh vcmc ihs4 ihr4 ic4 cmp4 cmpb4 s41h s41l s42h s42l s43h s43l stage4

* wiring as in sap_adc
xw_ra ra 0 cparasitic c=60f
xw_rb rb 0 cparasitic c=60f
xw_ca ca 0 cparasitic c=15f
xw_cb cb 0 cparasitic c=15f
xw_trk trk 0 cparasitic c=10f
xw_trkb trkb 0 cparasitic c=10f
xw_sht sht 0 cparasitic c=10f
xw_shtb shtb 0 cparasitic c=10f
xw_s21h s21h 0 cparasitic c=5f
xw_s21l s21l 0 cparasitic c=5f
xw_s31h s31h 0 cparasitic c=5f
xw_s31l s31l 0 cparasitic c=5f
xw_s32h s32h 0 cparasitic c=5f
xw_s32l s32l 0 cparasitic c=5f
xw_s41h s41h 0 cparasitic c=5f
xw_s41l s41l 0 cparasitic c=5f
xw_s42h s42h 0 cparasitic c=5f
xw_s42l s42l 0 cparasitic c=5f
xw_s43h s43h 0 cparasitic c=5f
xw_s43l s43l 0 cparasitic c=5f

* loads of the stages and logic left out, so the clock edges keep their converter timing:
* the reset switch gates as devices, the rest estimated
xg5 vcmc ra vcmc 0 sg13_lv_nmos w=74u l=0.13u ng=1 m=1 as=25.16p ad=25.16p ps=148.68u pd=148.68u $ 74 um: reset gates of stage 5
xg6 vcmc rb vcmc 0 sg13_lv_nmos w=75.2u l=0.13u ng=1 m=1 as=25.57p ad=25.57p ps=151.08u pd=151.08u $ 75.2 um: reset gates of stage 6
xl_ra ra 0 cparasitic c=25f
xl_rb rb 0 cparasitic c=25f
xl_ca ca 0 cparasitic c=20f
xl_cb cb 0 cparasitic c=20f
xl_wa wa 0 cparasitic c=3f
xl_wb wb 0 cparasitic c=6f
xl_la la 0 cparasitic c=5f
xl_lb lb 0 cparasitic c=5f

.csparam half={vddd / 2}

.control
save v(xs3.np) v(xs3.nn) v(s3p) v(s3n) v(ca) v(s31h) v(s32h) v(s32l)
tran 20p 94.5n 0 50p
let n3 = v(xs3.np) - v(xs3.nn)
let s3 = v(s3n) - v(s3p)

* stage 3 compares sample n at the first CA edge after 15.5 + 4n ns
meas tran c2 when v(ca)=$&half rise=1 td=23.5n
meas tran c4 when v(ca)=$&half rise=1 td=31.5n
meas tran c5 when v(ca)=$&half rise=1 td=35.5n
meas tran c7 when v(ca)=$&half rise=1 td=43.5n
meas tran c11 when v(ca)=$&half rise=1 td=59.5n
meas tran c13 when v(ca)=$&half rise=1 td=67.5n
meas tran c14 when v(ca)=$&half rise=1 td=71.5n
meas tran c16 when v(ca)=$&half rise=1 td=79.5n
meas tran c18 when v(ca)=$&half rise=1 td=87.5n
meas tran c19 when v(ca)=$&half rise=1 td=91.5n
meas tran first_p find n3 at=$&c2
meas tran opposite_p find n3 at=$&c5
meas tran second_p find n3 at=$&c7
meas tran first_n find n3 at=$&c11
meas tran opposite_n find n3 at=$&c14
meas tran second_n find n3 at=$&c16
meas tran low find n3 at=$&c18
meas tran high find n3 at=$&c19
meas tran s3_first_p find s3 at=$&c2
meas tran s3_opposite_p find s3 at=$&c5
meas tran s3_second_p find s3 at=$&c7
meas tran s3_first_n find s3 at=$&c11
meas tran s3_opposite_n find s3 at=$&c14
meas tran s3_second_n find s3 at=$&c16
meas tran s3_low find s3 at=$&c18
meas tran s3_high find s3 at=$&c19

* bits 1 and 2 as stage 3 used them: +72, +70, +20 and +110 take 1 and 0, -72 and -70 take 0 and 1
meas tran b1_2 find v(s31h) at=$&c2
meas tran b2_2 find v(s32h) at=$&c2
meas tran b1_4 find v(s31h) at=$&c4
meas tran b2_4 find v(s32h) at=$&c4
meas tran b1_5 find v(s31h) at=$&c5
meas tran b2_5 find v(s32h) at=$&c5
meas tran b1_7 find v(s31h) at=$&c7
meas tran b2_7 find v(s32h) at=$&c7
meas tran b1_11 find v(s31h) at=$&c11
meas tran b2_11 find v(s32h) at=$&c11
meas tran b1_13 find v(s31h) at=$&c13
meas tran b2_13 find v(s32h) at=$&c13
meas tran b1_14 find v(s31h) at=$&c14
meas tran b2_14 find v(s32h) at=$&c14
meas tran b1_16 find v(s31h) at=$&c16
meas tran b2_16 find v(s32h) at=$&c16
meas tran b1_18 find v(s31h) at=$&c18
meas tran b2_18 find v(s32h) at=$&c18
meas tran b1_19 find v(s31h) at=$&c19
meas tran b2_19 find v(s32h) at=$&c19
let ones = vector(10)
let zeros = vector(10)
let ones[0] = b1_2
let ones[1] = b2_4
let ones[2] = b1_5
let ones[3] = b1_7
let ones[4] = b2_11
let ones[5] = b1_13
let ones[6] = b2_14
let ones[7] = b2_16
let ones[8] = b1_18
let ones[9] = b1_19
let zeros[0] = b2_2
let zeros[1] = b1_4
let zeros[2] = b2_5
let zeros[3] = b2_7
let zeros[4] = b1_11
let zeros[5] = b2_13
let zeros[6] = b1_14
let zeros[7] = b1_16
let zeros[8] = b2_18
let zeros[9] = b2_19
if vecmin(ones) < half or vecmax(zeros) > half
  echo error: a test sample did not take its intended bits
end

* signal gain from the input to n3, and the lsb there
let n3_gain = (high - low) / 90m
let lsb = n3_gain * 0.5 / 64
let equal_p = (first_p + second_p) / 2
let equal_n = (first_n + second_n) / 2
let n3_error_p_lsb = abs(opposite_p - equal_p) / lsb
let n3_error_n_lsb = abs(opposite_n - equal_n) / lsb
let both = vector(2)
let both[0] = n3_error_p_lsb
let both[1] = n3_error_n_lsb
let n3_error_lsb = vecmax(both)

* drift of the levels over the 20 ns between the two references, in lsb at n3
let both[0] = abs(second_p - first_p) / lsb
let both[1] = abs(second_n - first_n) / lsb
let reference_drift_lsb = vecmax(both)

* split of the error: the part that the stage-3 signal followers carry onto n3 through cs at the compare
* edge, and the rest, which is charge held on n3 (what its reset switch left on it, the late pair, switch
* charge and comparator kickback)
let cs_share = (high - low) / (s3_high - s3_low)
let follower_p = cs_share * (s3_opposite_p - (s3_first_p + s3_second_p) / 2)
let follower_n = cs_share * (s3_opposite_n - (s3_first_n + s3_second_n) / 2)
let both[0] = abs(follower_p) / lsb
let both[1] = abs(follower_n) / lsb
let follower_error_lsb = vecmax(both)
let both[0] = abs(opposite_p - equal_p - follower_p) / lsb
let both[1] = abs(opposite_n - equal_n - follower_n) / lsb
let charge_error_lsb = vecmax(both)
print n3_gain n3_error_p_lsb n3_error_n_lsb n3_error_lsb reference_drift_lsb follower_error_lsb charge_error_lsb
rusage
.endc
