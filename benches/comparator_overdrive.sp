comparator decision time against overdrive at N, stage-6 loading, real deadline latch

.param s1=4.32m s2=-4.32m s3=2.16m s4=-2.16m s5=1.08m s6=-1.08m s7=0.648m s8=-0.648m s9=0.216m s10=-0.216m
.param tc=1.45n tw=1.4n

va vdda 0 {vdd}
vd vddd 0 {vddd}

* bias line, 5 uA as the bias cell sinks it
iib ib 0 5u

* vcmc, a divider of vdda
vcmc cm0 0 {vdd/6}
rcmc cm0 vcmc 50
xcmc vcmc 0 cap_cmim w=20u l=20u

* signal followers (1 kohm): one step in each hold, in the order +2, -2, +1, -1, +0.5, -0.5,
* +0.3, -0.3, +0.1 and -0.1 mV at N, each back at rest as the stage resets
vfp fp0 0 pwl(0 0.65 1.40n 0.65 1.60n {0.65+s1/2} 3.15n {0.65+s1/2} 3.35n 0.65 5.40n 0.65
+ 5.60n {0.65+s2/2} 7.15n {0.65+s2/2} 7.35n 0.65 9.40n 0.65 9.60n {0.65+s3/2} 11.15n {0.65+s3/2}
+ 11.35n 0.65 13.40n 0.65 13.60n {0.65+s4/2} 15.15n {0.65+s4/2} 15.35n 0.65 17.40n 0.65
+ 17.60n {0.65+s5/2} 19.15n {0.65+s5/2} 19.35n 0.65 21.40n 0.65 21.60n {0.65+s6/2} 23.15n {0.65+s6/2}
+ 23.35n 0.65 25.40n 0.65 25.60n {0.65+s7/2} 27.15n {0.65+s7/2} 27.35n 0.65 29.40n 0.65
+ 29.60n {0.65+s8/2} 31.15n {0.65+s8/2} 31.35n 0.65 33.40n 0.65 33.60n {0.65+s9/2} 35.15n {0.65+s9/2}
+ 35.35n 0.65 37.40n 0.65 37.60n {0.65+s10/2} 39.15n {0.65+s10/2} 39.35n 0.65)
vfn fn0 0 pwl(0 0.65 1.40n 0.65 1.60n {0.65-s1/2} 3.15n {0.65-s1/2} 3.35n 0.65 5.40n 0.65
+ 5.60n {0.65-s2/2} 7.15n {0.65-s2/2} 7.35n 0.65 9.40n 0.65 9.60n {0.65-s3/2} 11.15n {0.65-s3/2}
+ 11.35n 0.65 13.40n 0.65 13.60n {0.65-s4/2} 15.15n {0.65-s4/2} 15.35n 0.65 17.40n 0.65
+ 17.60n {0.65-s5/2} 19.15n {0.65-s5/2} 19.35n 0.65 21.40n 0.65 21.60n {0.65-s6/2} 23.15n {0.65-s6/2}
+ 23.35n 0.65 25.40n 0.65 25.60n {0.65-s7/2} 27.15n {0.65-s7/2} 27.35n 0.65 29.40n 0.65
+ 29.60n {0.65-s8/2} 31.15n {0.65-s8/2} 31.35n 0.65 33.40n 0.65 33.60n {0.65-s9/2} 35.15n {0.65-s9/2}
+ 35.35n 0.65 37.40n 0.65 37.60n {0.65-s10/2} 39.15n {0.65-s10/2} 39.35n 0.65)
rfp fp0 fp 1k
rfn fn0 fn 1k
xcsp fp inp cap_cmim w=10.27u l=10.27u
xcsn fn inn cap_cmim w=10.27u l=10.27u

* joined dac capacitors of stage 6 (155 fF) on the replica followers
vref vr0 0 0.65
rrp vr0 vrp 1k
rrn vr0 vrn 1k
xcdp vrp inp cap_cmim w=10.12u l=10.12u
xcdn vrn inn cap_cmim w=10.12u l=10.12u
xwp inp 0 cparasitic c=5f
xwn inn 0 cparasitic c=5f

* node reset as in the stage, closing about 0.1 ns after each compare edge and open again 2 ns after it
vrst r0 0 pwl(0 0 0.95n 0 1.00n {vddd} 3.10n {vddd} 3.15n 0 5.00n 0 5.05n {vddd} 7.10n {vddd} 7.15n 0
+ 9.00n 0 9.05n {vddd} 11.10n {vddd} 11.15n 0 13.00n 0 13.05n {vddd} 15.10n {vddd} 15.15n 0 17.00n 0
+ 17.05n {vddd} 19.10n {vddd} 19.15n 0 21.00n 0 21.05n {vddd} 23.10n {vddd} 23.15n 0 25.00n 0
+ 25.05n {vddd} 27.10n {vddd} 27.15n 0 29.00n 0 29.05n {vddd} 31.10n {vddd} 31.15n 0 33.00n 0
+ 33.05n {vddd} 35.10n {vddd} 35.15n 0 37.00n 0 37.05n {vddd} 39.10n {vddd} 39.15n 0)
rrst r0 r1 50
xirst rst r1 vddd 0 sg13g2_inv_1
xsp inp rst vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsn inn rst vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* compare edges every 4 ns from 3 ns; CLK falls once the deadline latch has closed
vclk c0 0 pulse(0 {vddd} 2.95n 50p 50p {tc} 4n)
rclk c0 c1 50
xic1 c2 c1 vddd 0 sg13g2_inv_1
xic2 clk c2 vddd 0 sg13g2_inv_4
xwc clk 0 cparasitic c=5f

