# Clockgen testbench without an operating point

Once the clockgen testbench loaded the resets with switch gates as devices and drove stage 2's dac, its operating point at 0 V of VDDD failed at every corner (dynamic gmin, true gmin and source stepping), and ngspice fell back to a transient operating point. The switch sources sat at VCMH and VCMC (0.15 V and 0.2 V) while every gate was at 0 V. The two levels, and the replica lines that follow VCMC, now ramp from 0 V with VDDD over the first nanosecond, as the dividers do in the converter, and the operating point converges at once. The case was found with the clockgen testbench at ss -40 C on the schematic.
