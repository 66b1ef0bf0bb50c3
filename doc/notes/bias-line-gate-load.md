# Start-up slowed by the line sinks

With the line sinks at 1/4 um for matching, their gate node carried about 1.1 pF, and the 5 uA diode that drove it needed about 25 ns to move it, so the lines came up slowly and startup_ns was 130 ns at tt and 132 ns at ss and -40 C. At 0.5/2 um the same W/L has a quarter of the gate area, and startup_ns fell to 86 ns at tt and 94 ns at ss. The last of that time was the stage diodes, which the line current alone charges. Without a boost, the cell with the sinks on vn started in 104 ns at ss. The bias cell now boosts every line to two to three times its current for the first 15 to 25 ns after release, and startup_ns is 56 to 86 ns over the corners. A shorter boost (half of RT) started faster at ss and -40 C (72 ns) but took 114 ns at ss and 105 C, where the lines carry least, so RT was kept. The cases were found with the bias testbench (schematic) at tt, ss, ss at 105 C and ff.