xdut vdda 0 inp inn clk ib outp outn comparator

* deadline latch on OUTP, transparent from just before the edge until tw after it,
* its gate from the same kit cells as CLK; OUTN carries a latch input as in the chain
vwin w0 0 pulse(0 {vddd} 2.75n 50p 50p {0.2n + tw} 4n)
rwin w0 w1 50
xiw1 w2 w1 vddd 0 sg13g2_inv_1
xiw2 wl w2 vddd 0 sg13g2_inv_4
xwg wl 0 cparasitic c=5f
xlp qp outp wl vddd 0 sg13g2_dlhq_1
xln qn outn 0 vddd 0 sg13g2_dlhq_1
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

.control
save v(vdda) v(clk) v(wl) v(inp) v(inn) v(outp) v(outn) v(qp)

* calibration pass: the attenuation to N and the delay of the latch gate against CLK
tran 10p 43n
let half = v(vdda)[0] / 2
let dv = v(inp) - v(inn)
meas tran edge1 when v(clk)=$&half rise=1
meas tran close1 when v(wl)=$&half fall=1
let lag = close1 - edge1 - 1.4n
set lag_value = "$&lag"
meas tran edge when v(clk)=$&half rise=1
meas tran reached find dv at=$&edge
let s1n = 4.32m * 2m / reached
meas tran edge when v(clk)=$&half rise=2
meas tran reached find dv at=$&edge
let s2n = -4.32m * -2m / reached
meas tran edge when v(clk)=$&half rise=3
meas tran reached find dv at=$&edge
let s3n = 2.16m * 1m / reached
meas tran edge when v(clk)=$&half rise=4
meas tran reached find dv at=$&edge
let s4n = -2.16m * -1m / reached
meas tran edge when v(clk)=$&half rise=5
meas tran reached find dv at=$&edge
let s5n = 1.08m * 0.5m / reached
meas tran edge when v(clk)=$&half rise=6
meas tran reached find dv at=$&edge
let s6n = -1.08m * -0.5m / reached
meas tran edge when v(clk)=$&half rise=7
meas tran reached find dv at=$&edge
let s7n = 0.648m * 0.3m / reached
meas tran edge when v(clk)=$&half rise=8
meas tran reached find dv at=$&edge
let s8n = -0.648m * -0.3m / reached
meas tran edge when v(clk)=$&half rise=9
meas tran reached find dv at=$&edge
let s9n = 0.216m * 0.1m / reached
meas tran edge when v(clk)=$&half rise=10
meas tran reached find dv at=$&edge
let s10n = -0.216m * -0.1m / reached
alterparam s1 = $&s1n
alterparam s2 = $&s2n
alterparam s3 = $&s3n
alterparam s4 = $&s4n
alterparam s5 = $&s5n
alterparam s6 = $&s6n
alterparam s7 = $&s7n
alterparam s8 = $&s8n
alterparam s9 = $&s9n
alterparam s10 = $&s10n
let gate_time = 1.4n - lag
alterparam tw = $&gate_time
reset

* bit-6 pass: CLK high for 1.5 ns, window of 1.4 ns; decision times of every overdrive
tran 10p 43n
let half = v(vdda)[0] / 2
let dv = v(inp) - v(inn)
let late = 0
let worst = 0
meas tran edge when v(clk)=$&half rise=1
meas tran close when v(wl)=$&half fall=1
meas tran reached find dv at=$&edge
meas tran decided when v(outp)=$&half rise=1 td=2.85n
meas tran bit find v(qp) at=4.75n
let decision_2mv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_2mv_ns overdrive_mv
if abs(reached - 2m) > 0.1m
  echo Error: the overdrive of compare 1 missed 2 mV
end
let window_ns = 1e9 * (close - edge)
print window_ns
meas tran edge when v(clk)=$&half rise=2
meas tran close when v(wl)=$&half fall=2
meas tran reached find dv at=$&edge
meas tran decided when v(outn)=$&half rise=1 td=6.85n
meas tran bit find v(qp) at=8.75n
let decision_minus_2mv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_minus_2mv_ns overdrive_mv
if abs(reached - -2m) > 0.1m
  echo Error: the overdrive of compare 2 missed -2 mV
