# Late-bit testbench clocked on the wrong CLK phase

The first form of the latebit testbench on kit-buffered clocks copied the pulses of the chains testbenches, whose odd stages sample 0.1 ns after a falling CLK edge of the old generator. The latebit input steps assume that stage 1 samples 0.1 ns after the rising CLK edge (10 + 4n ns), so stage 3 compared its samples on the other edges, and the testbench stopped at its check that every test sample takes its intended bits (tt and ss -40 C). Every pulse is now shifted by half a CLK period, and the same check passes at both corners.
