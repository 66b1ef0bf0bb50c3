# Decision testbench fired on the wrong edge

The first decision testbench started its clock pulse high, so CLK fell at 1.95 ns and rose only at 3.95 ns, after the follower step had been taken back. At ff the decision time came out negative (-3.5 ns), because the measured output edge belonged to an earlier cycle. The pulse now starts low and gives compare edges at 2 ns and 8 ns, and the testbench prints an error (which voids the run) when the overdrive at an edge misses 5 mV by more than 0.1 mV or when the losing side moves its output. The case was found with the decision testbench at ff.
