# Deadline latches drop decisions of a few millivolts at ss

Each comparator output enters a deadline latch (sg13g2_dlhq_1) that is transparent from just after the compare edge until WA or WB falls, and a comparator that has not decided by then reads as 0. The plan expects this to cost at most 1 LSB, on inputs that lie on a threshold. At ss, 1.08 V, -40 C it costs up to 7 LSB on inputs at code centres.

In the tie testbench at ss -40 C the whole converter reads code 24 for the code-31 centre (-3.906 mV) on every sample from 30 ns to 150 ns, and code 40 around t2 (+125 mV), where 47 or 48 is right. At tt the same testbench reads 31 and 47. A copy of the testbench that wrote the comparator nodes, comparator outputs and deadline latches shows, for the code-31 centre:

| Stage | N at the compare edge (mV) | comparator output at half supply (ns after its edge) | latched bit |
|---|---|---|---|
| 1 | -1.29 | no rise (0) | 0 |
| 2 | +26.7 | 0.50 | 1 |
| 3 | +9.18 | 0.61 | 1 |
| 4 | +3.57 | 0.75 | 0 |
| 5 | +3.52 | 0.75 | 0 |
| 6 | +2.88 | 0.78 | 0 |

The window falls through half the supply 0.85 ns after the compare edge, and the outputs of comparators 4 to 6 are already at 0.85 to 1.04 V 0.05 ns before that, yet none of the three latches moves. At ss -40 C the latch needs more than 0.1 ns between its D input and its gate falling, so the effective deadline is about 0.7 ns, while the comparators take 0.75 ns for 3 to 4 mV. From stage 4 on, the residue of a code-centre input is only a few LSB and the node N is attenuated to about 1 mV per LSB, so these decisions are routinely late, and every late decision is forced the same way.

The latestep testbench shows the same at stage 1, and not only at ss. Its tie samples lie 0 to 0.4 LSB above t1, and a decision is dropped when comparator 1 reaches 1 but its deadline latch keeps 0. Times are from the parting of the StrongARM nodes, which the comparator output follows by a few gate delays.

| Corner | dropped decisions of 9 | latest decision taken (ns before the window falls) | earliest decision dropped (ns before the window falls) |
|---|---|---|---|
| tt 27 C | 3 | 0.15 | 0.09 |
| ss -40 C | 5 | none taken | -0.01 (after the window) |
| ss 105 C | 7 | 0.28 | 0.22 |
| ff 105 C | 0 | 0.15 | none dropped |

So an input 0.1 LSB above t1 reads 0 at every corner run (at ff 105 C because comparator 1 decides 0 there), and 0.2 LSB reads 0 at ss 105 C.

A fix must make the decisions of 3 to 4 mV arrive well before the latch closes at ss -40 C, or move the close. The window cannot simply be lengthened, because the late DAC step of the next stage already has too little time at ss ("Late DAC step not settled through the preamplifier at ss"). The choices are a faster comparator at small inputs (more preamplifier gain or latch current at -40 C), a larger signal at N in the later stages, and a deadline latch with a shorter setup time (a faster cell, or a window that closes on the latch's own timing). The tie row stays unmeasured at ss until then, because the testbench refuses to judge ties while code-centre inputs read wrong.

The runs were the tie testbench on the schematic at tt and ss -40 C, a copy of it at ss -40 C that wrote the stage nodes up to 70 ns, and the latestep testbench at reltol=1e-4 at tt, ss -40 C, ss 105 C and ff 105 C.
