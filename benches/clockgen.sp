clock input and clock generator, edge order at every phase boundary and the late step of stage 2
.include ../netlist/clkin.spice
.include ../netlist/clkgen.spice

* power-up from 0 V with PD high
vdd vddd 0 pwl(0 0 1n {vddd})

* clock and power-down through 50 ohm with 50 ps edges
vclk clks 0 pulse(0 {vddd} 2n 50p 50p 1.95n 4n)
rclk clks clk 50
vpd pds 0 pwl(0 0 1n {vddd} 1.2n {vddd} 1.25n 0)
rpd pds pd 50

xin vddd 0 clk pd ck en clkin
xgen vddd 0 ck en ra rb ca cb c6 wa wb w6 la lb trk trkb sht shtb cko rna rnb clkgen

* common-mode levels of the switches, ramped with the supply so that the operating point is at 0 V
vh vhs 0 pwl(0 0 1n 0.15)
rh vhs vcmh 50
vc vcs 0 pwl(0 0 1n 0.2)
rc vcs vcmc 50
xdh vcmh 0 cparasitic c=2p
xdc vcmc 0 cparasitic c=2p

* reset loads of the converter: switch gates as devices, flop and latch clock pins as inverter gates
xgra vcmh ra vcmh 0 sg13_lv_nmos w=84u l=0.13u ng=1 m=1 as=28.56p ad=28.56p ps=168.68u pd=168.68u $ clamps and gate switches of stages 1, 3 and 5
xgrb vcmh rb vcmh 0 sg13_lv_nmos w=84u l=0.13u ng=1 m=1 as=28.56p ad=28.56p ps=168.68u pd=168.68u $ clamps and gate switches of stages 2, 4 and 6
xgrna vcmc rna vcmc 0 sg13_lv_nmos w=94.8u l=0.13u ng=1 m=1 as=32.23p ad=32.23p ps=190.28u pd=190.28u $ node, plate and dummy resets of stages 1, 3 and 5
xgrnb vcmc rnb vcmc 0 sg13_lv_nmos w=116.4u l=0.13u ng=1 m=1 as=39.58p ad=39.58p ps=233.48u pd=233.48u $ the same of stages 2, 4 and 6, stage 6's node switch included, less the node reset below
xpna vddd rna vddd vddd sg13_lv_pmos w=7.56u l=0.13u ng=1 m=1 as=2.57p ad=2.57p ps=15.8u pd=15.8u $ nine latch clock pins
xnna 0 rna 0 0 sg13_lv_nmos w=6.66u l=0.13u ng=1 m=1 as=2.26p ad=2.26p ps=14u pd=14u
xpnb vddd rnb vddd vddd sg13_lv_pmos w=9.24u l=0.13u ng=1 m=1 as=3.14p ad=3.14p ps=19.16u pd=19.16u $ eleven latch clock pins
xnnb 0 rnb 0 0 sg13_lv_nmos w=8.14u l=0.13u ng=1 m=1 as=2.77p ad=2.77p ps=16.96u pd=16.96u
xwra ra 0 cparasitic c=40f
xwrb rb 0 cparasitic c=40f
xwrna rna 0 cparasitic c=40f
xwrnb rnb 0 cparasitic c=40f

* compare clocks: the clock pins of their comparators, 5.5 um of pmos and 5 um of nmos gate each
xpca vddd ca vddd vddd sg13_lv_pmos w=16.5u l=0.13u ng=1 m=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u $ stages 1, 3 and 5
xnca 0 ca 0 0 sg13_lv_nmos w=15u l=0.13u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpcb vddd cb vddd vddd sg13_lv_pmos w=11u l=0.13u ng=1 m=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ stages 2 and 4
xncb 0 cb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpc6 vddd c6 vddd vddd sg13_lv_pmos w=5.5u l=0.13u ng=1 m=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u $ stage 6
xnc6 0 c6 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xwca ca 0 cparasitic c=15f
xwcb cb 0 cparasitic c=15f
xwc6 c6 0 cparasitic c=15f

