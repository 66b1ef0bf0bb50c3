comparator input noise at N and the sampled noise of the held gates, from .noise, stage-6 loading

* ngspice has no periodic noise analysis, so both figures are estimates: the cell is analysed
* while CLK is low, with the hold switches closed and the latch, which only integrates, left out.
* The noise on the preamplifier gates with the switches closed is what they freeze when CLK rises.
* Bench resistors are noiseless (noisy=0) so that only the comparator's devices count.

va vdda 0 {vdd}
vd vddd 0 {vddd}

* bias line, 5 uA as the bias cell sinks it
iib ib 0 5u

vcmc cm0 0 {vdd/6}
rcmc cm0 vcmc 50 noisy=0

* signal followers (1 kohm) carry the differential test signal
vfp fp0 0 dc 0.65 ac 0.5
vfn fn0 0 dc 0.65 ac -0.5
rfp fp0 fp 1k noisy=0
rfn fn0 fn 1k noisy=0
xcsp fp inp cap_cmim w=10.27u l=10.27u
xcsn fn inn cap_cmim w=10.27u l=10.27u

* joined dac capacitors of stage 6 (155 fF) on the replica followers
vref vr0 0 0.65
rrp vr0 vrp 1k noisy=0
rrn vr0 vrn 1k noisy=0
xcdp vrp inp cap_cmim w=10.12u l=10.12u
xcdn vrn inn cap_cmim w=10.12u l=10.12u
xwp inp 0 cparasitic c=5f
xwn inn 0 cparasitic c=5f

* node reset switches as in the stage, off as during the compare
xsp inp 0 vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsn inn 0 vcmc 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the off switches leave N without a dc path, so a noiseless 1 Gohm holds it at vcmc
rbp inp vcmc 1g noisy=0
rbn inn vcmc 1g noisy=0

vclk clk 0 0
xdut vdda 0 inp inn clk ib outp outn comparator
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

.control
ac dec 20 1meg 100g
let gain = mag(v(xdut.dn) - v(xdut.dp)) / mag(v(inp) - v(inn))
meas ac gain_n find gain at=10meg
meas ac bandwidth when gain=$&gain_n*0.7071 fall=1
let tau_ns = 1e9 / (2 * pi * bandwidth)
print gain_n tau_ns
set gain_value = "$&gain_n"

* cell noise referred to N
noise v(xdut.dn, xdut.dp) vfp dec 20 1meg 100g
setplot noise2
let cell_noise_uv = 1e6 * onoise_total / $gain_value
print cell_noise_uv
set cell_value = "$&cell_noise_uv"

* held gates
noise v(xdut.gp, xdut.gn) vfp dec 20 1meg 100g
setplot noise4
let gate_noise_uv = 1e6 * onoise_total
print gate_noise_uv
let noise_uv = sqrt($cell_value ^ 2 + gate_noise_uv ^ 2)
print noise_uv
rusage
.endc

.end
