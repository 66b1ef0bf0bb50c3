stage 6 of both chains holding 0.1 lsb through its own reset: decision of the comparator behind the bit-6 latch
.include ../netlist/stage.spice
.param v1=0 v2=0 v3=0 v4=0 v5=0
.param r5=0.75 ref=40m tw=1.55n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias lines as the bias cell sinks them; vcmh and vcmc from the vcm cell, awake
iibs ibs 0 5u
iibr ibr 0 5u
iibc ibc 0 5u
vpd pd 0 0
xvcm vdda 0 pd vcmh vcmc vcm

* stage-5 followers of both chains (1 kohm), crossed as the caller of stage 6 crosses them:
* sample k is held while stage 6 samples at its compare edge less 2 ns and is back at rest one gap later
vs5p s5p0 0 pwl(0 {r5} 0.20n {r5} 1.20n {r5+v1/2} 2.10n {r5+v1/2} 2.40n {r5} 4.20n {r5}
+ 5.20n {r5+v2/2} 6.10n {r5+v2/2} 6.40n {r5} 8.20n {r5} 9.20n {r5+v3/2} 10.10n {r5+v3/2} 10.40n {r5}
+ 12.20n {r5} 13.20n {r5+v4/2} 14.10n {r5+v4/2} 14.40n {r5} 16.20n {r5} 17.20n {r5+v5/2}
+ 18.10n {r5+v5/2} 18.40n {r5})
vs5n s5n0 0 pwl(0 {r5} 0.20n {r5} 1.20n {r5-v1/2} 2.10n {r5-v1/2} 2.40n {r5} 4.20n {r5}
+ 5.20n {r5-v2/2} 6.10n {r5-v2/2} 6.40n {r5} 8.20n {r5} 9.20n {r5-v3/2} 10.10n {r5-v3/2} 10.40n {r5}
+ 12.20n {r5} 13.20n {r5-v4/2} 14.10n {r5-v4/2} 14.40n {r5} 16.20n {r5} 17.20n {r5-v5/2}
+ 18.10n {r5-v5/2} 18.40n {r5})
vr5p r5p0 0 pwl(0 {r5} 0.20n {r5} 1.20n {r5+ref/2} 2.10n {r5+ref/2} 2.40n {r5} 4.20n {r5}
+ 5.20n {r5+ref/2} 6.10n {r5+ref/2} 6.40n {r5} 8.20n {r5} 9.20n {r5+ref/2} 10.10n {r5+ref/2}
+ 10.40n {r5} 12.20n {r5} 13.20n {r5+ref/2} 14.10n {r5+ref/2} 14.40n {r5} 16.20n {r5}
+ 17.20n {r5+ref/2} 18.10n {r5+ref/2} 18.40n {r5})
vr5n r5n0 0 pwl(0 {r5} 0.20n {r5} 1.20n {r5-ref/2} 2.10n {r5-ref/2} 2.40n {r5} 4.20n {r5}
+ 5.20n {r5-ref/2} 6.10n {r5-ref/2} 6.40n {r5} 8.20n {r5} 9.20n {r5-ref/2} 10.10n {r5-ref/2}
+ 10.40n {r5} 12.20n {r5} 13.20n {r5-ref/2} 14.10n {r5-ref/2} 14.40n {r5} 16.20n {r5}
+ 17.20n {r5-ref/2} 18.10n {r5-ref/2} 18.40n {r5})
rs5p s5p0 s5p 1k
rs5n s5n0 s5n 1k
rr5p r5p0 r5p 1k
rr5n r5n0 r5n 1k
xw_s5p s5p 0 cparasitic c=25f
xw_s5n s5n 0 cparasitic c=25f
xw_r5p r5p 0 cparasitic c=25f
xw_r5n r5n 0 cparasitic c=25f

