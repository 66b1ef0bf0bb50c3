clock input and clock generator, edge order at every phase boundary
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
xgen vddd 0 ck en ra rb ca cb wa wb la lb trk trkb sht shtb cko rna rnb clkgen

* wire and gate loads
xwra ra 0 cparasitic c=150f
xwrb rb 0 cparasitic c=150f
xwrna rna 0 cparasitic c=120f
xwrnb rnb 0 cparasitic c=120f
xwca ca 0 cparasitic c=40f
xwcb cb 0 cparasitic c=40f
xwwa wa 0 cparasitic c=30f
xwwb wb 0 cparasitic c=30f
xwla la 0 cparasitic c=30f
xwlb lb 0 cparasitic c=30f
xwtrk trk 0 cparasitic c=20f
xwtrkb trkb 0 cparasitic c=20f
xwsht sht 0 cparasitic c=20f
xwshtb shtb 0 cparasitic c=20f
xwcko cko 0 cparasitic c=20f

.csparam half={vddd/2}

.control
save clk ra rb ca cb wa wb la lb trk sht rna rnb
tran 10p 24n

* edges of the boundary after CLK rises at 18 ns
meas tran insertion trig v(clk) val=$&half rise=1 td=17.5n targ v(ra) val=$&half fall=1 td=17.5n
meas tran ra_rb trig v(ra) val=$&half fall=1 td=17.5n targ v(rb) val=$&half rise=1 td=17.5n
meas tran cb_rb trig v(cb) val=$&half rise=1 td=17.5n targ v(rb) val=$&half rise=1 td=17.5n
meas tran ra_cb trig v(ra) val=$&half fall=1 td=17.5n targ v(cb) val=$&half rise=1 td=17.5n
meas tran deadline trig v(cb) val=$&half rise=1 td=17.5n targ v(wb) val=$&half fall=1 td=17.5n
meas tran wb_la trig v(wb) val=$&half fall=1 td=17.5n targ v(la) val=$&half rise=1 td=17.5n
meas tran track trig v(ra) val=$&half fall=1 td=17.5n targ v(trk) val=$&half fall=1 td=17.5n
meas tran wb_rnb trig v(wb) val=$&half fall=1 td=17.5n targ v(rnb) val=$&half rise=1 td=17.5n

meas tran trk_sht trig v(trk) val=$&half fall=1 td=17.5n targ v(sht) val=$&half rise=1 td=17.5n

* edges of the boundary after CLK falls at 20 ns
meas tran rb_ra trig v(rb) val=$&half fall=1 td=19.5n targ v(ra) val=$&half rise=1 td=19.5n
meas tran ca_ra trig v(ca) val=$&half rise=1 td=19.5n targ v(ra) val=$&half rise=1 td=19.5n
meas tran rb_ca trig v(rb) val=$&half fall=1 td=19.5n targ v(ca) val=$&half rise=1 td=19.5n
meas tran wa_lb trig v(wa) val=$&half fall=1 td=19.5n targ v(lb) val=$&half rise=1 td=19.5n
meas tran wa_rna trig v(wa) val=$&half fall=1 td=19.5n targ v(rna) val=$&half rise=1 td=19.5n
meas tran sht_trk trig v(sht) val=$&half fall=1 td=19.5n targ v(trk) val=$&half rise=1 td=19.5n

* odd hold against half a period
meas tran odd_phase trig v(ra) val=$&half fall=1 td=17.5n targ v(rb) val=$&half fall=1 td=19.5n

* smaller of each pair, in ns
let insertion_ns = insertion*1e9
let delta_ns = 0.5e9*(ra_rb + rb_ra - abs(ra_rb - rb_ra))
let compare_to_reset_ns = 0.5e9*(cb_rb + ca_ra - abs(cb_rb - ca_ra))
let compare_lead_ns = 0.5e9*(ra_cb + rb_ca - abs(ra_cb - rb_ca))
let deadline_ns = deadline*1e9
let late_after_deadline_ns = 0.5e9*(wb_la + wa_lb - abs(wb_la - wa_lb))
let track_after_reset_ns = track*1e9
let short_gap_ns = 0.5e9*(trk_sht + sht_trk - abs(trk_sht - sht_trk))
let phase_skew_ns = odd_phase*1e9 - 2
let node_reset_after_deadline_ns = 0.5e9*(wb_rnb + wa_rna - abs(wb_rnb - wa_rna))
print insertion_ns delta_ns compare_to_reset_ns compare_lead_ns deadline_ns late_after_deadline_ns track_after_reset_ns short_gap_ns phase_skew_ns node_reset_after_deadline_ns
.endc
.end
