stage 6 thresholds with mismatch of its followers and dac, in lsb at the converter input
.include ../netlist/stage.spice

* rest level of the stage-5 followers, the replica step that stands for the reference at stage 6,
* and the eight samples: pairs at a threshold and 1 lsb above it for the codes 11111, 10000, 01111, 00000
.param rest=0.65 vr=87.2m gain={vr / 0.25} lsb6={vr / 32}
.param s0={+0.2421875 * gain + 0 * lsb6}
.param s1={+0.2421875 * gain + 1 * lsb6}
.param s2={+0.0078125 * gain + 0 * lsb6}
.param s3={+0.0078125 * gain + 1 * lsb6}
.param s4={-0.0078125 * gain + 0 * lsb6}
.param s5={-0.0078125 * gain + 1 * lsb6}
.param s6={-0.2421875 * gain + 0 * lsb6}
.param s7={-0.2421875 * gain + 1 * lsb6}

* supplies, with bias and vcm awake from the operating point
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbpd bpd 0 0
xbias vdda 0 bpd ihs1 ihs2 ihs3 ihs4 ihs5 ihs6 ihr1 ihr2 ihr3 ihr4 ihr5 ihr6 ic1 ic2 ic3 ic4 ic5 ic6 bias
xvcm vdda 0 bpd vcmh vcmc vcm

* the lines of the other stages sink from the supply
vl1 vdda ihs1 0
vl2 vdda ihs2 0
vl3 vdda ihs3 0
vl4 vdda ihs4 0
vl5 vdda ihs5 0
vl7 vdda ihr1 0
vl8 vdda ihr2 0
vl9 vdda ihr3 0
vl10 vdda ihr4 0
vl11 vdda ihr5 0
vl13 vdda ic1 0
vl14 vdda ic2 0
vl15 vdda ic3 0
vl16 vdda ic4 0
vl17 vdda ic5 0

* stage-5 followers from 1 kohm: each sample while stage 6 resets, the rest level while it holds
vsp sp0 0 pwl(0 {rest+s0/2} 4.20n {rest+s0/2} 4.25n {rest} 6.35n {rest} 6.4n {rest+s1/2} 8.20n {rest+s1/2}
+ 8.25n {rest} 10.35n {rest} 10.4n {rest+s2/2} 12.20n {rest+s2/2} 12.25n {rest} 14.35n {rest}
+ 14.4n {rest+s3/2} 16.20n {rest+s3/2} 16.25n {rest} 18.35n {rest} 18.4n {rest+s4/2} 20.20n {rest+s4/2}
+ 20.25n {rest} 22.35n {rest} 22.4n {rest+s5/2} 24.20n {rest+s5/2} 24.25n {rest} 26.35n {rest}
+ 26.4n {rest+s6/2} 28.20n {rest+s6/2} 28.25n {rest} 30.35n {rest} 30.4n {rest+s7/2} 32.20n {rest+s7/2}
+ 32.25n {rest})
vsn sn0 0 pwl(0 {rest-s0/2} 4.20n {rest-s0/2} 4.25n {rest} 6.35n {rest} 6.4n {rest-s1/2} 8.20n {rest-s1/2}
+ 8.25n {rest} 10.35n {rest} 10.4n {rest-s2/2} 12.20n {rest-s2/2} 12.25n {rest} 14.35n {rest}
+ 14.4n {rest-s3/2} 16.20n {rest-s3/2} 16.25n {rest} 18.35n {rest} 18.4n {rest-s4/2} 20.20n {rest-s4/2}
+ 20.25n {rest} 22.35n {rest} 22.4n {rest-s5/2} 24.20n {rest-s5/2} 24.25n {rest} 26.35n {rest}
+ 26.4n {rest-s6/2} 28.20n {rest-s6/2} 28.25n {rest} 30.35n {rest} 30.4n {rest-s7/2} 32.20n {rest-s7/2}
+ 32.25n {rest})
vrp rp0 0 pwl(0 {rest+vr/2} 4.20n {rest+vr/2} 4.25n {rest} 6.35n {rest} 6.4n {rest+vr/2} 8.20n {rest+vr/2}
+ 8.25n {rest} 10.35n {rest} 10.4n {rest+vr/2} 12.20n {rest+vr/2} 12.25n {rest} 14.35n {rest}
+ 14.4n {rest+vr/2} 16.20n {rest+vr/2} 16.25n {rest} 18.35n {rest} 18.4n {rest+vr/2} 20.20n {rest+vr/2}
+ 20.25n {rest} 22.35n {rest} 22.4n {rest+vr/2} 24.20n {rest+vr/2} 24.25n {rest} 26.35n {rest}
+ 26.4n {rest+vr/2} 28.20n {rest+vr/2} 28.25n {rest} 30.35n {rest} 30.4n {rest+vr/2} 32.20n {rest+vr/2}
+ 32.25n {rest})
vrn rn0 0 pwl(0 {rest-vr/2} 4.20n {rest-vr/2} 4.25n {rest} 6.35n {rest} 6.4n {rest-vr/2} 8.20n {rest-vr/2}
+ 8.25n {rest} 10.35n {rest} 10.4n {rest-vr/2} 12.20n {rest-vr/2} 12.25n {rest} 14.35n {rest}
+ 14.4n {rest-vr/2} 16.20n {rest-vr/2} 16.25n {rest} 18.35n {rest} 18.4n {rest-vr/2} 20.20n {rest-vr/2}
+ 20.25n {rest} 22.35n {rest} 22.4n {rest-vr/2} 24.20n {rest-vr/2} 24.25n {rest} 26.35n {rest}
+ 26.4n {rest-vr/2} 28.20n {rest-vr/2} 28.25n {rest} 30.35n {rest} 30.4n {rest-vr/2} 32.20n {rest-vr/2}
+ 32.25n {rest})
rsp sp0 sp 1k
rsn sn0 sn 1k
rrp rp0 rp 1k
rrn rn0 rn 1k

