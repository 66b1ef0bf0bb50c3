comparator decision time at 5 mV on N, stage-6 loading

.param sp=10.8m sn=10.8m

va vdda 0 {vdd}
vd vddd 0 {vddd}

* bias line, 5 uA as the bias cell sinks it
iib ib 0 5u

* vcmc, a divider of vdda
vcmc cm0 0 {vdd/6}
rcmc cm0 vcmc 50
xcmc vcmc 0 cap_cmim w=20u l=20u

* signal followers (1 kohm): positive step in the first hold, negative in the second,
* each back at rest as the stage resets
vfp fp0 0 pwl(0 0.65 0.4n 0.65 0.6n {0.65+sp/2} 2.15n {0.65+sp/2} 2.35n 0.65 4.2n 0.65 4.4n {0.65-sn/2} 6.15n {0.65-sn/2} 6.35n 0.65)
vfn fn0 0 pwl(0 0.65 0.4n 0.65 0.6n {0.65-sp/2} 2.15n {0.65-sp/2} 2.35n 0.65 4.2n 0.65 4.4n {0.65+sn/2} 6.15n {0.65+sn/2} 6.35n 0.65)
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

* node reset as in the stage (3 um), closing about 0.1 ns after each compare edge and open again 2 ns after it
vrst r0 0 pwl(0 0 0.15n 0 0.2n {vddd} 2.1n {vddd} 2.15n 0 4n 0 4.05n {vddd} 6.1n {vddd} 6.15n 0)
rrst r0 r1 50
xirst rst r1 vddd 0 sg13g2_inv_1
xsp inp rst vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsn inn rst vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* compare edges at 2 and 6 ns; CLK falls 1.5 ns later, when the bit-6 deadline latch has closed
vclk c0 0 pulse(0 {vddd} 1.95n 50p 50p 1.45n 4n)
rclk c0 c1 50
xic1 c2 c1 vddd 0 sg13g2_inv_1
xic2 clk c2 vddd 0 sg13g2_inv_4
xwc clk 0 cparasitic c=5f

xdut vdda 0 inp inn clk ib outp outn comparator

* deadline latch inputs and wiring
xlp qp outp wl vddd 0 sg13g2_dlhq_1
xln qn outn wl vddd 0 sg13g2_dlhq_1
vwl wl 0 0
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

.control
save v(vdda) v(clk) v(inp) v(inn) v(outp) v(outn)

* calibration pass: scale each step to 5 mV on N at the compare edge
tran 10p 8n
let half = v(vdda)[0] / 2
let dv = v(inp) - v(inn)
meas tran edge1 when v(clk)=$&half rise=1
meas tran edge2 when v(clk)=$&half rise=2
meas tran cal1 find dv at=$&edge1
meas tran cal2 find dv at=$&edge2
let spn = 10.8m * 5m / cal1
let snn = -10.8m * 5m / cal2
alterparam sp = $&spn
alterparam sn = $&snn
reset

tran 10p 8n
let half = v(vdda)[0] / 2
let dv = v(inp) - v(inn)
meas tran edgep when v(clk)=$&half rise=1
meas tran edgen when v(clk)=$&half rise=2
meas tran odp find dv at=$&edgep
meas tran odn find dv at=$&edgen
meas tran tpos trig v(clk) val=$&half rise=1 targ v(outp) val=$&half rise=1
meas tran tneg trig v(clk) val=$&half rise=2 targ v(outn) val=$&half rise=1
meas tran wrongp max v(outn) from=$&edgep to=4n
meas tran wrongn max v(outp) from=$&edgen to=8n
meas tran supply avg i(va) from=2n to=6n

let overdrive_mv = 1000 * odp
print overdrive_mv
let overdrive_mv = -1000 * odn
print overdrive_mv
if abs(odp - 5m) > 0.1m
  echo Error: overdrive of the positive compare missed 5 mV
end
if abs(odn + 5m) > 0.1m
  echo Error: overdrive of the negative compare missed 5 mV
end
if wrongp > half
  echo Error: the positive compare also raised OUTN
end
if wrongn > half
  echo Error: the negative compare raised OUTP
end

let decision_ns = 1e9 * tpos
print decision_ns
let decision_ns = 1e9 * tneg
print decision_ns

* mean supply current over one 4 ns period, IB included
let supply_ua = -1e6 * supply
print supply_ua
rusage
.endc

.end
