* signal and replica chains with bias, VCM and the clocks of the generator's edge order; the deck adds the input
.include ../netlist/frontend.spice
.include ../netlist/stage.spice
.param cm=0.6

* supplies ramp up with PD high, because the operating point is only found with everything at 0 V
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})
vpd pd 0 pwl(0 0 1n {vddd} 1.5n {vddd} 1.55n 0)
xbias vdda 0 pd ihs1 ihs2 ihs3 ihs4 ihs5 ihs6 ihr1 ihr2 ihr3 ihr4 ihr5 ihr6 ic1 ic2 ic3 ic4 ic5 ic6 bias
xvcm vdda 0 pd vcmh vcmc vcm

* reference 0.25 V, input and reference from 50 ohm
vrp rp_src 0 {cm + 0.125}
vrn rn_src 0 {cm - 0.125}
rip ip_src ip 50
rin in_src in 50
rrp rp_src rp 50
rrn rn_src rn 50

* clocks in the order of the generator: at each boundary (0.1 ns after a CLK edge) one parity's resets
* open, its compare clock rises 0.05 ns later, and the other parity's resets close one gap later
.param gap=0.25n
* the compare clocks of stages 1 to 5 fall 0.1 ns after their 0.85 ns deadline. When a compare clock
* falls, the held gates rejoin N and kick charge through CS into the stage's own followers, and late in
* the phase that kick reached the next stage's sample. Stage 6 feeds no stage and keeps its clock past
* its own deadline of about 1.5 ns.
.param width=0.92n
vra_ ra_ 0 pulse(0 {vddd} {2.1n + gap} 30p 30p {2n - gap - 30p} 4n)
vrb_ rb_ 0 pulse(0 {vddd} {0.1n + gap} 30p 30p {2n - gap - 30p} 4n)
vtk_ tk_ 0 pulse(0 {vddd} {2.15n + gap} 30p 30p {2n - gap - 30p} 4n)
vsh_ sh_ 0 pulse(0 {vddd} 0.18n 30p 30p {1.89n + gap} 4n)
vca_ ca_ 0 pulse(0 {vddd} 2.15n 30p 30p {width} 4n)
vcb_ cb_ 0 pulse(0 {vddd} 0.15n 30p 30p {width} 4n)
vcc_ cc_ 0 pulse(0 {vddd} 0.15n 30p 30p 1.57n 4n)
xbra ra ra_ vddd 0 sg13g2_buf_8
xbrb rb rb_ vddd 0 sg13g2_buf_8
xbrna rna ra_ vddd 0 sg13g2_buf_8
xbrnb rnb rb_ vddd 0 sg13g2_buf_8
xbtk trk tk_ vddd 0 sg13g2_buf_2
xbtkb trkb tk_ vddd 0 sg13g2_inv_2
xbsh sht sh_ vddd 0 sg13g2_buf_2
xbshb shtb sh_ vddd 0 sg13g2_inv_2
xbca ca ca_ vddd 0 sg13g2_buf_4
xbcb cb cb_ vddd 0 sg13g2_buf_4
xbcc cc cc_ vddd 0 sg13g2_buf_4

* every select at bit = 1; the chain outputs, which are all that is measured, do not depend on them
vhi hi 0 {vddd}
vlo lo 0 0

xfs vdda 0 ip in spp spn trk trkb sht shtb frontend
xfr vdda 0 rp rn rpp rpn trk trkb sht shtb frontend
xs1 vdda 0 spp spn s1p s1n rpp rpn r1p r1n ra rna ca vcmh vcmc ihs1 ihr1 ic1 b1 b1b stage1
xs2 vdda 0 s1n s1p s2p s2n r1n r1p r2p r2n rb rnb cb vcmh vcmc ihs2 ihr2 ic2 b2 b2b hi lo stage2
xs3 vdda 0 s2n s2p s3p s3n r2n r2p r3p r3n ra rna ca vcmh vcmc ihs3 ihr3 ic3 b3 b3b hi lo hi lo stage3
xs4 vdda 0 s3n s3p s4p s4n r3n r3p r4p r4n rb rnb cb vcmh vcmc ihs4 ihr4 ic4 b4 b4b hi lo hi lo hi lo stage4
xs5 vdda 0 s4n s4p s5p s5n r4n r4p r5p r5n ra rna ca vcmh vcmc ihs5 ihr5 ic5 b5 b5b hi lo hi lo hi lo hi lo stage5
xs6 vdda 0 s5n s5p s6p s6n r5n r5p r6p r6n rb rnb cc vcmh vcmc ihs6 ihr6 ic6 b6 b6b hi lo hi lo hi lo hi lo hi lo stage6

.control
save v(s1p) v(s1n) v(r1p) v(r1n) v(s2p) v(s2n) v(r2p) v(r2n) v(s3p) v(s3n) v(r3p) v(r3n) v(s4p) v(s4n) v(r4p) v(r4n) v(s5p) v(s5n) v(r5p) v(r5n) v(s6p) v(s6n) v(r6p) v(r6n)
tran 20p 85n 0 50p
* odd stages compare at 82.15 ns, even stages at 84.15 ns
let ds1 = v(s1p) - v(s1n)
meas tran s1 find ds1 at=82.15n
let dr1 = v(r1p) - v(r1n)
meas tran r1 find dr1 at=82.15n
let ds2 = v(s2p) - v(s2n)
meas tran s2 find ds2 at=84.15n
let dr2 = v(r2p) - v(r2n)
meas tran r2 find dr2 at=84.15n
let ds3 = v(s3p) - v(s3n)
meas tran s3 find ds3 at=82.15n
let dr3 = v(r3p) - v(r3n)
meas tran r3 find dr3 at=82.15n
let ds4 = v(s4p) - v(s4n)
meas tran s4 find ds4 at=84.15n
let dr4 = v(r4p) - v(r4n)
meas tran r4 find dr4 at=84.15n
let ds5 = v(s5p) - v(s5n)
meas tran s5 find ds5 at=82.15n
let dr5 = v(r5p) - v(r5n)
meas tran r5 find dr5 at=82.15n
let ds6 = v(s6p) - v(s6n)
meas tran s6 find ds6 at=84.15n
let dr6 = v(r6p) - v(r6n)
meas tran r6 find dr6 at=84.15n
let e2 = abs(s2 / r2 / sign2 - 1)
let e3 = abs(s3 / r3 / sign3 - 1)
let e4 = abs(s4 / r4 / sign4 - 1)
let e5 = abs(s5 / r5 / sign5 - 1)
let e6 = abs(s6 / r6 / sign6 - 1)
let worst = e2
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end
if e5 > worst
  let worst = e5
end
if e6 > worst
  let worst = e6
end
let gain_ratio_error_pct = 100 * worst
let chain_gain = s6 / s1 / (sign6 * sign1)
print gain_ratio_error_pct chain_gain
rusage
.endc
