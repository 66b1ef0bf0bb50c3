# Settling of the analog shift register

With 200 fF hold capacitors and a 160 fF sample capacitor, as first planned, each transfer is two settling processes in series: the previous follower returns to its rest level with CS and the DAC lines as full loads (N is reset), and the follower of the stage drives the next hold capacitor. At 100 uA each follower has a time constant of about 0.36 ns against 375 fF, so 1.6 ns after the transfer the stage output was still 5 % short at stage 2, and the signal chain fell 3.5 % behind the replica chain by stage 6 (DC input equal to the reference, 250 MS/s against a 125 MS/s run of the same circuit, tt). Doubling the follower current left stage 6 at 2.2 %. A reset of N late in the reset phase, so that CS is not a full load while the follower returns, improved stage 2 only to 3.7 %.

The hold capacitors are now 100 fF and the DAC unit 2.5 fF (CS = 80 fF, 32 units). The same run gives a stage-2 output 1 % short and a signal-to-replica mismatch of 0.6 % at stage 6, which is 0.15 LSB of threshold error. The stage gain falls from 0.89 to 0.82 (0.30 after six stages), so kT/C noise and the comparator's offset and noise are larger referred to the input. The gain, attenuation and noise budgets are restated in the design review table.

With 100 uA per follower the remaining error still depended on the step: in a two-chain run at tt with the real comparators, a half-scale input (code 49.5) reached stage 6 2.6 % short of its share of the replica, because the signal and the replica slew for different times, which moved the upper thresholds by half an LSB and gave a DNL of 0.73 LSB on the 256-sample ramp. At 125 uA the same run is 0.77 % short, at 150 uA 0.16 %. The followers run at 125 uA (mirror ratio 25 on the 5 uA line), which keeps the converter at 6.4 mW against the specification's 7 mW; the ramp at tt then gives a DNL of 0.25 LSB.
