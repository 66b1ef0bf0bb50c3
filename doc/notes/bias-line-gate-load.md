# Start-up slowed by the line sinks

With the line sinks at 1/4 um for matching, vo carried about 1.1 pF of gate, and MN3 at 5 uA needed about 25 ns to move it, so the lines came up slowly and startup_ns was 130 ns at tt and 132 ns at ss and -40 C. At 0.5/2 um the same W/L has a quarter of the gate area, and startup_ns fell to 86 ns at tt and 94 ns at ss. The last of that time was the stage diodes, which the line current alone charges. The bias cell now boosts every line to about three times its current for the first 15 to 25 ns after release, and startup_ns is 64 ns at tt and 69 ns at ss. The cases were found with the bias testbench (schematic) at tt and ss.
