# Reset gap cannot meet both of its limits with cell delays

The reset gap Delta (RA falling to RB rising) is the compare lead plus compare_to_reset, and both come from the same CK edge through chains of kit cells. compare_to_reset must be 0.3 ns or more at ff -40 C, which needs Delta of about 0.34 ns there, and Delta must be 0.6 ns or less at ss. Cell delays do not allow both. In a transient of the kit cells at every corner, four chained sg13g2_inv_1 took 66 ps at ff -40 C and 162 ps at ss -40 C (ratio 2.46), and sg13g2_dlygate4sd3_1 took 244 ps at ff -40 C and 557 ps at ss 105 C (ratio 2.28, the smallest spread of the kit's delay cells). The plan's figure of 0.6 ns at ss assumed a fixed 0.3 ns between the early reset opening and the nominal phase boundary, but that interval is itself a chain of cells and spreads like the rest.

The clock generator keeps compare_to_reset, because a reset that closes on an undecided comparator corrupts a bit, while a longer gap only shortens settling. Its delay is a dlygate4sd3 and a dlygate4sd1 cell, chosen for the smallest spread. The results below are from the clockgen testbench on the schematic.

| Corner | Delta (ns) | compare_to_reset (ns) |
|---|---|---|
| tt 27 C | 0.576 | 0.507 |
| ss -40 C | 0.815 | 0.701 |
| ss 105 C | 0.901 | 0.789 |
| ff -40 C | 0.385 | 0.341 |
| ff 105 C | 0.469 | 0.422 |

The row delta_ns of 0.6 ns or less is therefore missed at ss by 0.22 to 0.30 ns, and the transfer and settling window of every stage at ss is that much shorter than in the plan's phase budget. compare_to_reset is 0.70 to 0.79 ns at ss, which matches the plan's decision time of 0.7 ns at 5 mV there, while a gap of 0.6 ns would leave about 0.5 ns. Meeting both limits needs a delay that does not follow the corner, such as a delay-locked loop on CLK, which is outside a standard-cell clock generator. The row stays unmet until the plan decides between these limits.
