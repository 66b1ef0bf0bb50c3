# Comparator noise above its budget

The comparator_noise testbench gives 230 uV rms at N at tt with the stage-6 loading, against a budget of 100 uV, and 180 to 290 uV at the other corners. The figure is an estimate from .noise of the preamplifier in its reset state, integrated from 1 MHz to 100 GHz, and the latch is not in it. For the pair alone the noise at N is close to 2 gamma kT / (gm tau), which is about 0.17 mV with a gm of 1.2 mS and a time constant of 0.15 ns, and the loads and sinks add the rest. A budget of 0.1 mV at a time constant of 0.15 ns needs a gm near 4 mS, which is about 150 uA in each branch even in weak inversion, or twice the whole preamplifier current. No fix is made in this cut, and the project row comparator_noise is not met.
