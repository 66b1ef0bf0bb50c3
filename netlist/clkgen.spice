.subckt clkgen VDDD VSS CK EN RA RB CA CB C6 WA WB W6 LA LB TRK TRKB SHT SHTB CKO RNA RNB

* phase split
xin ckb CK VDDD VSS sg13g2_inv_2 $ x2: one nand input, plain because the tied nor in clkin already mirrors the clock gate

* reset pair
* Light nands, cross-coupled so that a reset closes only three gate delays after the other has
* opened. The feedback drives the top nmos, whose lower one is already on.
xra0 ra0 fbb ckb VDDD VSS sg13g2_nand2_2 $ x2: one x4 and one inverter
xfa1 fa1 ra0 VDDD VSS sg13g2_inv_1 $ x1: one inverter, light so the gap stays short
xfba fba fa1 VDDD VSS sg13g2_inv_1 $ x1: one gate of the other reset
xrb0 rb0 fba CK VDDD VSS sg13g2_nand2_2 $ as xra0, clocked by CK itself so RB's path is one stage shorter than RA's
xfb1 fb1 rb0 VDDD VSS sg13g2_inv_1 $ as xfa1
xfbb fbb fb1 VDDD VSS sg13g2_inv_1 $ as xfba

* reset drivers
* RNA has its own x8, which carries nothing else, so it opens before RA with one x16. RB is left
* weaker than RNB, whose dac resets make it the heavier line, so RNB leads RB from the same node.
xra2 ra2 ra0 VDDD VSS sg13g2_inv_4 $ x4: two x8 and the compare gates
xra3 ra3 ra2 VDDD VSS sg13g2_inv_8 $ x8: fanout 3 into RA's x16, the deadline delay and the enable
xrn3 rn3 ra2 VDDD VSS sg13g2_inv_8 $ x8: RNA's x16 alone, so RNA leads RA
xra4 RA ra3 VDDD VSS sg13g2_inv_16 $ x16: 72 um of hold switch gates, the sampler controls and wire
xna1 RNA rn3 VDDD VSS sg13g2_inv_16 $ x16: 95 um of node and plate resets and nine latch clocks
xrb2 rb2 rb0 VDDD VSS sg13g2_inv_4 $ x4: one x16 and the compare gate
xrb3 rb3 rb2 VDDD VSS sg13g2_inv_16 $ x16: fanout 3 into x36, the deadline delay and the enable
xrb4 RB rb3 VDDD VSS sg13g2_inv_8 $ x8 and x4: 72 um of hold switch gates and wire, trails RNB
xrb5 RB rb3 VDDD VSS sg13g2_inv_4
xnb1 RNB rb3 VDDD VSS sg13g2_inv_16 $ x16 and x8: 116 um of resets and eleven latch clocks
xnb2 RNB rb3 VDDD VSS sg13g2_inv_8

* deadline delays
* Stacked short-channel gates: slow on the edge that starts the compare, fast to recover, and no
* slower at 105 C than at -40 C. The two delays are alike, one for each parity.
xdb1 db1 ra3 ra3 ra3 ra3 VDDD VSS sg13g2_nand4_1 $ four series nmos, the longest step
xdb2 db2 db1 db1 VDDD VSS sg13g2_nor2_2 $ two series pmos on a slow edge, faster when hot; x2 trims the deadline to 0.82 ns at ss
xdb3 db3 db2 db2 VDDD VSS sg13g2_nand2_1 $ two series nmos
xdb6 db6 db3 db3 VDDD VSS sg13g2_nor2_2 $ two series pmos
xdb4 db4 db6 VDDD VSS sg13g2_inv_1 $ x1: drives one x2
xdb5 db5 db4 VDDD VSS sg13g2_inv_2 $ x2: 17 um of window, compare, enable and bit-6 gates
xda1 da1 rb3 rb3 rb3 rb3 VDDD VSS sg13g2_nand4_1 $ as xdb1
xda2 da2 da1 da1 VDDD VSS sg13g2_nor2_2 $ as xdb2
xda3 da3 da2 da2 VDDD VSS sg13g2_nand2_1 $ as xdb3
xda6 da6 da3 da3 VDDD VSS sg13g2_nor2_2 $ as xdb6
xda4 da4 da6 VDDD VSS sg13g2_inv_1 $ as xdb4
xda5 da5 da4 VDDD VSS sg13g2_inv_2 $ x2: 13 um of window, compare and enable gates
xd61 d61 db5 db5 db5 db5 VDDD VSS sg13g2_nand4_1 $ four series nmos: bit 6 closes 0.40 ns (tt) to 0.64 ns (ss) after bits 2 and 4
xd62 d62 d61 d61 VDDD VSS sg13g2_nor2_1 $ two series pmos
xd63 d63 d62 VDDD VSS sg13g2_inv_1 $ x1: light load on the stack
xd65 d65 d63 VDDD VSS sg13g2_inv_1 $ x1 pair: 0.05 ns at tt, so a bit-6 decision after the bit-4 deadline still meets its latch's setup
xd66 d66 d65 VDDD VSS sg13g2_inv_1 $ x1: second of the pair, one x1 load
xd64 d64 d66 VDDD VSS sg13g2_inv_1 $ x1: two gates

