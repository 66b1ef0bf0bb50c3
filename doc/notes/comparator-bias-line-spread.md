# Output level follows the bias line

The comparator testbenches sink exactly 5 uA from IB. In a scratch transient with the bias cell feeding IB (line IC1, the other 17 lines on 2/0.5 um PMOS diodes, PD released at 10 ns, levels read at 400 ns), the line carried 2.7 uA at ss and -40 C and 8.1 uA at ff, 1.32 V and 105 C. The preamplifier output level then ran from 0.16 V to 0.41 V, because it is R (I/2 - Isink) with both currents mirrored from IB. At ff and 105 C the input pair had 5 mV of saturation margin left at 1.32 V and 22 mV at 1.08 V, against 0.05 V.

| Corner | IB (uA) | Output level (V) | Pair margin (V) |
|---|---|---|---|
| ss, 1.08 V, -40 C | 2.67 | 0.156 | 0.435 |
| ss, 1.08 V, 105 C | 4.36 | 0.266 | 0.202 |
| tt, 1.2 V, 27 C | 5.07 | 0.280 | 0.233 |
| ff, 1.32 V, -40 C | 6.19 | 0.310 | 0.234 |
| ff, 1.08 V, 105 C | 6.83 | 0.347 | 0.022 |
| ff, 1.32 V, 105 C | 8.05 | 0.414 | 0.005 |

A local clamp was tried, with a resistor of 7 R beside the diode that biases the sinks so that they take the excess current. It did not hold the level (0.39 V at ff, 1.32 V and 105 C), because the excess current there is about 50 uA per side, which would need sinks of about 30 um at 1 um length, and their capacitance would double the time constant of the preamplifier. The sinks hold the level near 0.25 V only while IB stays near 5 uA (0.25 V to 0.31 V over the process ends, both supplies and both temperature ends). The comparator lines of the bias cell must therefore hold their current within about 20 %, or follow 1/R of rppd, and the interface needs a decision. Not fixed in this cut.
