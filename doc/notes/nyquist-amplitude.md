# Amplitude loss near Nyquist

The dynamic testbench (128 samples of a 123 MHz full-scale sine at tt, schematic, in the signoff run of 21 December 2026) returns codes whose best-fitting sine is 8.5 % smaller than the input (0.226 V against 0.2475 V peak) and 0.43 ns late. Against the ideal quantizer at the fitted aperture delay the largest code error is 3 LSB, and only 15 of the 128 codes are exact. With the amplitude fitted as well, the residual is 0.5 LSB rms and at most 1.7 LSB. The same loss was seen at 93.75 MHz (8 samples, 8 %, a hand run of the same runner at tt). The 256-sample ramp at tt, whose consecutive samples differ by half an LSB, meets its rows.

A 140 ns hand-written deck of the whole converter (schematic, tt) with a 93.75 MHz sine, probing the first stage, showed the following. The input plates follow the input with an 18 ps lag. While the stage resets, the plates pull the tracking current of the 100 fF hold capacitors through the two 3 um reset switches in series, so G sits 4.4 mV (differential) off VCMH in proportion to the input slope, and the follower's rest level follows it with 3.9 mV. The comparator of stage 1 takes its reference at the sampling instant, while stage 2 and the later stages take theirs from the rest level of the next reset, so the bits of stage 1 and those below it see the input slope differently. The held output of stage 1 itself is a delayed (68 ps) and scaled copy of the input whose gain (0.815) equals the replica's gain at DC (0.815, chains testbench at tt), so the amplitude is not lost in the first stage.

Attempt 1 added a 6 um NMOS across the two hold gates of the first stage, closed with the reset. It cut the slope error of G to 0.84 mV and of the follower's rest level to 0.5 mV, but lowered the first stage's gain from 0.80 to 0.77, and the dynamic testbench (signoff sim at tt on a copy with the change, schematic) still returned a 3 LSB error with the fitted amplitude 7.5 % low (0.229 V). The change was not kept. Because the loss does not appear on the ramp, and the first stage's output is not short, the remaining candidates are the stages and comparators below it, which see alternate samples of opposite sign near Nyquist: the recovery of the comparator preamplifiers from the previous decision, and the return of the followers to their rest level. A testbench that alternates two full-scale DC levels at the input and probes N and the followers of every stage is the next step.

The conversion_nyquist row stays open with its figure of 3 LSB.
