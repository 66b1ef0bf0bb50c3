whole converter on and beside the thresholds of bits 1 and 2, where a stage-1 or stage-2 decision ties
.include ../netlist/frontend.spice
.include ../netlist/stage.spice
.include ../netlist/clkin.spice
.include ../netlist/clkgen.spice
.include ../netlist/bitlogic.spice
.include ../netlist/sap_adc.spice
.param clk_start=1n clk_half=2n clk_period=4n pd_level={vddd} pd_release=0.5n vref=0.25
.include converter.inc

* sample k is taken at the CLK edge at 1 + 4k ns and each input changes 1.5 ns after the edge before it;
* the code 31 centre (-0.5 lsb) runs through the wake-up and samples 25 to 27, which must read 31,
* then samples 28 to 34 are -1 lsb, -5 uV, 0, +5 uV, t2 - 5 uV, t2 and t2 + 5 uV (t2 = 125 mV)
vdif dif 0 pwl(0 -3.90625m 110.5n -3.90625m 110.55n -7.8125m 114.5n -7.8125m 114.55n -5u
+ 118.5n -5u 118.55n 0 122.5n 0 122.55n 5u 126.5n 5u 126.55n 124.995m 130.5n 124.995m
+ 130.55n 125m 134.5n 125m 134.55n 125.005m)
binp inp_src 0 v=0.6 + v(dif) / 2
binn inn_src 0 v=0.6 - v(dif) / 2

.control
save v(dif) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 20p 156n 0 50p
wrdata tie.txt v(dif) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
