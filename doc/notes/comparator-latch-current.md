# Double-tail latch drew too much current

The first double-tail cut (latch inputs 8/0.3 um, M44 and M45 of 16 um, second tail of 8 um) drew 311 uA from VDDA on average at tt when comparing at 250 MHz, against 230 uA, with 156 uA of that in the preamplifier and its bias. Current probes in a scratch copy of the cell put 90 uA in the second tail. While XP and XN have not yet risen past VDDA less a PMOS threshold, M44 and M45 are still on and the tail pulls current straight through them, and XP and XN rose at only 2 V/ns at ss because the 8/0.3 um inputs charge the wide gates of M44 and M45.

A tail clock delayed by two more inverters saved less than 5 uA and slowed a 0.5 mV decision by 0.3 ns. A tail driven by XP and XN instead of CK2 drew 242 uA but decided 0.5 mV in 1.1 ns. What worked was a faster first stage and smaller second-stage devices: latch inputs of 8/0.13 um, M44 and M45 of 8 um, a second tail of 4 um, 1 um reset devices on XP and XN and a 2 um CK2 inverter, which drew 230 uA. The narrower M44 and M45 then raised the offset sigma to 2.03 mV on 30 samples, and the sizes that brought it back (M44 and M45 of 10 um, a cross-coupled NMOS pair of 8/0.35 um) and kept 0.5 mV inside the deadline at ss and 105 C (a second tail of 6 um) raise the current to 246 uA in the decision testbench at tt. The row of 230 uA is not met. The cases were found with scratch transients of three periods at tt and the overdrive sweep at ss, 1.08 V, -40 C.
