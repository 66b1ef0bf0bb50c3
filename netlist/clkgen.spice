.subckt clkgen VDDD VSS CK EN RA RB CA CB WA WB LA LB TRK TRKB SHT SHTB CKO RNA RNB

* phase split
xin ckb CK CK VDDD VSS sg13g2_nand2_2 $ x2, inputs tied: its slow fall mirrors the nand in the clock gate
xp p ckb VDDD VSS sg13g2_inv_4 $ x4: one x2 gate and one inverter
xpn pn p VDDD VSS sg13g2_inv_2 $ x2: two gates, one inverter, one delay cell
xpa pa pn VDDD VSS sg13g2_inv_1 $ x1: one gate and one inverter

* non-overlap delay
xdel1 pdn1 pn VDDD VSS sg13g2_dlygate4sd3_1 $ long-channel cell: least spread over corners
xdel2 pdn pdn1 VDDD VSS sg13g2_dlygate4sd1_1 $ trims the gap
xpd pd pdn VDDD VSS sg13g2_inv_1 $ x1: one gate input

* odd reset
xra0 ra0 p pd VDDD VSS sg13g2_nor2_2 $ x2: one x4 and three gates
xra1 ra1 ra0 VDDD VSS sg13g2_inv_4 $ x4: fanout 4 into x16
xra2 RA ra1 VDDD VSS sg13g2_inv_16 $ x16: 150 ff of switch gates

* even reset
xrb0 rb0 pn pdn VDDD VSS sg13g2_nor2_2 $ x2: one x4 and one gate
xrb1 rb1 rb0 VDDD VSS sg13g2_inv_4 $ x4: fanout 4 into x16
xrb2 RB rb1 VDDD VSS sg13g2_inv_16 $ x16: 150 ff of switch gates

* compare clocks, one stage behind the reset that opens
xcb0 cb0 ra0 pn VDDD VSS sg13g2_nor2_1 $ x1: drives one x1
xcb1 cb1 cb0 VDDD VSS sg13g2_inv_1 $ x1: fanout 4 into x4
xcb2 CB cb1 VDDD VSS sg13g2_inv_4 $ x4: 40 ff of latch clocks
xca0 ca0 rb0 pa VDDD VSS sg13g2_nor2_1 $ x1: drives one x1
xca1 ca1 ca0 VDDD VSS sg13g2_inv_1 $ x1: fanout 4 into x4
xca2 CA ca1 VDDD VSS sg13g2_inv_4 $ x4: 40 ff of latch clocks

* deadline delays
xcbd1 cbd1 CB VDDD VSS sg13g2_dlygate4sd3_1 $ long-channel cell: tracks the comparator
xcbd2 cbd cbd1 VDDD VSS sg13g2_dlygate4sd2_1 $ trims the deadline
xcad1 cad1 CA VDDD VSS sg13g2_dlygate4sd3_1 $ long-channel cell: tracks the comparator
xcad2 cad cad1 VDDD VSS sg13g2_dlygate4sd2_1 $ trims the deadline

* deadline windows
xwb WB cbd CB VDDD VSS sg13g2_nor2b_2 $ x2: 30 ff of latch gates
xwa WA cad CA VDDD VSS sg13g2_nor2b_2 $ x2: 30 ff of latch gates

* late-select enables, after the window has closed
xla0 la0 cbd VDDD VSS sg13g2_inv_1 $ x1: spends a stage
xla1 la1 la0 VDDD VSS sg13g2_inv_1 $ x1: spends a stage
xla2 la2 la1 VDDD VSS sg13g2_inv_1 $ x1: spends a stage
xla3 LA la2 VDDD VSS sg13g2_inv_2 $ x2: 30 ff of select gates
xlb0 lb0 cad VDDD VSS sg13g2_inv_1 $ x1: spends a stage
xlb1 lb1 lb0 VDDD VSS sg13g2_inv_1 $ x1: spends a stage
xlb2 lb2 lb1 VDDD VSS sg13g2_inv_1 $ x1: spends a stage
xlb3 LB lb2 VDDD VSS sg13g2_inv_2 $ x2: 30 ff of select gates

* sampler controls
xtr0 tr0 RA VDDD VSS sg13g2_inv_2 $ x2: drives two inverters
xtr1 TRK tr0 VDDD VSS sg13g2_inv_2 $ x2: 20 ff of bootstrap gates
xtr2 tr2 tr0 VDDD VSS sg13g2_inv_1 $ x1: drives one x2
xtr3 TRKB tr2 VDDD VSS sg13g2_inv_2 $ x2: 20 ff of bootstrap gates
xenb enb EN VDDD VSS sg13g2_inv_1 $ x1: two gate inputs, static while running
xsh SHT ra0 TRK enb VDDD VSS sg13g2_nor3_2 $ x2: 20 ff, taps the reset early so the short opens before TRK closes
xshb SHTB ra0 TRK enb VDDD VSS sg13g2_or3_2 $ x2: 20 ff, own gate so SHTB trails SHT by one stage on both edges

* node and dac resets: open with RA and RB, close a delay cell later, so a comparator keeps its input
* until its deadline latch has closed
xnad nad ra0 VDDD VSS sg13g2_dlygate4sd2_1 $ delay cell: 0.3 ns at tt, past the deadline
xna0 na0 ra0 nad VDDD VSS sg13g2_nand2_2 $ x2: drives one x8
xna1 RNA na0 VDDD VSS sg13g2_inv_8 $ x8: 120 ff of node and plate resets
xnbd nbd rb0 VDDD VSS sg13g2_dlygate4sd2_1 $ as xnad
xnb0 nb0 rb0 nbd VDDD VSS sg13g2_nand2_2 $ as xna0
xnb1 RNB nb0 VDDD VSS sg13g2_inv_8 $ as xna1

* output register clock
xco0 co0 pa VDDD VSS sg13g2_inv_1 $ x1: drives one x4
xco1 CKO co0 VDDD VSS sg13g2_inv_4 $ x4: six flop clock pins and wire
.ends clkgen
