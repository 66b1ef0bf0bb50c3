# Comparator stand-ins too slow for the new deadline at tt

The bitlogic testbench first kept its old stand-in taps, built from long-channel delay cells (sg13g2_dlygate4sd2_1 and sd3). The new deadline is made of short-channel gates and is 0.52 ns at tt, 0.84 ns at ss and 0.36 to 0.40 ns at ff. The long-channel taps spread less over the corners than the deadline, so tap 4 decided at about 0.49 ns at tt, inside the latch's setup time, and logic_errors read 123 at tt and 153 at ff while ss read 0. The errors were in the testbench, not in the logic. Taps 0 to 4 are now short-channel gates (a buffer, sg13g2_dlygate4sd1_1 cells and a nand4, nor2 and inverter chain) that decide at 0.06 to 0.42 ns at tt and keep 0.07 ns or more before the deadline at every corner, and the tap between the two deadlines on the even clock is built like the deadline delay. The late taps stay long-channel, because they only have to come after the deadlines. The case was found with the bitlogic testbench at tt, ss and ff on the schematic.
