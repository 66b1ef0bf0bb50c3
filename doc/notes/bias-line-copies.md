# Line current lost in the copies at 1.08 V

With R1 made entirely of rsil and the first cell's devices, the core current at ss and -40 C was 0.82 of its tt value, but the line current only 0.66. The copies from the core to the lines lost the rest. MP3 (L 0.5 um) sat at a drain voltage of VDDA less vo while MP1 sat at its own gate voltage, the 1/1 um sinks sat at VDDA less the stage-diode voltage while MN3 sat at vo, and the 2/1 um diode MN3 fed 1/1 um sinks. The line current moved by 25 % between 1.08 V and 1.32 V at tt, so the low supply of the slow corner took a large share. Copies of unequal width also read differently over the corners in the kit's model: an 8/8 um diode feeding 4/8 um sinks gave 0.92 of the intended ratio at tt and 0.85 at ss and -40 C, where a pair of equal 2/2 um units against one gave 1.09 and 1.04.

Every copy is now between equal single-finger units. MP2 is 16 units of MP1, and MN1, MN2 and the sinks are the same 0.5/2 um device, whose low W/L puts vn near the drain voltage of the sinks. With a PMOS copy MP3 and a diode MN3 still between the core and the sinks, the line current at ss and -40 C was 0.81 of the tt value, because MP3 had 0.2 V less across it than MP1 at 1.08 V and copied 6 % less there than at tt. The sinks now copy MN2 directly, and the line current at ss and -40 C is 0.87 of the tt value (bias testbench, schematic). The cases were found with operating points of the core and one line into a 2.75/0.5 um diode at seven corners, in scratch decks that are not kept.
