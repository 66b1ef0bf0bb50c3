# Late-step testbench without an operating point at ff -40 C

In the whole sign-off run of 21 December 2026 the latestep testbench gave no value at ff -40 C: Newton iteration, gmin stepping and source stepping failed, and the transient operating point that ngspice then tries stopped with a time step too small at the bias cell's PD inverter. The other three corners had reached their operating point by that same transient fallback. Runs of the deck's operating point alone (op, schematic, ff -40 C) showed that the DC iterations fail as soon as one stage of the chain is in the deck, with or without reltol 1e-4 and with or without .ic on the floating held nodes, while the fallback of an op command converges. The fallback that a tran starts runs for only 100 of the tran's 20 ps steps, 2 ns, in which the bias and VCM cells do not settle from rest, and whether it converged depended on details as small as the two inverters added to the bit-6 delay.

The deck now asks for the transient operating point outright (`optran 0 0 0 1n 2u 10n`: no DC iterations, 1 ns steps for 2 us, supplies ramped over 10 ns). At ff -40 C its bias line and VCM levels agree with the op command's fallback (10 us) within 0.03 mV, it costs about 20 s of processor time, and the testbench then ran at ss and ff at both temperatures (`signoff sim signoff/adc.toml latestep`, schematic) with the same figures as before within 0.01 LSB.
