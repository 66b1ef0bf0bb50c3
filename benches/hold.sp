drawn hold cell alone: gain of one transfer, input step over output step, settled
.param vin=0.25
.param cm=0.6

va vdda 0 {vdd}
vd vddd 0 {vddd}

* bias line as the bias cell sinks it at tt, and VCMH from a stiff divider
iib ib 0 5.1u
vcm cm0 0 {0.145*vdd}
rcm cm0 vcmh 50
xcm vcmh 0 cap_cmim w=20u l=20u

* previous followers (1 kohm): holding the full-scale difference until the clamps have opened,
* then back at their common mode as the previous stage resets
vip ip0 0 pwl(0 {cm+vin/2} 30.3n {cm+vin/2} 30.5n {cm})
vin in0 0 pwl(0 {cm-vin/2} 30.3n {cm-vin/2} 30.5n {cm})
rip ip0 inp 1k
rin in0 inn 1k

* clamps closed from the start and opened at 30 ns by a kit buffer
vrst r0 0 pwl(0 {vddd} 30n {vddd} 30.03n 0)
xbrst rst r0 vddd 0 sg13g2_buf_8

* next stage: its hold capacitor (G held low impedance while it resets), the CS units and the route, 265 fF
xlp outp 0 cap_cmim w=13.3u l=13.3u
xln outn 0 cap_cmim w=13.3u l=13.3u

xdut vdda 0 inp inn outp outn rst vcmh ib hold

.control
save v(inp) v(inn) v(outp) v(outn)
tran 10p 40n 0 50p
let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
meas tran in0 find din at=30n
meas tran in1 find din at=39.5n
meas tran out0 find dout at=30n
meas tran out1 find dout at=39.5n
let stage_gain = (out1 - out0) / (in1 - in0)
print stage_gain
rusage
.endc
