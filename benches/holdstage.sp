hold stage between its neighbours: source margin, stage gain and settling at the compare edge
.include ../netlist/stage.spice
.param vin=0.25
.param cm=0.6
* the bias and references wake for 100 ns before the clocks start
.param tw=100n

* supplies ramp up with PD high, because the operating point is only found with everything at 0 V
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})
vpd pd 0 pwl(0 0 1n {vddd} 1.5n {vddd} 1.55n 0)
xbias vdda 0 pd ihs1 ihs2 ihs3 ihs4 ihs5 ihs6 ihr1 ihr2 ihr3 ihr4 ihr5 ihr6 ic1 ic2 ic3 ic4 ic5 ic6 bias
xvcm vdda 0 pd vcmh vcmc vcm

* plates of stage 1 as the sampler leaves them: the input while it resets, the common mode while it holds
vpp pp_src 0 pwl(0 {cm + vin / 2} {tw+9.3n} {cm + vin / 2} {tw+9.35n} {cm} {tw+11.55n} {cm} {tw+11.6n} {cm + vin / 2})
vpn pn_src 0 pwl(0 {cm - vin / 2} {tw+9.3n} {cm - vin / 2} {tw+9.35n} {cm} {tw+11.55n} {cm} {tw+11.6n} {cm - vin / 2})
rpp pp_src pp 50
rpn pn_src pn 50

* clocks in the order of the generator, from kit buffers: at each boundary (tw + 1.1 ns + 2k) one
* parity's resets open, its compare clock rises 0.05 ns later, and the other parity's resets close one
* gap later. The node resets follow the resets, the compare clocks fall 0.95 ns after their edge as in
* the chains testbenches, and the last even hold runs on to show the settled value.
.param gap=0.25n
vra ra_src 0 pwl(0 {vddd} {tw+1.1n} {vddd} {tw+1.13n} 0 {tw+3.1n+gap} 0 {tw+3.13n+gap} {vddd} {tw+5.1n} {vddd} {tw+5.13n} 0
+ {tw+7.1n+gap} 0 {tw+7.13n+gap} {vddd} {tw+9.1n} {vddd} {tw+9.13n} 0 {tw+11.1n+gap} 0 {tw+11.13n+gap} {vddd})
vrb rb_src 0 pwl(0 {vddd} {tw+3.1n} {vddd} {tw+3.13n} 0 {tw+5.1n+gap} 0 {tw+5.13n+gap} {vddd} {tw+7.1n} {vddd} {tw+7.13n} 0
+ {tw+9.1n+gap} 0 {tw+9.13n+gap} {vddd} {tw+11.1n} {vddd} {tw+11.13n} 0)
vca ca_src 0 pwl(0 0 {tw+3.15n} 0 {tw+3.18n} {vddd} {tw+4.1n} {vddd} {tw+4.13n} 0 {tw+7.15n} 0 {tw+7.18n} {vddd} {tw+8.1n} {vddd}
+ {tw+8.13n} 0 {tw+11.15n} 0 {tw+11.18n} {vddd} {tw+12.1n} {vddd} {tw+12.13n} 0)
vcb cb_src 0 pwl(0 0 {tw+5.15n} 0 {tw+5.18n} {vddd} {tw+6.1n} {vddd} {tw+6.13n} 0 {tw+9.15n} 0 {tw+9.18n} {vddd} {tw+10.1n} {vddd}
+ {tw+10.13n} 0 {tw+13.15n} 0 {tw+13.18n} {vddd} {tw+14.1n} {vddd} {tw+14.13n} 0)
xbra ra ra_src vddd 0 sg13g2_buf_8
xbrb rb rb_src vddd 0 sg13g2_buf_8
xbrna rna ra_src vddd 0 sg13g2_buf_8
xbrnb rnb rb_src vddd 0 sg13g2_buf_8
xbca ca ca_src vddd 0 sg13g2_buf_4
xbcb cb cb_src vddd 0 sg13g2_buf_4
vhi hi 0 {vddd}
vlo lo 0 0

* stage 1 driven, stage 2 under test, stage 3 as its load; every select at bit = 1
xs1 vdda 0 pp pn s1p s1n pp pn r1p r1n ra rna ca vcmh vcmc ihs1 ihr1 ic1 b1 b1b stage1
xs2 vdda 0 s1n s1p s2p s2n r1n r1p r2p r2n rb rnb cb vcmh vcmc ihs2 ihr2 ic2 b2 b2b hi lo stage2
xs3 vdda 0 s2n s2p s3p s3n r2n r2p r3p r3n ra rna ca vcmh vcmc ihs3 ihr3 ic3 b3 b3b hi lo hi lo stage3

.control
save v(s1p) v(s1n) v(s2p) v(s2n) v(vdda)
tran 10p 116n 0 50p
let d1 = v(s1p) - v(s1n)
let d2 = v(s2p) - v(s2n)
meas tran held1 find d1 at=111.1n
meas tran at_compare find d2 at=113.15n
meas tran settled find d2 at=115.9n
meas tran top_p max v(s2p) from=111n to=116n
meas tran top_n max v(s2n) from=111n to=116n
meas tran supply find v(vdda) at=115n
let stage_gain = settled / held1
let settle_error_pct = 100 * abs((settled - at_compare) / settled)
let headroom_mv = 1000 * (supply - max(top_p, top_n))
print stage_gain settle_error_pct headroom_mv
rusage
.endc