* deadline windows: latch gate pins and wire
xwwa wa 0 cparasitic c=12f
xwwb wb 0 cparasitic c=9f
xww6 w6 0 cparasitic c=6f

* late selects: every select gate of both enables, stage 2's pair buffered onto its dac
xtie one vddd 0 sg13g2_tiehi
xtie0 zero vddd 0 sg13g2_tielo
xs21h s21hn lb one vddd 0 sg13g2_nand2_2
xs21hb s21h s21hn vddd 0 sg13g2_inv_4
xs21l s21ln lb zero vddd 0 sg13g2_nand2_2
xs21lb s21l s21ln vddd 0 sg13g2_inv_4
xs43h s43hn lb one vddd 0 sg13g2_nand2_2
xs43l s43ln lb zero vddd 0 sg13g2_nand2_2
xs65h s65hn lb one vddd 0 sg13g2_nand2_2
xs65l s65ln lb zero vddd 0 sg13g2_nand2_2
xs32h s32hn la one vddd 0 sg13g2_nand2_2
xs32l s32ln la zero vddd 0 sg13g2_nand2_2
xs54h s54hn la one vddd 0 sg13g2_nand2_2
xs54l s54ln la zero vddd 0 sg13g2_nand2_2
xwla la 0 cparasitic c=5f
xwlb lb 0 cparasitic c=5f
xws21h s21h 0 cparasitic c=5f
xws21l s21l 0 cparasitic c=5f

* stage 2's bit-1 dac between replica lines and N, with its node reset and N's other load
* the replica lines step once the plates float, well before the deadline at every corner
bvrp vrps 0 v = v(vcmc) * 2.5 + (v(rnb) < 0.05 ? 0.06 : 0)
rrp vrps vrp 200
bvrn vrns 0 v = v(vcmc) * 2.5 - (v(rnb) < 0.05 ? 0.06 : 0)
rrn vrns vrn 200
xlrp vrp 0 cparasitic c=200f
xlrn vrn 0 cparasitic c=200f
xbit 0 vcmc rnb np nn s21h s21l ta tb tc td dacbit m=16
xca ta vrp cap_cmim w=1.29u l=1.29u m=16
xcb tb vrn cap_cmim w=1.29u l=1.29u m=16
xcc tc vrp cap_cmim w=1.29u l=1.29u m=16
xcd td vrn cap_cmim w=1.29u l=1.29u m=16
xmrp np rnb vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmrn nn rnb vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* sample capacitor, comparator pair and wire on each side
xnp np 0 cparasitic c=235f
xnn nn 0 cparasitic c=235f

* sampler and output register pins
xwtrk trk 0 cparasitic c=20f
xwtrkb trkb 0 cparasitic c=20f
xwsht sht 0 cparasitic c=20f
xwshtb shtb 0 cparasitic c=20f
xwcko cko 0 cparasitic c=20f

.csparam half={vddd/2}

.control
set num_threads=1
save ra rb rna rnb ca cb c6 wa wb w6 la lb trk sht np nn clk vddd i(vdd)
tran 5p 25n

* even boundary after CLK rises at 18 ns: RA opens, CB fires, RB closes
meas tran insertion trig v(clk) val=$&half rise=1 td=17.5n targ v(ra) val=$&half fall=1 td=17.5n
meas tran ra_open when v(ra)=$&half fall=1 td=17.5n
meas tran rna_open when v(rna)=$&half fall=1 td=17.5n
meas tran cb_rise when v(cb)=$&half rise=1 td=17.5n
meas tran rb_close when v(rb)=$&half rise=1 td=17.5n
meas tran rnb_close when v(rnb)=$&half rise=1 td=17.5n
meas tran wb_close when v(wb)=$&half fall=1 td=17.5n
meas tran w6_close when v(w6)=$&half fall=1 td=17.5n
meas tran la_rise when v(la)=$&half rise=1 td=17.5n
meas tran cb_fall when v(cb)=$&half fall=1 td=17.5n
meas tran c6_rise when v(c6)=$&half rise=1 td=17.5n
meas tran c6_fall when v(c6)=$&half fall=1 td=17.5n
meas tran trk_fall when v(trk)=$&half fall=1 td=17.5n
meas tran sht_rise when v(sht)=$&half rise=1 td=17.5n

