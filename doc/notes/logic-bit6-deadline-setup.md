# Bit-6 decision lost after the clock drivers were resized

After the clock generator's drivers were sized to their fanout (the x16 after the deadline delay became an x2), the bitlogic testbench counted one wrong output bit at tt and at ss: sample 3, whose bit 6 is decided on tap 5, between the deadline of bits 2 and 4 and the deadline of bit 6. The lighter driver shortened the delay from the compare edge to the bit-6 window closing to 0.86 ns at tt (clockgen, schematic), and the decision on tap 5 came 0.75 ns after C6, so it reached the latch 0.10 ns before its window closed, inside the setup time of the sg13g2_dlhq_1 latch with its 50 ohm source. At ff the window is shorter still, but tap 5 shortens with it and the case passed.

The fix lengthens the bit-6 delay by a pair of x1 inverters after its stacked gates. The bit-6 window now closes 0.92 ns after C6 at tt, 0.65 ns at ff 27 C and 1.47 ns at ss -40 C, within the 1.5 ns of `clock_deadline_last`, and the compare clock C6, which falls after the window, still leaves 0.35 ns before stage 6 holds again at ss -40 C against 0.15 ns (`clock_compare_before_hold`). A nand2 with tied inputs in place of the inverter pair gave 1.49 ns at ss -40 C, too close to the row. Both variants were run with the clockgen and bitlogic testbenches at every corner on the schematic on 21 December 2026; the inverter pair gave logic_errors 0 at tt, ss and ff.
