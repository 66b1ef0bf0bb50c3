# Operating point of the whole converter

With PD low and nothing else given, ngspice found no operating point for the whole converter: dynamic and true gmin stepping, source stepping and the transient operating point all failed (the last with a time step too small at CLK). The bias and VCM cells, the logic, the comparators and the hold cells each converge alone. With PD high the operating point of the whole converter converged by gmin stepping, but the chains bench at ss still failed there.

The wake and sleep benches therefore start with all supplies at 0 V, where the operating point is trivial, ramp VDDA and VDDD up in the first nanosecond with PD high, and release PD after that (wake) or keep it high (sleep). This is the power-up that the converter sees in use.

The conversion runs (ramp, dynamic and tie, all through benches/convert.py) start awake instead. Each run first finds the operating point of the bias and vcm cells alone, with the hold and comparator cells on their lines, and then starts every chunk with VDDA at full supply, PD low and these nodes set by .ic, while VDDD alone ramps up in the first nanosecond:

| Nodes | Value |
|---|---|
| bias core, line nodes, VCMH, VCMC and the vcm cell's own nodes | the operating point above |
| bootstrap capacitors | TOP at VDDA, BOT at VSS, as their precharge leaves them |
| hold gates G of both chains | VCMH |
| comparator nodes N, DAC plates, dummy-load nodes | VCMC |

Without the lines for the floating nodes, the stages that hold at the operating point had their gates near 0.48 V and N near 0.67 V, and the first node reset dumped that charge into VCMC (24 mV, settling with about 50 ns). A run refuses an operating point in which a line carries no current, because the constant-gm core also has that state.

A first form of the awake start also held VDDD at full supply, with the synchroniser flops set by .ic. It converged at tt, but at ss (1.08 V, -40 C) the operating point failed in every form tried: dynamic and true gmin stepping, source stepping and the transient operating point, with and without the synchroniser and floating-node lines. With VDDD ramped from 0 V the logic starts from the trivial point, and the operating point of the rest converges by source stepping at ss. The synchroniser then enables the clock after its two CLK edges, which the pre-roll covers.

A chunk of the tt ramp (samples 96 to 107, schematic, 21 December 2026) gave the same twelve codes with three samples of pre-roll as with ten, so the runs use three.
