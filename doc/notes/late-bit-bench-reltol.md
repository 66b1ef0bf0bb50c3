# Late-bit figures not resolved at reltol=1e-3

The latebit and latestep testbenches judge differences of 50 to 200 uV on nodes near 0.2 V, and comparator decisions that fall within tens of picoseconds of a deadline. With the project's reltol of 1e-3, the latebit figure at ss -40 C was 0.80 LSB. At reltol=1e-4 it is 0.52 LSB, and at 1e-5 0.51 LSB. In latestep at ss 105 C, comparator 1 took the 0.1 LSB input as 1 at reltol=1e-3 and dropped it at 1e-4, and the preamplifier figure at ss -40 C moved from 1.51 to 1.23 LSB.

Both testbenches now set `.option reltol=1e-4` after the header. This doubles their cost (4 to 8 minutes of one thread per run) and leaves the latebit figure within 2 % of the run at 1e-5. The runs were the latebit testbench at ss -40 C with reltol 1e-3, 1e-4 and 1e-5, and the latestep testbench at ss -40 C and 105 C with 1e-3 and 1e-4.
