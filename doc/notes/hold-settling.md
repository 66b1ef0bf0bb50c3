# Hold stage

Each stage of the analog shift register is one `hold` cell in each chain (cells/hold.sch), with its comparator, its sample capacitors CS and, in stages 2 to 6, its DAC (netlist/stage.spice). The cell has two 100 fF MIM hold capacitors, two NMOS clamps that hold the follower gates G at VCMH while the stage resets, two NMOS switches between the gates, and two PMOS source followers, each in its own n-well tied to its source and fed by a mirror of its bias line.

While the stage resets, G is held at VCMH and the hold capacitor follows the previous stage's output. When the clamps open (the sampling instant) and the previous stage then resets, the previous output returns to its rest level and its step appears on G. Each transfer is therefore two followers in series: the previous follower returning to rest with CS and the DAC lines as full loads, and this stage's follower driving the next hold capacitor while the next stage resets.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| INP, INN | input | previous follower outputs (already crossed by the stage netlist), or the sampler plates in stage 1 |
| OUTP, OUTN | output | follower outputs, at rest R = VCMH + abs(Vgs) |
| RST | input | high while the stage resets |
| VCMH | input | hold-gate common mode |
| IB | input | bias line, the bias cell sinks 5 uA from the diode M7 |

## Devices

| Device | Size | Role |
|---|---|---|
| C1, C2 | 8.16 x 8.16 um MIM, 100 fF | hold capacitors, top plate on G |
| M1, M4 | 4/0.13 um, two fingers around one drain | clamps of G to VCMH |
| M8, M9 | 3/0.13 um each, two fingers, mirrored | switches between GP and GN |
| M2, M5 | 30/0.2 um, six fingers around three drains | followers, bulk on source |
| M3, M6 | 37.5/0.5 um, 25 fingers sharing drains | follower current sources, 125 uA at tt |
| M7 | 1.5/0.5 um | mirror diode, ratio 25 |

The current of the next sample, which flows through the hold capacitors of a resetting stage while the stage ahead settles, is differential. M8 and M9 carry it between the two gates with a third of the resistance of the clamps, so the clamps only hold the common mode and are 4 um. The current sources share their drains and the followers have three drains for six fingers, which takes about 34 fF of junction and overlap off every follower output (see "Follower loaded by its own current source").

## Loads in the stage netlist

Every signal follower carries the same load as its replica twin. The signal lines drive CS (32 DAC units) and, in stages 3 to 6, a dummy load that is reset with the stage and floats while it holds, like a DAC line. The replica lines drive the DAC of the stage, and in stage 1, which has no DAC, a copy of CS onto a node like N. The node resets of N and of the DAC top plates are 3 um. Stage 6 has a 6 um switch between NP and NN, closed with its node reset, because its comparator keeps its gates held until its later deadline (see "Held gates kicked the transfer when the compare clock fell late").

## Timing

The stage needs the clock order of the new generator. At every phase boundary the resets of the stages about to hold open, the compare clocks of the holding stages rise 0.05 ns later, and the holding stages reset one gap later. A transfer runs from the reset of one stage to the sampling instant of the next, 2 ns less the gap (1.7 to 1.9 ns over the corners).

The compare clocks of stages 1 to 5 must fall soon after their deadline latches have closed. When a compare clock falls, the comparator rejoins its held gates to N, and CS carries the resulting kick into the stage's own follower while it returns to rest. The testbenches let these clocks fall 0.95 ns after the compare edge. The compare clock of stage 6 stays high for 1.6 ns. The late-select enables are separate clocks, on from just after the deadline until the receiving stage has reset.

## Results

Schematic, signoff sim of each testbench at the corner named (ss is 1.08 V and -40 C with worst-case passives, ff is 1.32 V and 105 C with best-case passives), with the interim clocks at a gap of 0.25 ns.

| Testbench, figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| holdstage, stage_gain | 0.802 | 0.811 | 0.787 | 0.78 or more |
| holdstage, settle_error_pct | 0.03 % | 0.12 % | 0.06 % | 1 % or less |
| holdstage, headroom_mv | 438 | 272 | 621 | 200 mV or more |
| chains, gain_ratio_error_pct | 0.019 % | 0.170 % | 0.030 % | 0.3 % or less |
| chains_alternating, gain_ratio_error_pct | 0.124 % | 0.269 % | 0.100 % | 0.3 % or less |
| latebit, n3_error_lsb | 0.0006 | 0.0055 | not run | 0.1 LSB or less |

The holdstage testbench drives stage 1 from plates that step by a full-scale difference, and judges stage 2 with stage 3 as its load. stage_gain is the settled stage-2 output over the stage-1 output at the sampling instant of stage 2, and settle_error_pct the magnitude of the difference between the stage-2 output at its compare edge and its settled value.

The latebit testbench takes its clocks from kit-buffered pulses in the same order as the chains testbenches, with deadline windows of 0.85 ns and separate late-select enables, because the clock generator netlist in the tree still makes the old order.

The follower current is unchanged at 25 times the line (24 followers), so the stage adds no static power. The gate-to-gate switches and the narrower clamps add 2 um of gate to every hold cell on the reset lines, and stage 6 adds 6 um on its node reset. From their gate capacitance this is about 16 uW of clock power at 250 MS/s and 1.2 V, an estimate that has not been simulated.

## Open items

The chains testbenches use interim clocks from kit buffers. The transfer on the alternating input depends on when the compare clocks fall, so the clock generator must follow the order in Timing before these figures hold for the converter. Systematic offsets that do not change sign with the sample (about 0.3 mV at stage 4 at ss -40 C, in a copy of the chains_alternating deck on the schematic) read as a gain difference on the alternating input, because its signal and replica have opposite signs in half the stages.
