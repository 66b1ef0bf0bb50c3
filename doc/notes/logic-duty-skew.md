# Odd hold phase longer than half a period

The clock generator first gave the odd stages a hold phase (RA falling to RB falling) 0.117 ns longer than 2 ns at tt, 0.196 ns at ss -40 C and 0.071 ns at ff, so the even stages lost as much settling time. Both slow transitions of the clock path were on the falling CLK edge: the NOR gate on CLK rises through two series PMOS, and the NAND inside sg13g2_lgcp_1 then falls through two series NMOS. The inverter that made CK is now an sg13g2_nor2_2 with tied inputs, and the first inverter of the clock generator an sg13g2_nand2_2 with tied inputs, so the rising CLK edge passes the same kind of series stack as the falling one and the mismatch tracks over process, supply and temperature. The skew (phase_skew_ns) is now between -0.016 and +0.008 ns at every corner, for about 0.12 ns more insertion delay at tt. The case was found with the clockgen testbench at tt, ss and ff at -40 C and 105 C, on the schematic.

The skew is balanced for a CLK duty cycle of 50 %, which every testbench uses, because the odd and even phases are taken from the two CLK edges. With CLK high for 45 % of the period, a 140-sample ramp in half-LSB steps at ss, 1.08 V, -40 C, run outside CI, misses a code on the schematic, and no testbench runs another duty cycle, so the CLK port is specified at 50 % (datasheet, section Ports).
