# Preamplifier time constant set by the pair's overlap

The first preamplifier, with the bulk of the input pair on VDDA and the pair drawn as single fingers, reached a gain of 5 only with a time constant of 0.26 ns at tt, against 0.15 ns. The source of the pair sat 0.27 V below VDDA, so body effect raised its threshold and cut its gm, and the drain junctions of the wide devices added about 13 fF to each output. The pair now sits in its own n-well tied to the tail node PT and is drawn with 8 fingers, which gave 0.15 ns at a gain of 5 at tt. At ss and 105 C the time constant was still 0.18 ns, because the gate-drain overlap of the pair (about 18 fF, half of the capacitance on each output) fixes a gain-bandwidth product near 4 GHz there. A tail current 28 % larger shortened it by 11 %, and other widths and lengths at 7 um2 by less. The loads were set to 4.7 kohm, which gives a gain at N of 4.6 and a time constant of 0.15 ns at tt and 0.17 ns at ss and 105 C, so that the latch offset referred to the input stays within the offset budget. The cases were found with .ac runs of the preamplifier at tt, ss and ff, and the final figures come from the comparator_noise testbench, which prints gain_n and tau_ns.
