# Comparator noise above its budget

The comparator_noise testbench gives 250 uV rms at N from the cell and 291 uV on the held preamplifier gates at tt with the stage-6 loading, 384 uV together, against a line of 310 uV (0.1 mV from the cell and 0.29 mV from the gates). Both figures are estimates from .noise with CLK low and the hold switches closed, integrated from 1 MHz to 100 GHz, and the latch is not in them. The gate figure is the noise that the gates freeze when the hold switches open at the compare edge, and it matches the kT/C of about 98 fF that the plan carries. For the pair alone the noise at N is close to 2 gamma kT / (gm tau), and the loads and sinks add the rest. The cell's share rose from 230 uV to 250 uV with the hold switches and the neutralising capacitors, which widen the preamplifier's noise bandwidth less than they slow it. A cell noise of 0.1 mV at a time constant of 0.15 ns needs a gm near 4 mS, about 150 uA in each branch even in weak inversion, or twice the whole preamplifier current. No fix is made in this cut, and the project row comparator_noise is not met.
