# Late-bit testbenches without an operating point at ss

The latebit testbench (samplers, stages 1 to 4 of both chains, bias, VCM, clkin, clkgen and the bitlogic cells that the stages use) first started at full supply with PD high. At tt and ff it converged, but at ss, 1.08 V, -40 C dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with a time step too small. With VDDD at full supply, the deadline latches and the pipeline latch hold their state while PD is high, so the logic has several DC solutions, as in the bitlogic testbench ("Bit logic testbench without an operating point at ss").

The latebit and latestep testbenches now ramp VDDD from 0 V over 1 ns with PD high and release PD 0.25 ns after the ramp, while VDDA, the bias and the VCM cell start at their operating point. Gmin and source stepping still fail (at every corner once reltol is 1e-4), but the transient operating point then converges, because the logic starts at 0 V. Both testbenches ran at tt, ss and ff in this form.
