# Winning output held back by the losing side

In the first run of the overdrive testbench, the deadline latch missed a 0.5 mV decision at ss, 1.08 V and 105 C although OUTP crossed half the supply 0.59 ns after the compare edge, 0.16 ns before the window closed. OUTP rose slowly (0.35 ns from 10 % to 90 %), because the losing latch node LN dips to about 0.55 V during regeneration and recovers only through the cross-coupled PMOS M15. Until LN is back above the threshold of the inverter M38, M39, XNB stays high and the series PMOS M27 holds OUTP back.

M14 and M15 are now 3 um instead of 1 um, and the NMOS of the interlock inverters (M37, M39) is 0.75 um instead of 0.5 um, which lowers their threshold below the losing side's dip. A 0.5 mV decision then reaches 90 % of VDDA 0.09 ns sooner at ss and 105 C. With 1.5 um NMOS the losing output rose to 0.87 V at ff, 1.32 V and 105 C for a 10 uV input, so the threshold was not lowered further (0.23 V with 0.75 um). The case was found with the overdrive testbench at ss and 105 C, and the sizes were chosen with static-input transients at ss and ff.