* clocks from kit buffers in the converter's order: the odd resets open (the next stage samples),
* one gate later the compare edge, one gap later stage 6 resets and its node reset closes
vra ra_src 0 pwl(0 0 2.10n 0 2.13n {vddd} 3.97n {vddd} 4.00n 0 6.10n 0 6.13n {vddd} 7.97n {vddd}
+ 8.00n 0 10.10n 0 10.13n {vddd} 11.97n {vddd} 12.00n 0 14.10n 0 14.13n {vddd} 15.97n {vddd}
+ 16.00n 0 18.10n 0 18.13n {vddd} 19.97n {vddd} 20.00n 0)
vrb rb_src 0 pwl(0 {vddd} 2.00n {vddd} 2.03n 0 4.10n 0 4.13n {vddd} 6.00n {vddd} 6.03n 0 8.10n 0
+ 8.13n {vddd} 10.00n {vddd} 10.03n 0 12.10n 0 12.13n {vddd} 14.00n {vddd} 14.03n 0 16.10n 0
+ 16.13n {vddd} 18.00n {vddd} 18.03n 0 20.10n 0 20.13n {vddd} 22.20n {vddd})
vcb cb_src 0 pwl(0 0 4.00n 0 4.03n {vddd} 5.60n {vddd} 5.63n 0 8.00n 0 8.03n {vddd} 9.60n {vddd}
+ 9.63n 0 12.00n 0 12.03n {vddd} 13.60n {vddd} 13.63n 0 16.00n 0 16.03n {vddd} 17.60n {vddd}
+ 17.63n 0 20.00n 0 20.03n {vddd} 21.60n {vddd} 21.63n 0)
xbra ra ra_src vddd 0 sg13g2_buf_8
xbrb rb rb_src vddd 0 sg13g2_buf_8
xbrnb rnb rb_src vddd 0 sg13g2_buf_8
xbcb cb cb_src vddd 0 sg13g2_buf_4
xw_ra ra 0 cparasitic c=60f
xw_rb rb 0 cparasitic c=60f
xw_rnb rnb 0 cparasitic c=30f
xw_cb cb 0 cparasitic c=15f

* the dac selects are static (every bit at 1), so the threshold is fixed and only the hold is tested
vhi hi 0 {vddd}
vlo lo 0 0
xs6 vdda 0 s5n s5p s6p s6n r5n r5p r6p r6n rb rnb cb vcmh vcmc ibs ibr ibc b6 b6b hi lo hi lo hi lo hi lo hi lo stage6

* stage 6's followers drive their wiring only, as in the converter
* bit-6 deadline latch on the comparator output, its window from kit cells
vwb wb_src 0 pwl(0 0 3.80n 0 3.83n {vddd} {4n + tw} {vddd} {4n + tw + 30p} 0 7.80n 0 7.83n {vddd}
+ {8n + tw} {vddd} {8n + tw + 30p} 0 11.80n 0 11.83n {vddd} {12n + tw} {vddd} {12n + tw + 30p} 0
+ 15.80n 0 15.83n {vddd} {16n + tw} {vddd} {16n + tw + 30p} 0 19.80n 0 19.83n {vddd}
+ {20n + tw} {vddd} {20n + tw + 30p} 0)
xbwb wb wb_src vddd 0 sg13g2_buf_2
xdl6 dl6 b6 wb vddd 0 sg13g2_dlhq_1
xdl6b dl6b b6b 0 vddd 0 sg13g2_dlhq_1
xw_b6 b6 0 cparasitic c=10f
xw_b6b b6b 0 cparasitic c=10f

.csparam half={vddd / 2}