* reset and node reset from kit buffers: stage 6 holds from 4 + 4c to 6.2 + 4c ns
vrst rst0 0 pwl(0 {vddd} 3.97n {vddd} 4n 0 6.20n 0 6.23n {vddd} 7.97n {vddd} 8n 0 10.20n 0 10.23n {vddd}
+ 11.97n {vddd} 12n 0 14.20n 0 14.23n {vddd} 15.97n {vddd} 16n 0 18.20n 0 18.23n {vddd} 19.97n {vddd} 20n 0
+ 22.20n 0 22.23n {vddd} 23.97n {vddd} 24n 0 26.20n 0 26.23n {vddd} 27.97n {vddd} 28n 0 30.20n 0
+ 30.23n {vddd} 31.97n {vddd} 32n 0 34.20n 0 34.23n {vddd})
xbrst rst rst0 vddd 0 sg13g2_buf_8
xbrstn rstn rst0 vddd 0 sg13g2_buf_8
* the comparator stays in reset: only its load on N matters here
vcmp cmp 0 0

* dac selects, set while stage 6 resets, each through a kit inverter
vs61h s61h0 0 pwl(0 0 6.45n 0 6.50n 0 10.45n 0 10.50n 0 14.45n 0 14.50n 0 18.45n 0 18.50n {vddd}
+ 22.45n {vddd} 22.50n {vddd} 26.45n {vddd} 26.50n {vddd} 30.45n {vddd} 30.50n {vddd})
xs61h s61h s61h0 vddd 0 sg13g2_inv_4
vs61l s61l0 0 pwl(0 {vddd} 6.45n {vddd} 6.50n {vddd} 10.45n {vddd} 10.50n {vddd} 14.45n {vddd} 14.50n {vddd}
+ 18.45n {vddd} 18.50n 0 22.45n 0 22.50n 0 26.45n 0 26.50n 0 30.45n 0 30.50n 0)
xs61l s61l s61l0 vddd 0 sg13g2_inv_4
vs62h s62h0 0 pwl(0 0 6.45n 0 6.50n 0 10.45n 0 10.50n {vddd} 14.45n {vddd} 14.50n {vddd} 18.45n {vddd}
+ 18.50n 0 22.45n 0 22.50n 0 26.45n 0 26.50n {vddd} 30.45n {vddd} 30.50n {vddd})
xs62h s62h s62h0 vddd 0 sg13g2_inv_4
vs62l s62l0 0 pwl(0 {vddd} 6.45n {vddd} 6.50n {vddd} 10.45n {vddd} 10.50n 0 14.45n 0 14.50n 0 18.45n 0
+ 18.50n {vddd} 22.45n {vddd} 22.50n {vddd} 26.45n {vddd} 26.50n 0 30.45n 0 30.50n 0)
xs62l s62l s62l0 vddd 0 sg13g2_inv_4
vs63h s63h0 0 pwl(0 0 6.45n 0 6.50n 0 10.45n 0 10.50n {vddd} 14.45n {vddd} 14.50n {vddd} 18.45n {vddd}
+ 18.50n 0 22.45n 0 22.50n 0 26.45n 0 26.50n {vddd} 30.45n {vddd} 30.50n {vddd})
xs63h s63h s63h0 vddd 0 sg13g2_inv_4
vs63l s63l0 0 pwl(0 {vddd} 6.45n {vddd} 6.50n {vddd} 10.45n {vddd} 10.50n 0 14.45n 0 14.50n 0 18.45n 0
+ 18.50n {vddd} 22.45n {vddd} 22.50n {vddd} 26.45n {vddd} 26.50n 0 30.45n 0 30.50n 0)
xs63l s63l s63l0 vddd 0 sg13g2_inv_4
vs64h s64h0 0 pwl(0 0 6.45n 0 6.50n 0 10.45n 0 10.50n {vddd} 14.45n {vddd} 14.50n {vddd} 18.45n {vddd}
+ 18.50n 0 22.45n 0 22.50n 0 26.45n 0 26.50n {vddd} 30.45n {vddd} 30.50n {vddd})
xs64h s64h s64h0 vddd 0 sg13g2_inv_4
vs64l s64l0 0 pwl(0 {vddd} 6.45n {vddd} 6.50n {vddd} 10.45n {vddd} 10.50n 0 14.45n 0 14.50n 0 18.45n 0
+ 18.50n {vddd} 22.45n {vddd} 22.50n {vddd} 26.45n {vddd} 26.50n 0 30.45n 0 30.50n 0)
xs64l s64l s64l0 vddd 0 sg13g2_inv_4
vs65h s65h0 0 pwl(0 0 6.45n 0 6.50n 0 10.45n 0 10.50n {vddd} 14.45n {vddd} 14.50n {vddd} 18.45n {vddd}
+ 18.50n 0 22.45n 0 22.50n 0 26.45n 0 26.50n {vddd} 30.45n {vddd} 30.50n {vddd})
xs65h s65h s65h0 vddd 0 sg13g2_inv_4
vs65l s65l0 0 pwl(0 {vddd} 6.45n {vddd} 6.50n {vddd} 10.45n {vddd} 10.50n 0 14.45n 0 14.50n 0 18.45n 0
+ 18.50n {vddd} 22.45n {vddd} 22.50n {vddd} 26.45n {vddd} 26.50n 0 30.45n 0 30.50n 0)
xs65l s65l s65l0 vddd 0 sg13g2_inv_4

