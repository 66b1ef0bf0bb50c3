# Operating point of the whole converter

With PD low and nothing else given, ngspice found no operating point for the whole converter: dynamic and true gmin stepping, source stepping and the transient operating point all failed (the last with a time step too small at CLK). The bias and VCM cells, the logic, the comparators and the hold cells each converge alone. With PD high the operating point of the whole converter converged by gmin stepping, but the chains bench at ss still failed there.

The wake and sleep benches therefore start with all supplies at 0 V, where the operating point is trivial, ramp VDDA and VDDD up in the first nanosecond with PD high, and release PD after that (wake) or keep it high (sleep). This is the power-up that the converter sees in use.

The conversion runs (ramp, dynamic and tie, all through benches/convert.py) start awake instead. Each run first finds the operating point of the bias and vcm cells alone, with the hold and comparator cells on their lines, and then starts every chunk at full supply with PD low and these nodes set by .ic:

| Nodes | Value |
|---|---|
| bias core, line nodes, VCMH, VCMC and the vcm cell's own nodes | the operating point above |
| bootstrap capacitors | TOP at VDDA, BOT at VSS, as their precharge leaves them |
| hold gates G of both chains | VCMH |
| comparator nodes N, DAC plates, dummy-load nodes | VCMC |
| slave node of both synchroniser flops and its inverse | VDDD and VSS, so EN is high |

With these constraints the operating point converges at every corner. Without the lines for the floating nodes, the stages that hold at the operating point had their gates near 0.48 V and N near 0.67 V, and the first node reset dumped that charge into VCMC (24 mV, settling with about 50 ns), and without the synchroniser lines EN started low and cost two clock periods. A run refuses an operating point in which a line carries no current, because the constant-gm core also has that state.

A chunk of the tt ramp (samples 96 to 107, schematic, 21 December 2026) gave the same twelve codes with three samples of pre-roll as with ten, so the runs use three.
