power-down current with the clock running
.include ../netlist/frontend.spice
.include ../netlist/stage.spice
.include ../netlist/clkin.spice
.include ../netlist/clkgen.spice
.include ../netlist/bitlogic.spice
.include ../netlist/sap_adc.spice
.param clk_start=1n clk_half=2n clk_period=4n awake=0 pd_level={vddd} pd_release=1u vref=0.25
.include converter.inc
vinp inp_src 0 0.6
vinn inn_src 0 0.6

.control
save vdda#branch vddd#branch
tran 20p 48n 0 50p
meas tran idda avg i(vdda) from=8n to=48n
meas tran iddd avg i(vddd) from=8n to=48n
let current_ua = -(idda + iddd) * 1e6
print current_ua
rusage
.endc