* odd boundary after CLK falls at 20 ns: RB opens, CA fires, RA closes
meas tran rb_open when v(rb)=$&half fall=1 td=19.5n
meas tran rnb_open when v(rnb)=$&half fall=1 td=19.5n
meas tran ca_rise when v(ca)=$&half rise=1 td=19.5n
meas tran ra_close when v(ra)=$&half rise=1 td=19.5n
meas tran rna_close when v(rna)=$&half rise=1 td=19.5n
meas tran wa_close when v(wa)=$&half fall=1 td=19.5n
meas tran lb_rise when v(lb)=$&half rise=1 td=19.5n
meas tran ca_fall when v(ca)=$&half fall=1 td=19.5n
meas tran sht_fall when v(sht)=$&half fall=1 td=19.5n
meas tran trk_rise when v(trk)=$&half rise=1 td=19.5n

* next even boundary
meas tran ra_next when v(ra)=$&half fall=1 td=21.5n

* late step on N of stage 2: 90 % of the step that it holds at the next boundary
let step = v(np) - v(nn)
meas tran step_final find step at=$&ra_next
let step_90 = 0.9 * step_final
meas tran step_time when step=$&step_90 cross=1 td=$&wa_close

* smaller or larger of each pair, in ns
let insertion_ns = insertion * 1e9
let gap_ns = 1e9 * min(rb_close - ra_open, ra_close - rb_open)
let gap_long_ns = 1e9 * max(rb_close - ra_open, ra_close - rb_open)
let compare_lead_ns = 1e9 * min(min(cb_rise, c6_rise) - ra_open, ca_rise - rb_open)
let compare_to_reset_ns = 1e9 * min(min(rb_close, rnb_close) - max(cb_rise, c6_rise), min(ra_close, rna_close) - ca_rise)
let deadline_ns = 1e9 * max(wb_close - cb_rise, wa_close - ca_rise)
let deadline_last_ns = 1e9 * (w6_close - c6_rise)
let transfer_ns = 1e9 * min(rb_open - rb_close, ra_next - ra_close)
let late_after_deadline_ns = 1e9 * min(la_rise - wb_close, lb_rise - wa_close)
let late_step_ns = 1e9 * (step_time - wa_close)
let compare_after_deadline_ns = 1e9 * min(min(cb_fall - wb_close, c6_fall - w6_close), ca_fall - wa_close)
let compare_before_hold_ns = 1e9 * min(rb_open - max(cb_fall, c6_fall), ra_next - ca_fall)
let node_reset_lead_ns = 1e9 * min(ra_open - rna_open, rb_open - rnb_open)
let track_after_reset_ns = 1e9 * (trk_fall - ra_open)
let short_gap_ns = 1e9 * min(sht_rise - trk_fall, trk_rise - sht_fall)
let phase_skew_ns = 1e9 * (rb_open - ra_open) - 2
print insertion_ns
print gap_ns gap_long_ns compare_lead_ns compare_to_reset_ns deadline_ns deadline_last_ns transfer_ns
print late_after_deadline_ns late_step_ns compare_after_deadline_ns compare_before_hold_ns node_reset_lead_ns
print track_after_reset_ns short_gap_ns phase_skew_ns

* mean supply power over three whole periods
let supply = -v(vddd) * i(vdd)
meas tran supply_w avg supply from=12n to=24n
let power_mw = supply_w * 1e3
print power_mw
rusage
.endc
.end
