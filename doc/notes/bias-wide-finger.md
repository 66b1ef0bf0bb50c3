# Wide single-finger PMOS in the kit model

A PMOS current source of w=55u l=0.5u, drawn as one finger, mirrored only 4.2 uA from a 2.75u/0.5u diode that carried 8.3 uA, where 160 uA was expected. The PSP model of the kit stops scaling with width for a single finger above about 15 um: at the same bias, w=10u gave 29 uA, 15u gave 42 uA, 20u gave 40 uA, 30u gave 17 uA and 55u gave 4.2 uA, while w=55u with ng=10 gave 162 uA. Wide devices are therefore built from fingers of 10 um or less (ng or m), as in the stage-mirror loads of the bias testbench (w=5.5u, m=10). The case was found with an ngspice operating point of the mirror at tt, 1.2 V and 27 C.
