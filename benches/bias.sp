bias and vcm: start-up from power-down, constant-gm loop gain, levels

* supplies, one source per block so that its current can be read
* (the stage cells share vdda)
va vdda 0 {vdd}
vab vddab 0 {vdd}
vav vddav 0 {vdd}
vloop vddl 0 {vdd}

* power-down released at 20 ns (50 % at 20.05 ns)
vpd pds 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
rpd pds pd 50

xdut vddab 0 pd ihs1 ihs2 ihs3 ihs4 ihs5 ihs6 ihr1 ihr2 ihr3 ihr4 ihr5 ihr6 ic1 ic2 ic3 ic4 ic5 ic6 bias
xvcm vddav 0 pd vcmh vcmc vcm

* line ammeters and wire estimates
vl1 l1 ihs1 0
vl2 l2 ihs2 0
vl3 l3 ihs3 0
vl4 l4 ihs4 0
vl5 l5 ihs5 0
vl6 l6 ihs6 0
vl7 l7 ihr1 0
vl8 l8 ihr2 0
vl9 l9 ihr3 0
vl10 l10 ihr4 0
vl11 l11 ihr5 0
vl12 l12 ihr6 0
vl13 l13 ic1 0
vl14 l14 ic2 0
vl15 l15 ic3 0
vl16 l16 ic4 0
vl17 l17 ic5 0
vl18 l18 ic6 0

* probe mirrors, 1:1 copies of the diode that each line feeds
xp1 m1 l1 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp2 m2 l2 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp3 m3 l3 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp4 m4 l4 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp5 m5 l5 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp6 m6 l6 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp7 m7 l7 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp8 m8 l8 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp9 m9 l9 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp10 m10 l10 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp11 m11 l11 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp12 m12 l12 vdda vdda sg13_lv_pmos w=2.75u l=0.5u ng=1 m=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xp13 m13 l13 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp14 m14 l14 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp15 m15 l15 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp16 m16 l16 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp17 m17 l17 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp18 m18 l18 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vm4 m4 0 0
vm5 m5 0 0
vm6 m6 0 0
vm7 m7 0 0
vm8 m8 0 0
vm9 m9 0 0
vm10 m10 0 0
vm11 m11 0 0
vm12 m12 0 0
vm13 m13 0 0
vm14 m14 0 0
vm15 m15 0 0
vm16 m16 0 0
vm17 m17 0 0
vm18 m18 0 0
xw1 l1 0 cparasitic c=60f
xw2 l2 0 cparasitic c=60f
xw3 l3 0 cparasitic c=60f
xw4 l4 0 cparasitic c=60f
xw5 l5 0 cparasitic c=60f
xw6 l6 0 cparasitic c=60f
xw7 l7 0 cparasitic c=60f
xw8 l8 0 cparasitic c=60f
xw9 l9 0 cparasitic c=60f
xw10 l10 0 cparasitic c=60f
xw11 l11 0 cparasitic c=60f
xw12 l12 0 cparasitic c=60f
xw13 l13 0 cparasitic c=60f
xw14 l14 0 cparasitic c=60f
xw15 l15 0 cparasitic c=60f
xw16 l16 0 cparasitic c=60f
xw17 l17 0 cparasitic c=60f
xw18 l18 0 cparasitic c=60f

* stage clocks
* They start 8 ns after power-down is released. Until then the odd stages hold
* and the even stages sit in reset with their switches closed on the references.
vra rap 0 pulse(0 {vddd} 28.45n 60p 60p 1.49n 4n)
vrb rbp 0 pulse({vddd} 0 28n 60p 60p 2.39n 4n)
rra rap ra 50
rrb rbp rb 50

* previous follower outputs
* Each stage input steps by full scale (116 mV on each side) with 5 mV of common
* mode, back to its rest level when the stage holds and out again when it resets.
vfap fap 0 pulse({0.55*vdd+121m} {0.55*vdd} 30.1n 200p 1n 1.8n 4n)
vfan fan 0 pulse({0.55*vdd-111m} {0.55*vdd} 30.1n 200p 1n 1.8n 4n)
vfbp fbp 0 pulse({0.55*vdd+121m} {0.55*vdd} 32.1n 200p 1n 1.8n 4n)
vfbn fbn 0 pulse({0.55*vdd-111m} {0.55*vdd} 32.1n 200p 1n 1.8n 4n)

