# Late selects out of order on tie samples

The late_select_order row counts the tie samples of comparator 1 (0.4, 0.2, 0.05, 0.025 and 0.0125 LSB and 0 at the input, and 0.1 LSB) in which a late select of stage 2 came on before the deadline latch closed, the other select of the pair rose above 0.1 V, or the latch output moved once a select was on. In the CI run of 21 December 2026 (latestep, schematic) it counts 2 at ss -40 C, 2 at ss 105 C, 1 at ff -40 C and 2 at ff 105 C, against 0.

The figures that the testbench prints for each tie sample in that run at ss -40 C (deadline, decision of comparator 1's latch nodes, the bit left in the deadline latch, and both selects) show the case. At 0.025 LSB the latch nodes of comparator 1 part 0.21 ns before the deadline window WA closes, yet the select of the bit that the deadline latch keeps (1) comes on only 0.56 ns after WA, while LB comes about 0.04 ns after WA at ss. The deadline latch therefore closed on an input near its trip point and resolved late, and in between the select of bit 0 reached 1.14 V; at 0.05 LSB the other select reached 0.17 V. The bit that the latch keeps is right or within the tie, so the code of such a sample stays within the tie rule (tie_codes 0 at tt and ss), but for a moment both plates of the pair have been joined to N and the late step on N starts from the wrong side. The waveforms themselves were not written.

A latch that closes on a changing input can take any time to resolve, so no fixed delay between WA and LB removes every case; the delay only makes the remaining cases rarer, and every picosecond of it comes out of the late step, whose preamplifier is already short of time at ss (design note "Late DAC step not settled through the preamplifier at ss").

One attempt was run on this revision, on a copy: a pair of inverters before each enable driver (x2 for LA, x4 for LB), which delays LA and LB by about 0.02 ns at ff and 0.05 ns at ss. The clockgen and latestep testbenches at every corner and temperature of their rows (schematic, 21 December 2026) gave late_select_order 0, 1, 0 and 2 (ss -40 C, ss 105 C, ff -40 C, ff 105 C), while clock_late_step rose to 0.353 ns at ss -40 C against 0.33 ns and late_step_preamp to 0.81 LSB at ss 105 C. It was not kept.

What would remove the cases is a select that cannot turn on while the latch is undecided: a latch with both outputs and a filter that holds both selects off until its outputs are apart by a threshold voltage, as the output stage of a mutual-exclusion element does. That is a change of the bit logic beyond the plan, so it comes with a review of the changed plan; the row stays pending with its best figure.
