# Reset gap too long with the drivers in the loop

The first version of the cross-coupled resets closed the loop through the reset outputs: each NOR took the other reset, RA or RB, and drove an x4 and an x16 inverter. The NOR rose through two series PMOS into about 25 fF and the x4 into 100 fF, so the gap was 0.22 to 0.28 ns at tt, which would leave too little of the 2 ns phase for the transfer of 1.75 ns at ss. The loop now runs through light gates only (a nand2_2 and two x1 inverters on each side), and the heavy drivers hang on the nand outputs in parallel with the loop. The gap fell to 0.13 ns at tt and 0.22 ns at ss -40 C. Taking the feedback from the loop adds a dependence on the drivers' rise and fall matching, which the clockgen testbench checks as clock_gap and clock_transfer at every corner. The case was found with the clockgen testbench at tt on the schematic.
