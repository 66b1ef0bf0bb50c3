.subckt clkin VDDD VSS CLK PD CK EN

* clock gate on raw PD
xgate clkn CLK PD VDDD VSS sg13g2_nor2_1 $ x1: one small load on CLK, only cell toggling in power-down
xpdb pdb PD VDDD VSS sg13g2_inv_1 $ x1: two reset pins

* reset synchroniser
xsclk sclk clkn VDDD VSS sg13g2_inv_1 $ x1: two flop clock pins
xtie one VDDD VSS sg13g2_tiehi $ tie cell: no gate on the rail
xsync1 meta sclk one pdb VDDD VSS sg13g2_dfrbpq_1 $ x1: first flop, resolves metastability
xsync2 EN sclk meta pdb VDDD VSS sg13g2_dfrbpq_1 $ x1: drives the gate latch and one inverter

* whole pulses only
xlatch gclk clkn EN VDDD VSS sg13g2_lgcp_1 $ x1: drives one x2 gate
xck CK gclk gclk VDDD VSS sg13g2_nor2_2 $ x2, inputs tied: its slow rise mirrors the gate on CLK, so both edges are delayed alike
.ends clkin
