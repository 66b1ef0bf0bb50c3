# Reset gap made of gates

The first clock generator had to keep every comparator's node N until its deadline, so a stage could reset only after a gap of delay cells. That gap spread from 0.39 ns at ff -40 C to 0.92 ns at ss 105 C, because four chained sg13g2_inv_1 and every kit delay cell spread by a factor of 2.3 to 2.5 over the corners, and the row of 0.6 ns at most was missed at ss. The comparator now holds its own input from its compare edge, so the stage can reset as soon as the comparator has fired, and the gap only has to keep the two resets apart.

The gap is now the loop of a cross-coupled pair of nand2_2 gates and two inverters on each side, which carry no load but the other nand, while the drivers of RA, RB, RNA and RNB hang on the nand outputs. The gap is three small gate delays and spreads like the gates, from 0.09 ns at ff -40 C to 0.22 ns at ss -40 C, which leaves 1.78 ns of transfer at ss against 1.75 ns. A slower loop was tried (nor2_1 gates, 0.10 ns at ff -40 C), which gave 0.27 ns at ss -40 C and a transfer of 1.72 ns, so the fast corner stays just under the planned 0.1 ns. The compare clock rises 0.03 to 0.08 ns after the reset that it follows opens, and the same stages' resets close 0.053 ns or more after it (ff -40 C), against the comparator's 0.05 ns to open its hold switches.

The figures come from the clockgen testbench on the schematic (signoff sim at the nine corners, 21 December 2026).
