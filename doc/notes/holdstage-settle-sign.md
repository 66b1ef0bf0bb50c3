# Settling figure below zero in the holdstage testbench

With the clocks of the new order, the stage-2 output at ss -40 C was 0.12 % beyond its settled value at the compare edge, and the holdstage testbench printed settle_error_pct as -0.12. signoff fails a figure that meets a lone maximum only by being negative, and a step that overshoots is as wrong as one that falls short. The testbench now prints the magnitude of the difference.
