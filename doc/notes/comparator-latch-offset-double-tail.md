# Cross-coupled NMOS pair in the offset of the double-tail latch

The first double-tail cut gave 2.49 mV of offset sigma on 5 mismatch samples at tt, against 1.54 mV for the StrongARM cell on the same count. Gate shifts of 5 mV at nominal models (as in the note on the latch devices) gave the share of each pair at N. The cross-coupled NMOS pair (4/0.13 um) moved the offset by 0.39 mV per mV, which with its mismatch is 3.0 mV, while the latch inputs gave 0.45 mV and the reset devices M44 and M45 0.46 mV.

The pair decides against the difference of the currents of M44 and M45, so its share falls with their width and with its own area. With an 8/0.26 um pair, M44 and M45 of 8 um and latch inputs of 8/0.13 um, chosen for current, the shares were 1.06 mV for the NMOS pair, 0.67 mV for the latch inputs and 0.29 mV for M44 and M45, and the offset testbench gave 2.03 mV on 30 samples. The cell now has an 8/0.35 um pair and M44 and M45 of 10 um, which give 0.69, 0.68 and 0.25 mV, about 1.0 mV for the latch together as in the StrongARM cell, and 1.83 mV on 30 samples. An 8/0.4 um pair with the narrower M44 and M45 gave 0.5 mV but decided 0.5 mV 0.1 ns later. The cases were found with the offset testbench at tt and scratch offset searches with shifted gates.