* signal and replica holds, one per hold line, 1 kohm follower resistance at each input
rip1 fap ip1 1k
rin1 fan in1 1k
xh1 vdda 0 ip1 in1 op1 on1 ra vcmh l1 hold
xop1 op1 0 cparasitic c=300f
xon1 on1 0 cparasitic c=300f
rip2 fbp ip2 1k
rin2 fbn in2 1k
xh2 vdda 0 ip2 in2 op2 on2 rb vcmh l2 hold
xop2 op2 0 cparasitic c=300f
xon2 on2 0 cparasitic c=300f
rip3 fap ip3 1k
rin3 fan in3 1k
xh3 vdda 0 ip3 in3 op3 on3 ra vcmh l3 hold
xop3 op3 0 cparasitic c=300f
xon3 on3 0 cparasitic c=300f
rip4 fbp ip4 1k
rin4 fbn in4 1k
xh4 vdda 0 ip4 in4 op4 on4 rb vcmh l4 hold
xop4 op4 0 cparasitic c=300f
xon4 on4 0 cparasitic c=300f
rip5 fap ip5 1k
rin5 fan in5 1k
xh5 vdda 0 ip5 in5 op5 on5 ra vcmh l5 hold
xop5 op5 0 cparasitic c=300f
xon5 on5 0 cparasitic c=300f
rip6 fbp ip6 1k
rin6 fbn in6 1k
xh6 vdda 0 ip6 in6 op6 on6 rb vcmh l6 hold
xop6 op6 0 cparasitic c=300f
xon6 on6 0 cparasitic c=300f
rip7 fap ip7 1k
rin7 fan in7 1k
xh7 vdda 0 ip7 in7 op7 on7 ra vcmh l7 hold
xop7 op7 0 cparasitic c=300f
xon7 on7 0 cparasitic c=300f
rip8 fbp ip8 1k
rin8 fbn in8 1k
xh8 vdda 0 ip8 in8 op8 on8 rb vcmh l8 hold
xop8 op8 0 cparasitic c=300f
xon8 on8 0 cparasitic c=300f
rip9 fap ip9 1k
rin9 fan in9 1k
xh9 vdda 0 ip9 in9 op9 on9 ra vcmh l9 hold
xop9 op9 0 cparasitic c=300f
xon9 on9 0 cparasitic c=300f
rip10 fbp ip10 1k
rin10 fbn in10 1k
xh10 vdda 0 ip10 in10 op10 on10 rb vcmh l10 hold
xop10 op10 0 cparasitic c=300f
xon10 on10 0 cparasitic c=300f
rip11 fap ip11 1k
rin11 fan in11 1k
xh11 vdda 0 ip11 in11 op11 on11 ra vcmh l11 hold
xop11 op11 0 cparasitic c=300f
xon11 on11 0 cparasitic c=300f
rip12 fbp ip12 1k
rin12 fbn in12 1k
xh12 vdda 0 ip12 in12 op12 on12 rb vcmh l12 hold
xop12 op12 0 cparasitic c=300f
xon12 on12 0 cparasitic c=300f

* comparators in reset, nodes on vcmc
xc1 vdda 0 vcmc vcmc 0 l13 cp13 cn13 comparator
xc2 vdda 0 vcmc vcmc 0 l14 cp14 cn14 comparator
xc3 vdda 0 vcmc vcmc 0 l15 cp15 cn15 comparator
xc4 vdda 0 vcmc vcmc 0 l16 cp16 cn16 comparator
xc5 vdda 0 vcmc vcmc 0 l17 cp17 cn17 comparator
xc6 vdda 0 vcmc vcmc 0 l18 cp18 cn18 comparator

* comparator-node and dac top-plate resets on vcmc, 2 pF in all
* Each node comes back 40 mV off differentially with 5 mV of common mode.
vcap cap 0 pulse(45m 0 30.1n 200p 1n 1.8n 4n)
vcan can 0 pulse(-35m 0 30.1n 200p 1n 1.8n 4n)
vcbp cbp 0 pulse(45m 0 32.1n 200p 1n 1.8n 4n)
vcbn cbn 0 pulse(-35m 0 32.1n 200p 1n 1.8n 4n)

.subckt swpair ref r fp fn
xsp ref r gp 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn ref r gn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
rp fp fpr 1k
rn fn fnr 1k
xcp gp fpr cap_cmim w=10u l=10u
xcn gn fnr cap_cmim w=10u l=10u
xwp gp 0 cparasitic c=16f
xwn gn 0 cparasitic c=16f
.ends

xn1 vcmc ra cap can swpair
xn2 vcmc ra cap can swpair
xn3 vcmc ra cap can swpair
xn4 vcmc rb cbp cbn swpair
xn5 vcmc rb cbp cbn swpair
xn6 vcmc rb cbp cbn swpair