end
meas tran edge when v(clk)=$&half rise=3
meas tran close when v(wl)=$&half fall=3
meas tran reached find dv at=$&edge
meas tran decided when v(outp)=$&half rise=1 td=10.85n
meas tran bit find v(qp) at=12.75n
let decision_1mv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_1mv_ns overdrive_mv
if abs(reached - 1m) > 0.05m
  echo Error: the overdrive of compare 3 missed 1 mV
end
meas tran edge when v(clk)=$&half rise=4
meas tran close when v(wl)=$&half fall=4
meas tran reached find dv at=$&edge
meas tran decided when v(outn)=$&half rise=1 td=14.85n
meas tran bit find v(qp) at=16.75n
let decision_minus_1mv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_minus_1mv_ns overdrive_mv
if abs(reached - -1m) > 0.05m
  echo Error: the overdrive of compare 4 missed -1 mV
end
meas tran edge when v(clk)=$&half rise=5
meas tran close when v(wl)=$&half fall=5
meas tran reached find dv at=$&edge
meas tran decided when v(outp)=$&half rise=1 td=18.85n
meas tran bit find v(qp) at=20.75n
let decision_500uv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_500uv_ns overdrive_mv
if abs(reached - 0.5m) > 0.025m
  echo Error: the overdrive of compare 5 missed 0.5 mV
end
meas tran edge when v(clk)=$&half rise=6
meas tran close when v(wl)=$&half fall=6
meas tran reached find dv at=$&edge
meas tran decided when v(outn)=$&half rise=1 td=22.85n
meas tran bit find v(qp) at=24.75n
let decision_minus_500uv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_minus_500uv_ns overdrive_mv
if abs(reached - -0.5m) > 0.025m
  echo Error: the overdrive of compare 6 missed -0.5 mV
end
meas tran edge when v(clk)=$&half rise=7
meas tran close when v(wl)=$&half fall=7
meas tran reached find dv at=$&edge
meas tran decided when v(outp)=$&half rise=1 td=26.85n
meas tran bit find v(qp) at=28.75n
let decision_300uv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_300uv_ns overdrive_mv
if abs(reached - 0.3m) > 0.015m
  echo Error: the overdrive of compare 7 missed 0.3 mV
end
let late = late + 1 * (bit lt half)
meas tran edge when v(clk)=$&half rise=8
meas tran close when v(wl)=$&half fall=8
meas tran reached find dv at=$&edge
meas tran decided when v(outn)=$&half rise=1 td=30.85n
meas tran bit find v(qp) at=32.75n
let decision_minus_300uv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_minus_300uv_ns overdrive_mv
if abs(reached - -0.3m) > 0.015m
  echo Error: the overdrive of compare 8 missed -0.3 mV
end
let late = late + 1 * (bit gt half)
meas tran edge when v(clk)=$&half rise=9
meas tran close when v(wl)=$&half fall=9
meas tran reached find dv at=$&edge
meas tran decided when v(outp)=$&half rise=1 td=34.85n
meas tran bit find v(qp) at=36.75n
let decision_100uv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_100uv_ns overdrive_mv
if abs(reached - 0.1m) > 0.005m
  echo Error: the overdrive of compare 9 missed 0.1 mV
end
meas tran edge when v(clk)=$&half rise=10
meas tran close when v(wl)=$&half fall=10
meas tran reached find dv at=$&edge
meas tran decided when v(outn)=$&half rise=1 td=38.85n
meas tran bit find v(qp) at=40.75n
let decision_minus_100uv_ns = 1e9 * (decided - edge)
let overdrive_mv = 1e3 * reached
print decision_minus_100uv_ns overdrive_mv
if abs(reached - -0.1m) > 0.005m
  echo Error: the overdrive of compare 10 missed -0.1 mV
end
let late_decisions_bit6 = late
print late_decisions_bit6

* in-chain pass: CLK high for 0.85 ns, window of 0.75 ns, bits 1 to 5
let gate_time = 0.75n - $lag_value
alterparam tw = $&gate_time
alterparam tc = 0.8n
reset
tran 10p 43n
let half = v(vdda)[0] / 2
let late = 0
meas tran bit find v(qp) at=4.75n
let late = late + 1 * (bit lt half)
meas tran bit find v(qp) at=8.75n
let late = late + 1 * (bit gt half)
meas tran bit find v(qp) at=12.75n
let late = late + 1 * (bit lt half)
meas tran bit find v(qp) at=16.75n
let late = late + 1 * (bit gt half)
meas tran bit find v(qp) at=20.75n
let late = late + 1 * (bit lt half)
meas tran bit find v(qp) at=24.75n
let late = late + 1 * (bit gt half)
meas tran edge when v(clk)=$&half rise=1
meas tran close when v(wl)=$&half fall=1
let window_ns = 1e9 * (close - edge)
let late_decisions = late
print window_ns late_decisions
rusage
.endc

.end
