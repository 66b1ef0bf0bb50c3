# Follower settling at ss and 105 C

With R1 all rsil, the line current at ss, 1.08 V and 105 C fell from 4.39 uA to 3.52 uA, because the current now falls as the temperature rises. The hold stage then settled 4.36 % short at the compare edge there, where it was 2.30 % short with the first bias, against 1 %. At ss and -40 C the same stage went from 3.03 % to 0.74 % (holdstage testbench, schematic, both cells of each version).

| Corner | stage_settling, first bias | stage_settling, rsil bias | line current, rsil bias |
|---|---|---|---|
| ss, 1.08 V, -40 C | 3.03 % | 0.74 % | 4.46 uA |
| ss, 1.08 V, 105 C | 2.30 % | 4.36 % | 3.52 uA |
| tt, 1.2 V, 27 C | 0.36 % | 0.36 % | 5.11 uA |
| ff, 1.32 V, 105 C | 0.03 % | 0.19 % | 5.87 uA |
| ff, 1.32 V, -40 C | 0.02 % | 0.01 % | 8.13 uA |

A share of rppd in R1 trades the two ends of the slow corner nearly one for one, as the operating points of the core with one line show (scratch decks, tt held near 5.1 uA). The sum of the two stays near 7.9 uA, because the slow corner loses about a fifth of the tt current to the worst-case resistor, the slow devices and the 1.08 V supply, whatever the share.

| rppd share of R1 | ss -40 C | ss 105 C | ss -40 C against tt |
|---|---|---|---|
| 0 | 4.43 uA | 3.53 uA | 0.87 |
| 16 % | 4.21 uA | 3.69 uA | 0.83 |
| 25 % | 4.09 uA | 3.79 uA | 0.81 |
| 31 % | 3.96 uA | 3.83 uA | 0.79 |

R1 stays all rsil, which keeps the most current at the cold end, where the alternating input needs about 105 uA a follower. The hot end of the slow corner is not fixed in this cut. It needs either more current at tt, which the power budget does not allow, or a reference whose current does not fall at the slow process corner.
