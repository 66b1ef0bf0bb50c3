comparator offset search fixture, driven by measure/offset.py

.param vos=0

va vdda 0 {vdd}
vd vddd 0 {vddd}

* bias line, 5 uA as the bias cell sinks it
iib ib 0 5u

* differential input vos about vcmc
vip ip0 0 {vdd/6 + vos/2}
vin in0 0 {vdd/6 - vos/2}
rip ip0 inp 50
rin in0 inn 50

* one compare edge at 0.3 ns
vclk c0 0 pulse(0 {vddd} 0.25n 50p 50p 2n 4n)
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

.end
