# Late DAC step not settled through the preamplifier at ss

The late pair of stage 2 (bit 1) joins N2 when its select comes on after the deadline latch of comparator 1 has closed, and the preamplifier of comparator 2 must then settle the whole bit-1 step (16 LSB at the input) before the compare edge of stage 2. In the latestep testbench the node N2 itself is within 0.09 LSB of its settled value at the compare edge at every corner run, but the preamplifier output, referred to N2, is far from settled at ss, 1.08 V. The plan allows 0.25 LSB.

| Corner | N2 residual (LSB) | preamplifier residual referred to N2 (LSB) | select after the compare edge of comparator 1 (ns) | select to the compare edge of stage 2 (ns) |
|---|---|---|---|---|
| tt 27 C | 0.073 | 0.10 | 0.89 | 1.11 |
| ss -40 C | 0.022 | 1.23 | 1.29 | 0.71 |
| ss 105 C | 0.058 | 1.43 | 1.40 | 0.60 |
| ff 105 C | 0.036 | 0.18 | 0.70 | 1.31 |
| ff -40 C | 0.087 | 0.06 | 0.59 | 1.42 |

The time left for the step is the cause. At ss -40 C the window of the deadline latch closes 0.85 ns after the compare edge of comparator 1, LB follows 0.13 ns later, and the select gate (sg13g2_and2_1 or sg13g2_nor2b_1, driving 32 switch gates of 0.3 um and 5 fF of wire) takes another 0.30 ns to cross half the supply. The switches conduct only once the select is well above half the supply, so the step on N2 is complete about 0.25 ns later, which leaves about 0.45 ns before the compare edge of stage 2. The preamplifier output settles with a time constant of about 0.18 ns at ss -40 C (read from the waveform), so the step gets about 2.5 time constants where the plan budgets 4.2. At ff 105 C most of the 0.18 LSB is a slow drift of the preamplifier output that continues after the step has settled.

A fix must return about 0.3 ns to the step at ss. The select gates can be made stronger (sg13g2_and2_2 and sg13g2_nor2b_2, or a buffer), which removes most of the 0.30 ns that the select takes. The deadline and LB delays are kit delay cells that grow from their tt values by 0.23 ns at ss -40 C and 0.35 ns at ss 105 C, so a shorter deadline at ss would help the step but drop more decisions ("Deadline latches drop decisions of a few millivolts at ss"). A faster preamplifier (lower load resistance at higher current, for less gain) is the remaining choice.

Because both selects stay off until the bit is final, the pair joins with its full charge and the step is the full 16 LSB whichever bit is taken. At ss comparator 1 does not get 0.1 LSB into its deadline latch, so bit 1 of that sample is 0 there, as it is at every corner run.

The runs were the latestep testbench on the schematic at reltol=1e-4 at each corner in the table, and a copy of it that wrote the N2, select and preamplifier waveforms at ss -40 C and ff 105 C.

## Changes since, and the figure after each

The row still misses at ss. Three changes have moved it, each followed by the latestep testbench on the schematic at ss -40 C and ss 105 C (rows `late_step_preamp` and `late_step_residual`):

| Change | ss -40 C (LSB) | ss 105 C (LSB) |
|---|---|---|
| the first cut, as in the table above | 1.23 | 1.43 |
| late selects through nand2_2 enables and x4 buffers (design note 'Late step slow through stacked gates at ss'), with the double-tail comparator that holds its own input | 0.65 | 3.0 |
| the clock generator's drivers sized to their fanout, RB taken from CK, and the plate short closed with RB | 0.596 | 0.685 |

The run of the last line is `signoff sim signoff/adc.toml latestep` of 21 December 2026 with the deck's transient operating point (design note 'Late-step testbench without an operating point at ff -40 C'); ff stays within at 0.041 (-40 C) and 0.081 LSB (105 C), and N of stage 2 itself is within 0.11 LSB at all four corners.

The double-tail comparator holds its gates behind 2 um switches and loads each preamplifier output with a 19 fF cancellation capacitor, which slowed its preamplifier to about 0.22 ns at tt and left the bias lines at ss 105 C carrying 0.69 of their tt current; that is why the middle line got worse at 105 C. The clock change gave the step back about 0.1 ns. What is left needs about 4.2 time constants between the step and the compare edge where there are about 2.5: either a preamplifier about 1.7 times faster at the same gain, which the power row (6.856 mW against 7 mW at tt, dynamic run of 21 December 2026) leaves no current for, or a lower gain, which the offset row (1.832 mV against 2 mV) does not allow. The row stays pending with its best figure.
