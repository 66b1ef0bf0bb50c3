# Compare clock opened too late by the reset it follows

In the first version of the clock generator each compare clock was the NOR of the reset that it must follow (RA for CB, RB for CA) and a phase copy, followed by two inverters. The compare edge then came 0.18 ns after RA fell at tt and 0.12 ns at ff -40 C, and compare_to_reset was only 0.26 ns at tt and 0.18 ns at ff -40 C, against 0.3 ns. RA carries 150 fF and falls slowly, the NOR only switches well below half the supply, and its rising output goes through two series PMOS. The compare clock now takes the output of the reset's own NOR gate, which is one stage ahead of the x4 and x16 drivers, so it rises one stage after RA falls at every corner. The lead is now 0.044 ns at ff -40 C and 0.070 ns at tt, and compare_to_reset is 0.34 ns at ff -40 C. The case was found with the clockgen testbench at tt, ss and ff at -40 C and 105 C, on the schematic.
