# Neighbouring samples left on the comparator nodes at ss

The latebit testbench compares N3 of stage 3 at its compare edge for +72 mV after -70 mV with the mean of two +72 mV samples after +72 mV, and the mirror case at -72 mV. All of them take the same bits and have the same sample after them and two samples before them, so N3 should differ only through the sample before. The difference must stay within 0.1 LSB at N3. The results on the schematic at reltol=1e-4 follow.

| Corner | n3_error_lsb | follower part (LSB) | charge part (LSB) | the two references apart (LSB) |
|---|---|---|---|---|
| tt 27 C | 0.053 | 0.084 | 0.031 | 0.001 |
| ss -40 C | 0.237 | 0.65 | 0.48 | 0.18 |
| ff 105 C | 0.015 | 0.001 | 0.015 | 0.003 |

The follower part is what the stage-3 signal followers carry onto N3 through CS at the compare edge, and the charge part is what N3 holds by itself, including the late pair. The two parts partly cancel. At tt and ff the late pair and everything else on N3 stay within 0.031 LSB, so the fix of the late pair works. At ss -40 C the row is missed, and the two references, whose histories differ only three samples back, are 0.18 LSB apart.

Copies of the testbench that wrote the stage outputs and N3 show where the error comes from. Both are settling errors of the followers:

- At ss -40 C, the signal output of stage 2 has reached 94 % of its final value, and the replica output 97 %, when stage 3 samples them (RA falling), against 99.7 % or more for both at tt. While stage 3 resets, the two histories differ on N3 by 0.6 mV, and by about 0.2 mV when the reset opens, because the stage-3 followers are still returning to their reset level and their current into CS and the DAC capacitors flows through the reset switch. The signal output of stage 3 still moves by 12 mV/ns at its compare edge.
- The next sample also reaches N3. The sampler shorts its plates for the next sample while stage 2 still holds (before RB rises), so the step passes through the floating gate of stage 2 onto its output, and from there onto the floating gate of stage 3. It leaves again when stage 2 resets, but only as far as the stage-2 follower settles before the compare edge of stage 3. A +72 mV sample followed by -70 mV reads 0.18 mV lower on N3 than one followed by +72 mV at tt (reltol=1e-3), and 1.9 mV lower at ss -40 C.

At ss -40 C, RA is high for only about 1.1 ns (1.4 ns at tt), because the reset gap spreads to 0.82 ns ("Reset gap cannot meet both of its limits with cell delays"), and the followers settle with a time constant of about 0.3 ns (read from the stage-2 output). The phase budget of the plan assumed a gap of 0.3 ns and seven time constants by 1.65 ns. Because the signal and replica outputs settle to different fractions, the error is not common to sample and threshold.

A fix must give each transfer about seven follower time constants at ss -40 C. Either the reset gap must stop spreading with the corner (a delay that does not follow process and temperature), or the followers must be faster at ss -40 C (more current, or a smaller load on each follower), and the signal and replica followers must settle at the same rate, not only to the same final value. Shorting the sampler plates only after the even stages have reset would keep the next sample off stage 2 while stage 3 samples it, at the cost of settling time in stage 1.

The runs were the latebit testbench at tt, ss and ff, and copies of an earlier form of it that wrote the stage outputs and N3 at ss (reltol=1e-4) and tt (reltol=1e-3).

With the stage as now built (shared-drain current sources and followers, switches between the hold gates) and the latebit testbench on kit-buffered clocks of the new order, n3_error_lsb is 0.0006 LSB at tt and 0.0055 LSB at ss -40 C (schematic, signoff sim), with the two references 0.0036 LSB apart at ss.
