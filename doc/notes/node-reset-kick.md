# Node reset closing on an undecided comparator

The nodes N and the DAC top plates were reset by the same clock that resets the stage's hold gates. At tt that reset closes 0.5 ns after the compare edge, while the deadline latch closes 0.62 ns after it. In a whole-converter run at tt with a DC input at the centre of code 49, N of stage 6 held +0.24 mV at the compare edge (the right residue, half an LSB there), the comparator had not decided when the reset closed, and the charge of the reset switches threw N by -0.1 to -0.7 mV and the preamplifier output by up to 19 mV. Decisions after that point are set by the kick, and the deadline latch read 0. The code read 48 in every cycle.

The nodes, the DAC top plates and the dummy loads now have their own resets, RNA and RNB, which open with RA and RB and close one delay cell later (0.10 to 0.24 ns after the deadline window closes at every corner, clockgen bench). The pipeline latches that set the earlier DAC selects open on RNA and RNB as well, so a select changes only while N is held at VCMC.
