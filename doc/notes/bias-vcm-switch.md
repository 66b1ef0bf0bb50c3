# Power-down switch in the divider ratio

With 8 um power-down switches at the top of the dividers, the switch resistance was 1 to 2 % of the top resistor at the slow corner, so the divider settled about 1.5 % below the level that the capacitor kick had set. vcm_settle_ns was 148 ns at ss, 1.08 V and 105 C. Each switch is now four 10 um fingers, about 0.4 % of the top resistor, and the kick capacitors were trimmed by 0.8 % to centre the remaining error over the corners. The case was found with the bias testbench at ss, 105 C.

The dividers now draw 20 uA, so a single 10 um finger gives about the same share (0.5 % at ss and -40 C), and the helper dividers copy that share with 16 fingers.
