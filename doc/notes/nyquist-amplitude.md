# Alternating input and the Nyquist loss

The chains_alternating testbench feeds both chains a full-scale input whose sign changes every sample, and holds the signal of each stage against its replica at the compare edge. Its row replica_gain_alternating allows 0.3 % at stages 2 to 6, as the constant input's row does. A sample that carries part of its neighbours fails this row, while the ramp, whose neighbouring samples differ by a quarter of an LSB, cannot show it. The first circuit lost 5 to 8 % of a 123 MHz sine this way (dynamic testbench at tt, schematic).

## Mechanisms

Only steps pass down the chain, so anything that is still moving on a follower, or on a node that feeds one, when the next stage samples ends up in the sample. The replica's samples are all equal, so its share of its neighbours is a constant gain that the row cannot see. The signal's neighbours have the other sign, so the same share is a gain difference. Four paths were found.

- While a stage resets, its clamps carry the current of the stage ahead settling on the next sample, so G sits off VCMH by the clamp resistance times 100 fF times that slope, and its own output, which the next stage is still following, moves with it. The current is differential, and the switches between the gates carry it with a third of the clamps' resistance.
- When a compare clock falls, the comparator rejoins its held gates to N and kicks the stage's own followers through CS and the DAC capacitors while they return to rest. The compare clocks of stages 1 to 5 now fall 0.95 ns after the edge (see "Held gates kicked the transfer when the compare clock fell late").
- At the start of tracking, stage 1 has just reset and its gates have returned to VCMH, which pushes the floating sampler plates back towards the last sample. The plates must then travel the sum of the two samples, and at ss -40 C the bootstrapped switches take about 0.35 ns after TRK to turn on, so the plates settle only about 0.8 ns after the reset. The error reaches stage 2 through the clamps of stage 1.
- Every remaining residue shrinks with the followers' time constant, so less load on each follower helps all three paths above (see "Follower loaded by its own current source").

Offsets that keep their sign also show in this row, as twice the offset over the sample. A copy of the deck with the shared-drain devices and the switches between the gates (ss -40 C, schematic) put about 0.3 mV of such offset on stage 4.

## Measurements

The table gives the worst signal-to-replica difference of stages 2 to 6 (signoff sim of chains_alternating, schematic) as each change was added, at ss and -40 C unless stated. The interim clocks have a gap of 0.25 ns.

| Circuit | Worst stage | Error |
|---|---|---|
| 6 um clamps, compare clocks 1.6 ns wide | 6 | 3.85 % |
| shared-drain current sources and followers, switches between the gates, compare clocks of stages 1 to 5 falling at 0.95 ns | 6 | 0.41 % |
| the same with 4 um clamps | 6 | 0.40 % |
| the same with a 6 um switch across N of stage 6 (as built) | 4 | 0.269 % |

Copies of the same deck that wrote stages 2 to 4 (ss -40 C, schematic) separated the paths. With the compare clocks falling early, doubling the follower current took stage 4 from 2.06 % to 0.62 %, 12 um clamps in four fingers took it to 1.21 % at a cost of 3 % of gain in each stage, and replacing the comparators by 50 fF capacitors left 2.42 %, so the comparators no longer set the error once their clocks fall early. The shared-drain devices alone gave 0.87 %, and with the switches between the gates 0.18 %. With the same devices but the compare clocks at 1.6 ns, stage 2 alone read 1.47 %.

As built, the row reads 0.124 % at tt, 0.269 % at ss and 0.100 % at ff (signoff sim of chains_alternating, schematic). The dynamic testbench and conversion_nyquist have not been run on this circuit, and the sampler's slow start at ss -40 C is unchanged.
