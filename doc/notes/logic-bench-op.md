# Bit logic testbench without an operating point at ss

The bitlogic testbench at ss, 1.08 V and -40 C stopped before its transient: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small" at node clk. The testbench started at full supply with PD high, where the clock generator parks and the deadline latches, half of the pipeline latches and the alignment latches all hold their state. With about a dozen storage loops the DC problem has many solutions, and Newton found none of them at that corner, although the same testbench had converged before small changes elsewhere in the clock path. Both logic testbenches now ramp VDDD and PD together from 0 V over 1 ns and release PD 0.2 ns later, as the supplies must ramp with PD high, so the operating point is the trivial one at 0 V and every latch settles during the ramp. The bitlogic testbench then ran at ss, tt and ff on the schematic.