* loop gain
* Two more copies of the bias run awake, with vn driven by an ac source at the
* operating point that the awake cell above reaches at the end of the transient.
* In the second copy vpg is held at its operating point too, so the loop returns
* nothing. The return ratio at vn, with vn loaded by all its own gates (mn1
* included), is then 1 - i(free)/i(held).
xlf vddl 0 0 vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl bias
xlh vddl 0 0 vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl bias
vtf xlf.vn 0 dc 0.41 ac 1
vth xlh.vn 0 dc 0.41 ac 1
vhold xlh.vpg 0 dc 0.65

.control
set num_threads=1
save v(vddab) i(vab) i(vav) v(vcmh) v(vcmc) v(xdut.vn) v(xdut.vpg) i(vtf) i(vth)
save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vl8) i(vl9) i(vl10) i(vl11) i(vl12) i(vl13) i(vl14) i(vl15) i(vl16) i(vl17) i(vl18)
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12) i(vm13) i(vm14) i(vm15) i(vm16) i(vm17) i(vm18)
tran 50p 300n

* settling of every line current and of the current that its diode mirrors
* A line that has not started by the end counts as never settled.
let tpd = 20.05e-9
let tend = 300e-9
let worst = 0
let linesum = 0
let leaksum = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  meas tran lfin avg i(vl$k) from=284n to=300n
  meas tran mfin avg i(vm$k) from=284n to=300n
  meas tran lpd avg i(vl$k) from=5n to=18n
  let linesum = linesum + lfin
  let leaksum = leaksum + lpd
  let lerr = abs(i(vl$k) - lfin) gt 0.05 * abs(lfin)
  let merr = abs(i(vm$k) - mfin) gt 0.05 * abs(mfin)
  let tk = vecmax(time * (lerr + merr gt 0)) - tpd
  if lfin < 1e-6
    let tk = tend - tpd
  end
  let worst = worst + (tk - worst) * (tk gt worst)
end
let startup_ns = worst * 1e9
let line_ua = linesum / 18 * 1e6
print startup_ns line_ua

* levels and ripple of the references
meas tran hfin avg v(vcmh) from=284n to=300n
meas tran cfin avg v(vcmc) from=284n to=300n
meas tran hpp pp v(vcmh) from=284n to=300n
meas tran cpp pp v(vcmc) from=284n to=300n
let vcmh_v = hfin
let vcmc_v = cfin
let vcmh_ripple_mv = hpp * 1e3
let vcmc_ripple_mv = cpp * 1e3

* settling to 1 %, on the levels averaged over one 4 ns clock period
* Each reset edge dips VCMH for the 0.45 ns in which no reset switch is
* closed, by as much as the 1 % band at tt and more at ff. That ripple has
* rows of its own, so the band is applied to the period average.
linearize v(vcmh) v(vcmc)
let hint = integ(v(vcmh))
let cint = integ(v(vcmc))
let last = length(time) - 1
* linearize keeps the 50 ps step of the tran line, so 80 points are one period
let span = 80
let hav = (hint[span,last] - hint[0,last - span]) / 4e-9
let cav = (cint[span,last] - cint[0,last - span]) / 4e-9
let tav = time[span,last]
let herr = abs(hav - tran1.hfin) gt 0.01 * tran1.hfin
let cerr = abs(cav - tran1.cfin) gt 0.01 * tran1.cfin
let settle = (vecmax(tav * (herr + cerr gt 0)) - tran1.tpd) * 1e9
setplot tran1
let vcm_settle_ns = tran2.settle
print vcmh_v vcmc_v vcm_settle_ns vcmh_ripple_mv vcmc_ripple_mv

* supply current of both cells and their lines, awake and in power-down
meas tran vsup avg v(vddab) from=284n to=300n
meas tran iab avg i(vab) from=284n to=300n
meas tran iav avg i(vav) from=284n to=300n
meas tran pab avg i(vab) from=5n to=18n
meas tran pav avg i(vav) from=5n to=18n
let power_uw = vsup * (linesum - iab - iav) * 1e6
let pd_leak_na = (leaksum - pab - pav) * 1e9
print power_uw pd_leak_na

let vnend = v(xdut.vn)
let vpend = v(xdut.vpg)
let vnop = vnend[length(vnend) - 1]
let vpop = vpend[length(vpend) - 1]
alter vtf dc = $&vnop
alter vth dc = $&vnop
alter vhold dc = $&vpop
ac dec 20 1k 10G
let loop = mag(1 - i(vtf) / i(vth))
let loop_gain = vecmax(loop)
print loop_gain
rusage
.endc
.end
