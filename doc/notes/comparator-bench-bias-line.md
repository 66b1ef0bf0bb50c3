# Testbench bias line was not 5 uA

The first testbenches sank the current of IB through an NMOS mirror fed from a 5 uA source. The output device saw a different drain voltage from its diode, so the line carried 5.0 uA at ss, 1.08 V and -40 C but 5.7 uA at tt, and the preamplifier output level rose with the supply (0.26 V at 1.08 V and 0.31 V at 1.32 V at ss -40 C). The testbenches now sink exactly 5 uA from IB with a current source, which is what the interface states. The case was found with the operating-point testbench at the process ends with both supplies.