* compare clocks
* Each rises one stage after the reset that opens and falls soon after the deadline of its comparators,
* because a comparator that lets go of its held gates kicks N and, through CS, its own followers while
* they return to rest; stage 6 has its own clock for its later deadline.
xcb1 cb1 db5 ra2 VDDD VSS sg13g2_nor2_2 $ x2: one x4
xcb2 cb2 cb1 VDDD VSS sg13g2_inv_2 $ x2: one x4 and the window gate, light on the nor's slow rise
xcb CB cb2 VDDD VSS sg13g2_inv_4 $ x4: two comparator clocks and wire
xc61 c61 d64 ra2 VDDD VSS sg13g2_nor2_2 $ as xcb1
xc62 c62 c61 VDDD VSS sg13g2_inv_2 $ x2: one x4 and the window gate
xc6 C6 c62 VDDD VSS sg13g2_inv_4 $ x4: one comparator clock and the longest wire
xca1 ca1 da5 rb2 VDDD VSS sg13g2_nor2_2 $ as xcb1
xca2 ca2 ca1 VDDD VSS sg13g2_inv_2 $ x2: one x8 and the window gate, light on the nor's slow rise
xca CA ca2 VDDD VSS sg13g2_inv_8 $ x8: three comparator clocks and wire

* deadline windows
xwb WB cb2 db5 VDDD VSS sg13g2_nor2_1 $ x1: two latch gates
xw6 W6 c62 d64 VDDD VSS sg13g2_nor2_1 $ x1: one latch gate
xwa WA ca2 da5 VDDD VSS sg13g2_nor2_1 $ x1: three latch gates

* late-select enables
* On one stage after the window closes and off as the stage resets. The delay drives the top nmos
* of the nands, whose lower one is already on.
xla0 la0 db5 ra3 VDDD VSS sg13g2_nand2_2 $ x2: one x4
xla LA la0 VDDD VSS sg13g2_inv_4 $ x4: four select gates and wire
xlb0 lb0 da5 rb3 VDDD VSS sg13g2_nand2_2 $ two x2 in parallel: one x8 without a slow stack
xlb1 lb0 da5 rb3 VDDD VSS sg13g2_nand2_2
xlb LB lb0 VDDD VSS sg13g2_inv_8 $ x8: six select gates and wire, kept for stage 2's late step at ss

* sampler controls
xtr0 tr0 RA VDDD VSS sg13g2_inv_1 $ x1: drives two inverters
xtr1 TRK tr0 VDDD VSS sg13g2_inv_2 $ x2: 20 ff of bootstrap gates
xtr2 tr2 tr0 VDDD VSS sg13g2_inv_1 $ x1: drives one x2
xtr3 TRKB tr2 VDDD VSS sg13g2_inv_2 $ x2: 20 ff of bootstrap gates
xenb enb EN VDDD VSS sg13g2_inv_1 $ x1: two gate inputs, static while running
* The plate short passes stage 1's new sample on, so it closes with RB, one gap after the boundary at
* which comparator 2 holds its input, and opens as RA closes, after stage 2 has sampled; sw is low from
* RB closing until RA closes, CK low marking the odd gap in which both resets are open.
xsw0 sw0 RA CK VDDD VSS sg13g2_nor2_1 $ x1: one gate, light on CK
xsw sw RB sw0 VDDD VSS sg13g2_nor2_1 $ x1: two gates
xsh SHT RA sw TRK enb VDDD VSS sg13g2_nor4_2 $ x2: 20 ff; RA itself opens it one gate after RA closes, before TRK
xshb SHTB RA sw TRK enb VDDD VSS sg13g2_or4_2 $ x2: 20 ff, own gate so SHTB trails SHT by one stage on both edges

* output register clock, rising with RA's falling edge
xco0 co0 CK VDDD VSS sg13g2_inv_1 $ x1: drives one x2
xco1 CKO co0 VDDD VSS sg13g2_inv_2 $ x2: six flop clock pins and wire
.ends clkgen
