bootstrapped sampler stress, with power-down entered in track and in hold
.include ../netlist/frontend.spice
.param vover=1.1
.param cm=0.6

* controls: two normal cycles, power-down from track at 10 ns, wake, power-down from hold at 26 ns
vtrk trk_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 10n {vdd} 10.05n 0
+ 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 25n {vdd} 25.05n 0)
vsht sht_src 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.9n {vdd} 2.95n 0 5.1n 0 5.15n {vdd} 6.9n {vdd} 6.95n 0
+ 21.1n 0 21.15n {vdd} 22.9n {vdd} 22.95n 0 25.1n 0 25.15n {vdd} 26n {vdd} 26.05n 0)
xb1 trk trk_src vdda 0 sg13g2_buf_2
xb2 trkb trk_src vdda 0 sg13g2_inv_2
xb3 sht sht_src vdda 0 sg13g2_buf_2
xb4 shtb sht_src vdda 0 sg13g2_inv_2

* full-scale input and 10 % over range, from 50 ohm
vinp inp_src 0 pwl(0 {cm + vover * 0.125} 12n {cm + vover * 0.125} 14n {cm - vover * 0.125})
vinn inn_src 0 pwl(0 {cm - vover * 0.125} 12n {cm - vover * 0.125} 14n {cm + vover * 0.125})
rinp inp_src inp 50
rinn inn_src inn 50
vdda vdda 0 {vdd}

xfront vdda 0 inp inn pp pn trk trkb sht shtb frontend

* the first hold stage as load, its line fed from a kit resistor
xhold vdda 0 pp pn op on trk vcmh ib hold
vcmh vcmh 0 0.15
xbias ib 0 0 rppd w=1u l=200u b=0 m=1

.control
save v(xfront.xboot_p.top) v(xfront.xboot_p.bot) v(xfront.gtp) v(xfront.xboot_p.x) v(xfront.xboot_p.mid) v(xfront.xboot_n.top) v(xfront.xboot_n.bot) v(xfront.gtn) v(xfront.xboot_n.x) v(xfront.xboot_n.mid) v(xfront.xboot_s.top) v(xfront.xboot_s.bot) v(xfront.gsh) v(xfront.xboot_s.x) v(xfront.xboot_s.mid) v(inp) v(inn) v(pp) v(pn) v(vdda) v(trk) v(trkb) v(sht) v(shtb)
tran 10p 30n 0 50p
wrdata stress.txt v(xfront.xboot_p.top) v(xfront.xboot_p.bot) v(xfront.gtp) v(xfront.xboot_p.x) v(xfront.xboot_p.mid) v(xfront.xboot_n.top) v(xfront.xboot_n.bot) v(xfront.gtn) v(xfront.xboot_n.x) v(xfront.xboot_n.mid) v(xfront.xboot_s.top) v(xfront.xboot_s.bot) v(xfront.gsh) v(xfront.xboot_s.x) v(xfront.xboot_s.mid) v(inp) v(inn) v(pp) v(pn) v(vdda) v(trk) v(trkb) v(sht) v(shtb)
rusage
.endc
