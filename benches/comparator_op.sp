comparator operating point: preamplifier output level, pair and tail margins, latch overdrive

va vdda 0 {vdd}
vd vddd 0 {vddd}

* bias line, 5 uA as the bias cell sinks it
iib ib 0 5u

* inputs at vcmc, 5 mV apart so that the latch settles
vip ip0 0 {vdd/6 + 2.5m}
vin in0 0 {vdd/6 - 2.5m}
rip ip0 inp 50
rin in0 inn 50

* one compare edge at 0.5 ns
vclk c0 0 pulse(0 {vddd} 0.45n 50p 50p 2n 4n)
rclk c0 c1 50
xic1 c2 c1 vddd 0 sg13g2_inv_1
xic2 clk c2 vddd 0 sg13g2_inv_4
xwc clk 0 cparasitic c=5f

xdut vdda 0 inp inn clk ib outp outn comparator

xlp qp outp wl vddd 0 sg13g2_dlhq_1
xln qn outn wl vddd 0 sg13g2_dlhq_1
vwl wl 0 0
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

.control
* reset state
op
let preamp_cm_v = (v(xdut.dp) + v(xdut.dn)) / 2
let pair_margin_v = @n.xdut.xm7.nsg13_lv_pmos[vds] - @n.xdut.xm7.nsg13_lv_pmos[vdss]
let pair_margin_n = @n.xdut.xm8.nsg13_lv_pmos[vds] - @n.xdut.xm8.nsg13_lv_pmos[vdss]
if pair_margin_n < pair_margin_v
  let pair_margin_v = pair_margin_n
end
let tail_margin_v = @n.xdut.xm2.nsg13_lv_pmos[vds] - @n.xdut.xm2.nsg13_lv_pmos[vdss]
let supply_ua = -1e6 * i(va)
print preamp_cm_v pair_margin_v tail_margin_v supply_ua

* latch inputs once the latch has settled, with LT at vdda and no current
save v(xdut.lt) v(vdda) @n.xdut.xm12.nsg13_lv_pmos[vgt] @n.xdut.xm13.nsg13_lv_pmos[vgt]
tran 10p 2n
let last = length(time) - 1
let overdrive_p = @n.xdut.xm12.nsg13_lv_pmos[vgt][last]
let overdrive_n = @n.xdut.xm13.nsg13_lv_pmos[vgt][last]
let latch_overdrive_v = overdrive_p
if overdrive_n < overdrive_p
  let latch_overdrive_v = overdrive_n
end
let tail_drop_v = v(vdda)[last] - v(xdut.lt)[last]
print latch_overdrive_v tail_drop_v
rusage
.endc

.end
