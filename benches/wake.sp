wake-up from power-down with a dc input at a code centre
.include ../netlist/frontend.spice
.include ../netlist/stage.spice
.include ../netlist/clkin.spice
.include ../netlist/clkgen.spice
.include ../netlist/bitlogic.spice
.include ../netlist/sap_adc.spice
.param pd_phase=0
.param clk_start=1n clk_half=2n clk_period=4n awake=0 pd_level={vddd} pd_release={2n + pd_phase * 1n} vref=0.25

* code 45 of 64: centre at (45.5 / 64 - 0.5) * 0.5 V
.param vin={(45.5 / 64 - 0.5) * 0.5}
.include converter.inc
vinp inp_src 0 {0.6 + vin / 2}
vinn inn_src 0 {0.6 - vin / 2}

.control
save v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ready)
tran 20p 202n 0 50p
wrdata wake.txt v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(ready)
rusage
.endc
