* converter on the bench: supplies, clock, power-down and reference through source impedances
* a wake-up run ramps both supplies in the first nanosecond with PD high, because its operating point is
* only found with everything at 0 V; an awake run (awake=1) starts VDDA at full supply from its .ic
* lines and ramps VDDD alone, so the logic still starts from 0 V
vdda vdda 0 pwl(0 {awake * vdd} 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})

* clock: 250 MHz with 50 ps edges from 50 ohm
vclk clk_src 0 pulse(0 {vddd} {clk_start} 50p 50p {clk_half - 50p} {clk_period})
rclk clk_src clk 50

* power-down pin from 50 ohm
vpd pd_src 0 pwl(0 0 1n {pd_level} {max(pd_release, 1.1n)} {pd_level} {max(pd_release, 1.1n) + 50p} 0)
rpd pd_src pd 50

* reference from the bench, 0.25 V about 0.6 V
vrefp refp_src 0 {0.6 + vref / 2}
vrefn refn_src 0 {0.6 - vref / 2}
rrefp refp_src refp 50
rrefn refn_src refn 50

* input through 50 ohm; the sources inp_src and inn_src are the run's own
rinp inp_src inp 50
rinn inn_src inn 50

xadc vdda vddd 0 inp inn refp refn clk pd dout5 dout4 dout3 dout2 dout1 dout0 ready sap_adc

* each output drives one gate of the receiving logic
xl5 dl5 dout5 vddd 0 sg13g2_inv_1
xl4 dl4 dout4 vddd 0 sg13g2_inv_1
xl3 dl3 dout3 vddd 0 sg13g2_inv_1
xl2 dl2 dout2 vddd 0 sg13g2_inv_1
xl1 dl1 dout1 vddd 0 sg13g2_inv_1
xl0 dl0 dout0 vddd 0 sg13g2_inv_1
xlr dlr ready vddd 0 sg13g2_inv_1
