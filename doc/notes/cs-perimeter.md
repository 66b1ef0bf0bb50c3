# Sample capacitor drawn as one plate

The kit's MIM model adds 0.04 fF per um of perimeter. CS drawn as one 10.3 um plate came to 161.7 fF while the 5 fF unit came to 5.31 fF, a ratio of 30.45 instead of 32. Every threshold would have been 4.8 % small, a bow of 1.5 LSB at full scale. CS is now 32 instances of the DAC unit (m = 32), so the bit weights are exact ratios whatever the perimeter term.
