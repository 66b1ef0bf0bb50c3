# Common-mode references after wake-up

At wake-up each follower output rises by about 0.6 V and pushes charge through its gate capacitance into VCMH, which the first 7 kohm divider removed with a time constant near 240 ns (bias bench with the hold cells as load). The dividers now run at 80 uA each, four times stiffer, which brings the settling to 1 % down to 170 ns at tt, 204 ns at ss and 144 ns at ff. That is still above the 140 ns budget line, and the bias and reference power (0.32 mW at tt) is above its 0.2 mW line, while the converter's total stays at 6.4 mW. The remaining error is a common-mode shift of the hold gates and the comparator nodes, which both chains and both sides share: in the wake bench at tt the output code is within 1 LSB of its final value 41 ns after PD falls.

The dividers now run at 20 uA each, and a helper divider of 16 copies of each main divider joins its level for a self-timed interval after release, which brings both levels within 1 % (on the clock-period average) in 48 to 84 ns over the corners and the bias and reference power to 175 uW at tt. It is described in Bias and VCM cells, section Wake.
