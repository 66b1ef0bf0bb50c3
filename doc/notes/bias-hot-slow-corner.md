# Follower settling at ss and 105 C

With R1 all rsil, the line current at ss, 1.08 V and 105 C fell from 4.39 uA to 3.44 uA, because the current now falls as the temperature rises. The hold stage then settled 4.27 % short at the compare edge there, where it was 2.30 % short with the first bias, against 1 %. At ss and -40 C the same stage went from 3.03 % to 0.91 % (holdstage testbench, schematic, both cells of each version).

| Corner | stage_settling, first bias | stage_settling, rsil bias | line current, rsil bias |
|---|---|---|---|
| ss, 1.08 V, -40 C | 3.03 % | 0.91 % | 4.16 uA |
| ss, 1.08 V, 105 C | 2.30 % | 4.27 % | 3.44 uA |
| tt, 1.2 V, 27 C | 0.36 % | 0.36 % | 5.11 uA |
| ff, 1.32 V, -40 C | 0.02 % | 0.01 % | 8.32 uA |

A share of rppd in R1 trades the two ends of the slow corner nearly one for one, as the operating points of the core with one line show (scratch decks, tt held near 5.1 uA). The sum of the two stays near 7.6 uA, because the slow corner loses about a quarter of the tt current to the worst-case resistor, the slow devices and the 1.08 V supply, whatever the share.

| rppd share of R1 | ss -40 C | ss 105 C | ss -40 C against tt |
|---|---|---|---|
| 0 | 4.15 uA | 3.45 uA | 0.81 |
| 15 % | 4.00 uA | 3.61 uA | 0.78 |
| 30 % | 3.83 uA | 3.76 uA | 0.75 |
| 50 % | 3.66 uA | 4.02 uA | 0.71 |

R1 stays all rsil, which holds the cold end to 0.8 of tt as required. The hot end of the slow corner is not fixed in this cut. It needs either more current at tt, which the power budget does not allow, or a reference whose current does not fall at the slow process corner.