.control
save v(xs6.np) v(xs6.nn) v(xs6.xcore.xcmp.gp) v(xs6.xcore.xcmp.gn) v(cb) v(rb) v(ra) v(wb) v(dl6) v(b6) v(b6b)
* first pass with no sample: the threshold on N6 at each edge
tran 10p 22.2n
let n6 = v(xs6.np) - v(xs6.nn)
meas tran edge1 when v(cb)=$&half rise=1
meas tran zero1 find n6 at=$&edge1
set zero1_value = "$&zero1"
meas tran edge2 when v(cb)=$&half rise=2
meas tran zero2 find n6 at=$&edge2
set zero2_value = "$&zero2"
meas tran edge3 when v(cb)=$&half rise=3
meas tran zero3 find n6 at=$&edge3
set zero3_value = "$&zero3"
meas tran edge4 when v(cb)=$&half rise=4
meas tran zero4 find n6 at=$&edge4
set zero4_value = "$&zero4"
meas tran edge5 when v(cb)=$&half rise=5
meas tran zero5 find n6 at=$&edge5
set zero5_value = "$&zero5"
alterparam v1 = 40m
alterparam v2 = 40m
alterparam v3 = 40m
alterparam v4 = 40m
alterparam v5 = 40m
reset

* second pass with 40 mV at every sample: the gain from the stage-5 followers to N6
tran 10p 22.2n
let n6 = v(xs6.np) - v(xs6.nn)
meas tran edge when v(cb)=$&half rise=1
meas tran full find n6 at=$&edge
let gain1 = (full - $zero1_value) / 40m
set gain1_value = "$&gain1"
let sample1 = (1.0m - $zero1_value) / gain1
set sample1_value = "$&sample1"
meas tran edge when v(cb)=$&half rise=2
meas tran full find n6 at=$&edge
let gain2 = (full - $zero2_value) / 40m
set gain2_value = "$&gain2"
let sample2 = (-1.0m - $zero2_value) / gain2
set sample2_value = "$&sample2"
meas tran edge when v(cb)=$&half rise=3
meas tran full find n6 at=$&edge
let gain3 = (full - $zero3_value) / 40m
set gain3_value = "$&gain3"
let sample3 = (0.1m - $zero3_value) / gain3
set sample3_value = "$&sample3"
meas tran edge when v(cb)=$&half rise=4
meas tran full find n6 at=$&edge
let gain4 = (full - $zero4_value) / 40m
set gain4_value = "$&gain4"
let sample4 = (1.0m - $zero4_value) / gain4
set sample4_value = "$&sample4"
meas tran edge when v(cb)=$&half rise=5
meas tran full find n6 at=$&edge
let gain5 = (full - $zero5_value) / 40m
set gain5_value = "$&gain5"
let sample5 = (-0.1m - $zero5_value) / gain5
set sample5_value = "$&sample5"
alterparam v1 = $&sample1
alterparam v2 = $&sample2
alterparam v3 = $&sample3
alterparam v4 = $&sample4
alterparam v5 = $&sample5
reset

* third pass: each sample corrected for what the previous samples left in the stage
tran 10p 22.2n
let n6 = v(xs6.np) - v(xs6.nn)
meas tran edge when v(cb)=$&half rise=1
meas tran reached find n6 at=$&edge
let sample1 = $sample1_value + (1.0m - reached) / $gain1_value
meas tran edge when v(cb)=$&half rise=2
meas tran reached find n6 at=$&edge
let sample2 = $sample2_value + (-1.0m - reached) / $gain2_value
meas tran edge when v(cb)=$&half rise=3
meas tran reached find n6 at=$&edge
let sample3 = $sample3_value + (0.1m - reached) / $gain3_value
meas tran edge when v(cb)=$&half rise=4
meas tran reached find n6 at=$&edge
let sample4 = $sample4_value + (1.0m - reached) / $gain4_value
meas tran edge when v(cb)=$&half rise=5
meas tran reached find n6 at=$&edge
let sample5 = $sample5_value + (-0.1m - reached) / $gain5_value
alterparam v1 = $&sample1
alterparam v2 = $&sample2
alterparam v3 = $&sample3
alterparam v4 = $&sample4
alterparam v5 = $&sample5
reset

