# Late step slow through stacked gates at ss

With the late-select enables made by a NOR and the selects by a nand2_1 and an x4 inverter, the late step on N of stage 2 came 0.52 ns after the deadline window closed at ss -40 C, against 0.33 ns. At 1.08 V and -40 C the series transistors of a stack barely conduct until their input is near the rail. The enable's NOR rose through two series PMOS, and the select nand waited for the slow enable with the enable on its lower NMOS. The enable is now the inverse of a nand of the deadline delay and the stage's reset, made by two nand2_2 in parallel and an x8 inverter. The edge that matters passes the top NMOS of each nand, whose lower transistor is already on, and the select nands are nand2_2 for a sharp edge into the x4 buffer. The late step came down to 0.31 ns at ss -40 C and 0.30 ns at ss 105 C, and the enable still rises 0.025 ns or more after its window closes (ff -40 C). The case was found with the clockgen testbench at ss -40 C on the schematic, which loads the enable of stage 2 with its dac of 32 switch gates.