* stage 6 of both chains; its followers drive only their own sample and dac capacitors
xs6 vdda 0 sn sp s6p s6n rn rp r6p r6n rst rstn cmp vcmh vcmc ihs6 ihr6 ic6 b6 b6b
+ s61h s61l s62h s62l s63h s63l s64h s64l s65h s65l stage6

.control
save v(xs6.np) v(xs6.nn)
tran 10p 34.2n 0 50p
let dn = v(xs6.np) - v(xs6.nn)
meas tran n0 find dn at=5.95n
meas tran n1 find dn at=9.95n
meas tran n2 find dn at=13.95n
meas tran n3 find dn at=17.95n
meas tran n4 find dn at=21.95n
meas tran n5 find dn at=25.95n
meas tran n6 find dn at=29.95n
meas tran n7 find dn at=33.95n

* each threshold's error: N at the threshold over the change for 1 lsb
let top = -n0 / (n1 - n0)
let above = -n2 / (n3 - n2)
let below = -n4 / (n5 - n4)
let bottom = -n6 / (n7 - n6)
print top above below bottom

* the part common to every threshold adds to the comparator's offset; the spread about it is what
* reaches the code widths
let threshold_offset_lsb = (top + above + below + bottom) / 4
let spread = abs(top - threshold_offset_lsb)
if abs(above - threshold_offset_lsb) > spread
  let spread = abs(above - threshold_offset_lsb)
end
if abs(below - threshold_offset_lsb) > spread
  let spread = abs(below - threshold_offset_lsb)
end
if abs(bottom - threshold_offset_lsb) > spread
  let spread = abs(bottom - threshold_offset_lsb)
end
let threshold_spread_lsb = spread
print threshold_offset_lsb threshold_spread_lsb
rusage
.endc
.end