* measured pass: -1 mV, +0.1 mV, +1 mV and -0.1 mV at N6 after a +1 mV start
tran 10p 22.2n
let n6 = v(xs6.np) - v(xs6.nn)
let held = v(xs6.xcore.xcmp.gp) - v(xs6.xcore.xcmp.gn)
let hold_errors = 0
let drift = vector(5)
meas tran edge when v(cb)=$&half rise=1
meas tran reset when v(rb)=$&half rise=1
meas tran close when v(wb)=$&half fall=1
meas tran reached find n6 at=$&edge
meas tran gate_start find held at=$&edge
meas tran gate_end find held at=$&close
meas tran bit find v(dl6) at=5.90n
let hold_errors = hold_errors + 1 * (bit lt half)
let drift[0] = abs(gate_end - gate_start)
let n6_mv = 1e3 * reached
let gap_ns = 1e9 * (reset - edge)
let window_ns = 1e9 * (close - edge)
print n6_mv gap_ns window_ns
if abs(reached - 1.0m) > 0.2m
  echo Error: N6 at compare 1 missed 1.0 mV
end
meas tran edge when v(cb)=$&half rise=2
meas tran reset when v(rb)=$&half rise=2
meas tran close when v(wb)=$&half fall=2
meas tran reached find n6 at=$&edge
meas tran gate_start find held at=$&edge
meas tran gate_end find held at=$&close
meas tran bit find v(dl6) at=9.90n
let hold_errors = hold_errors + 1 * (bit gt half)
let drift[1] = abs(gate_end - gate_start)
let n6_mv = 1e3 * reached
let gap_ns = 1e9 * (reset - edge)
let window_ns = 1e9 * (close - edge)
print n6_mv gap_ns window_ns
if abs(reached - -1.0m) > 0.2m
  echo Error: N6 at compare 2 missed -1.0 mV
end
meas tran edge when v(cb)=$&half rise=3
meas tran reset when v(rb)=$&half rise=3
meas tran close when v(wb)=$&half fall=3
meas tran reached find n6 at=$&edge
meas tran gate_start find held at=$&edge
meas tran gate_end find held at=$&close
meas tran bit find v(dl6) at=13.90n
let hold_errors = hold_errors + 1 * (bit lt half)
let drift[2] = abs(gate_end - gate_start)
let n6_mv = 1e3 * reached
let gap_ns = 1e9 * (reset - edge)
let window_ns = 1e9 * (close - edge)
print n6_mv gap_ns window_ns
if abs(reached - 0.1m) > 0.02m
  echo Error: N6 at compare 3 missed 0.1 mV
end
meas tran edge when v(cb)=$&half rise=4
meas tran reset when v(rb)=$&half rise=4
meas tran close when v(wb)=$&half fall=4
meas tran reached find n6 at=$&edge
meas tran gate_start find held at=$&edge
meas tran gate_end find held at=$&close
meas tran bit find v(dl6) at=17.90n
let hold_errors = hold_errors + 1 * (bit lt half)
let drift[3] = abs(gate_end - gate_start)
let n6_mv = 1e3 * reached
let gap_ns = 1e9 * (reset - edge)
let window_ns = 1e9 * (close - edge)
print n6_mv gap_ns window_ns
if abs(reached - 1.0m) > 0.2m
  echo Error: N6 at compare 4 missed 1.0 mV
end
meas tran edge when v(cb)=$&half rise=5
meas tran reset when v(rb)=$&half rise=5
meas tran close when v(wb)=$&half fall=5
meas tran reached find n6 at=$&edge
meas tran gate_start find held at=$&edge
meas tran gate_end find held at=$&close
meas tran bit find v(dl6) at=21.90n
let hold_errors = hold_errors + 1 * (bit gt half)
let drift[4] = abs(gate_end - gate_start)
let n6_mv = 1e3 * reached
let gap_ns = 1e9 * (reset - edge)
let window_ns = 1e9 * (close - edge)
print n6_mv gap_ns window_ns
if abs(reached - -0.1m) > 0.02m
  echo Error: N6 at compare 5 missed -0.1 mV
end
let held_drift_uv = 1e6 * vecmax(drift)
print hold_errors held_drift_uv
rusage
.endc

.end
