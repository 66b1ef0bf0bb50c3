# Held preamplifier carried the last sample into the next

With the hold switches in the cell, the preamplifier keeps the amplified difference of the last compare on DP and DN until CLK falls and the switches rejoin its gates to N. In the first cut of the double-tail cell, the second compare of the decision testbench (ss, 1.08 V, -40 C) reached N with 15 % of the first compare's difference still on it, of the opposite sign to the new step. Two causes were found. The reset devices of XP and XN (0.5 um) let LP rise only 0.5 ns after CLK fell, and its edge reached the gates through M44, M12 and M7. While the preamplifier output then settled back (about 0.45 ns), the gate-drain overlap of the input pair (about 19 fF on each side) kept driving charge into the gates and N, and the part left when the node reset opened stayed on N.

The reset devices are now 1 um, and the cross-coupled MIM capacitors C1 and C2 (3.6 x 3.6 um, 19 fF) from DP to GN and from DN to GP cancel the overlap for a difference. With 15 fF the memory was 3.5 %, with 19 fF it was below 0.3 %. The capacitors also take the Miller capacitance of the pair off N, so the attenuation from the followers to N rose from 0.34 to 0.42. The cases were found with the decision testbench and a scratch copy of it with no second step.

The decision testbench had a second fault of the same kind. Its node reset switches were 1 um, which left 0.3 mV of the first compare on N after 0.4 ns of reset. They are now 3 um, as in the stage.
