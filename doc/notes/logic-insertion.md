# Insertion delay grew with the light reset loop

Moving the reset drivers out of the gap's loop first added two inverters between CK and RA, and the insertion delay from the rising CLK edge to RA falling grew to 0.59 ns at tt, against 0.507 ns for the first clock generator with the loads of its testbench. The sampling instant follows RA, and the converter's aperture delay, fitted at 0.47 ns on the first circuit, is bounded at 0.5 ns. The loop gates are now nands on the clock's inverse (CK through the tied nand2_2) and on its copy one inverter later, so RA's path from CK is a nand and three inverters, as before the change. The insertion delay is 0.525 ns at tt, 0.81 ns at ss and 0.36 to 0.39 ns at ff, still about 0.02 ns above the first design at tt. The aperture row must therefore be checked again on the dynamic testbench. The case was found with the clockgen testbench at tt on the schematic.
