# Operating point of the whole converter

With PD low, ngspice found no operating point for the whole converter: dynamic and true gmin stepping, source stepping and the transient operating point all failed (the last with a time step too small at CLK). The bias and VCM cells, the logic, the comparators and the hold cells each converge alone. With PD high the operating point of the whole converter converged by gmin stepping, but the chains bench at ss still failed there.

Every bench that holds the bias cell awake now starts with all supplies at 0 V, where the operating point is trivial, ramps VDDA and VDDD up in the first nanosecond with PD high, and releases PD after that. This is the power-up that the converter sees in use, and the pre-roll of the conversion benches covers the wake-up that follows.
