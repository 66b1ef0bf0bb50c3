# Held gates kicked the transfer when the compare clock fell late

The comparator holds its preamplifier gates from the compare edge until its clock falls, and then rejoins them to N, which is held at VCMC by the node reset. The gates still carry the last compare's difference, so the rejoin moves N for a few tens of picoseconds, and CS carries that step into the stage's own signal follower (and the DAC capacitors into the replica follower). The follower is then returning to rest, which is the transfer into the next stage. With the interim clocks of the chains testbenches the compare clocks fell 1.6 ns after the compare edge, about 0.2 ns before the next stage's sample was taken, and at ss -40 C the signal output of stage 1 moved by 5.7 mV at that moment.

Copies of the chains_alternating deck at ss -40 C (schematic, stages 2 to 4 written out) gave the following signal-to-replica errors.

| Case | Stage 2 | Stage 3 | Stage 4 |
|---|---|---|---|
| compare clocks 1.6 ns wide | 1.57 % | 2.41 % | 3.59 % |
| hold switches kept closed | 0.54 % | 1.35 % | 2.39 % |
| node resets 12 um instead of 3 um | 0.90 % | 1.66 % | 2.75 % |
| compare clocks falling 0.95 ns after the edge | 0.33 % | 1.07 % | 2.06 % |

The compare clocks of stages 1 to 5 now fall 0.1 ns after the 0.85 ns deadline in the chains, holdstage and latebit testbenches, so the kick dies out more than 1 ns before the next sample is taken. The clock generator must give the same order: the compare clocks of stages 1 to 5 fall once the deadline latches have closed and well before the other parity's resets open, and stage 6 has a compare clock of its own that stays high past its later deadline. The late-select enables can then no longer be delayed copies of the compare clocks, because they must stay on until the receiving stage has compared, so the latebit testbench makes them separately.

Stage 6 keeps its long clock, so its gates rejoin N about 0.3 ns before the stage samples again, and the kick reached its next sample through the follower's gate capacitance (0.41 % at stage 6, chains_alternating at ss -40 C). A 6 um switch across NP and NN of stage 6, closed with the node reset, takes the kick off the followers, and stage 6 then reads 0.23 %.
