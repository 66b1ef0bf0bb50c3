# Bias and VCM cells

The bias cell sets the follower and preamplifier currents of the converter with a beta-multiplier reference and hands them out as 18 current lines. The vcm cell makes the two common-mode references of the chains from resistor dividers. Both cells obey PD and draw only leakage while it is asserted. Every figure here comes from the schematic, run with the bias testbench (signoff bench `bias`) at the corner given beside it.

## Bias cell

### Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| PD | input | high for power-down, asynchronous, high while the supplies ramp |
| IHS1 to IHS6 | output | NMOS sink of 5.1 uA at tt into the mirror of the signal hold of stage k |
| IHR1 to IHR6 | output | same, replica hold of stage k |
| IC1 to IC6 | output | same, comparator of stage k |

### Reference

The core is a beta multiplier. MP1 (1.1/1 um, diode) and MP2 (16 such devices, with R1 in its source) carry equal currents, forced by the NMOS mirror MN1 and MN2. The PMOS devices run in strong inversion, where the current of this loop goes nearly as 1/(mobility R1^2). The mobility rises by about 1.46 times from 27 C to -40 C, so with a resistor of small temperature coefficient the current would halve at ss and -40 C. R1 is therefore 46 kohm of silicided poly (rsil, +3100 ppm/K), whose fall in the cold offsets the rise of the mobility. At tt the line current now rises by 17 % from 27 C to -40 C instead of falling, and at ss and -40 C it is 0.87 of its tt value, where rppd alone gave 0.53.

The price is that the reference no longer holds gm. The current now falls with temperature, so ss at 105 C has the least line current (3.52 uA) and ff at -40 C the most (8.13 uA).

### Lines

The 18 line sinks MO1 to MO18 copy the diode MN2 directly. MN1, MN2 and every sink are the same 0.5/2 um single finger, so each copy in the cell is between equal devices, and no PMOS copy of the core stands between the reference and the lines. The low W/L puts vn (0.56 to 0.61 V) near the drain voltage of the sinks, which is VDDA less the gate voltage of the stage diode (0.53 V at ss and 1.08 V, 0.70 V at tt). The 18 sinks put about 0.3 pF on vn, which stays small enough for the core loop.

The core draws 10.6 uA at tt, and the lines 92 uA.

### Start-up and power-down

While PD is high, MPD1 holds vpg at VDDA and MND1 holds vn at VSS, so no branch conducts. The start-up node x is preset high at the same time, and MS1, in series with MS2, is kept off by pdb. When PD falls, MS2 closes and MS1 pulls vpg towards VSS, which turns the whole core on at once. MS4 pulls x low again as soon as vn rises, and the keeper MS3 (about 0.1 uA) holds x high only if the core ever sits at zero current with PD low.

Each line must then pull its stage diode and the gates of the stage mirror (about 0.5 pF for a hold) down from VDDA, and this charge sets the start-up time. For a self-timed interval after PD falls, MB2 (one more unit of MP1) adds its current to vn through the switch MB1. The core loop multiplies it, so every line carries two to three times its current while the stage mirrors charge. RT (49 kohm of rppd) charges CT (0.49 pF) from pdb, MT2 and MT3 invert the timer node, and the NAND of the result with pdb drives MB1. The boost can therefore run only while PD is low and the timer has not expired. MT1 empties CT while PD is high, so even a short power-down restarts the boost. The timer draws no static current awake or in power-down. After the boost the core returns from its raised current within about 40 ns, which sets most of the start-up time that remains.

| Corner | boost ends after PD falls | peak line current |
|---|---|---|
| tt, 1.2 V, 27 C | 19.4 ns | 15.0 uA |
| ss, 1.08 V, -40 C | 25.3 ns | 12.6 uA |
| ff, 1.32 V, 105 C | 15.6 ns | 16.0 uA |
| ss, 1.08 V, 105 C | 25.1 ns | 7.6 uA |

### Loop gain

The return ratio of the core loop is measured at vn. The testbench drives vn of one awake copy with an ac source at the operating point of the cell under test, and does the same in a second copy in which vpg is also held. The return ratio is one minus the ratio of the two source currents, with vn loaded by all of its own gates. It is largest at low frequency, 0.46 to 0.51 over the corners.

## VCM cell

### Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| PD | input | high for power-down, cuts both dividers and both helpers |
| VCMH | output | 0.145 of VDDA (0.174 V at 1.2 V), hold-gate common mode |
| VCMC | output | 0.166 of VDDA (0.199 V at 1.2 V), comparator-node common mode |

### Dividers

Each divider draws 20 uA at 1.2 V through a 10 um PMOS switch at its top, which PD opens. The switch has 255 ohm at ss and -40 C, 0.5 % of the top resistor. The VCMH ratio is 0.145 rather than 1/8 so that the hold gate stays above 0.03 V at full scale at 1.08 V (0.157 V there, less 116 mV of swing). VCMH is decoupled by 24 pF and VCMC by 13.5 pF of MIM to VSS, which hold the disturbance of the reset switches to the ripple rows.

### Wake

At release, each level is first placed near its value by charge sharing. A second MIM capacitor from its own inverted copy of PD (CH2 from pdbh, CC2 from pdbc) is in the divider ratio to all the capacitance that the level must charge, the switched loads of the chain included. When PD falls, the inverter drives its plate from VSS to VDDA, and when PD rises, the same capacitor pulls the level back to VSS, so a short power-down leaves no residue. The two inverters are separate to keep the hold switching off VCMC.

The chain then disturbs both levels for the first 60 ns or so. As the bias lines start, each follower output rises by about 0.6 V and pushes charge through its gate into VCMH, and the preamplifier tails push theirs into VCMC. A divider at 20 uA has 7 to 8 kohm of source resistance, which gives a time constant near 250 ns on its decoupling.

Each level therefore has a helper divider beside it for a self-timed interval after release. A helper is 16 copies of its main divider in parallel: the top switch is 16 fingers of 10 um, and each resistor is the main one with m=16. It has the main ratio, switch share included, at every corner and temperature, and a source resistance of about 0.5 kohm. Its tap joins the level through a 10 um NMOS pass switch (MXH and MXC, 110 ohm at ss). Once the level has settled the pass switch carries no DC current, so it is not in the ratio. Its charge injection moves a level by 0.4 % or less at the handover.

RT (83 kohm of rppd) charges CT (2 pF) from pdbc. MT2 and MT3 (0.3/0.5 um, so that little current crosses them on the slow ramp) and MT4 and MT5 buffer the timer node to tmd. The NOR of PD and tmd is fast, which drives both pass switches, and MT10 and MT11 invert it to fastb for the helper tops. At the end of the interval the pass switches therefore open one gate delay before the helper tops, so a helper tap never pulls its level towards VSS. MT1 empties CT while PD is high. The helpers draw 0.66 mA while they run (tt) and nothing afterwards or in power-down.

| Corner | helpers end after PD falls | bias start-up |
|---|---|---|
| tt, 1.2 V, 27 C | 88 ns | 74 ns |
| ss, 1.08 V, -40 C | 121 ns | 77 ns |
| ff, 1.32 V, 105 C | 67 ns | 78 ns |
| ss, 1.08 V, 105 C | 113 ns | 80 ns |

The arrangement holds at every corner for three reasons. The ratio of each helper follows its main divider by construction. The timer is an RC of rppd and MIM, which runs longest at ss (worst-case passives, slow inverters), where the bias and the followers start slowest, and shortest at ff, where they start fastest. It ends at least 19 ns before the 140 ns line, when each level is within 0.3 % of its final value, and no level leaves 0.45 % after it. At ff it ends about 12 ns before the last line current is within 5 %, which the levels do not show, because the lines are then within a few percent and the follower outputs move by millivolts.

### Settling check

vcm_settle is judged on each level averaged over one 4 ns clock period. Each reset edge dips VCMH for the 0.45 ns in which no reset switch is closed, by 1.0 % of the level at tt and 1.3 % at ff. No hold gate sees the dip, because it falls between the opening of one group of reset switches and the closing of the other, and the ripple rows hold it. On the instantaneous level the dip alone keeps VCMH outside the 1 % band to the end of the run at tt and ff (278 ns), while at ss the instantaneous figure is 86.5 ns at -40 C and 96.5 ns at 105 C.

## Results

Schematic, bias testbench, with the hold and comparator cells as the loads of the lines and of VCMH, and kit-device reset switches for the comparator nodes on VCMC.

| Corner | startup_ns | loop_gain | line_ua | vcmh_v | vcmc_v | vcm_settle_ns | vcmh_ripple_mv | vcmc_ripple_mv | power_uw | pd_leak_na |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 74.4 | 0.488 | 5.11 | 0.174 | 0.199 | 58.3 | 3.09 | 0.49 | 175.0 | 15.3 |
| ss, 1.08 V, -40 C | 76.9 | 0.500 | 4.46 | 0.156 | 0.179 | 75.5 | 2.20 | 0.36 | 136.0 | 0.06 |
| ff, 1.32 V, 105 C | 78.4 | 0.483 | 5.87 | 0.191 | 0.219 | 48.7 | 4.20 | 0.67 | 225.4 | 2524 |
| ss, 1.08 V, 105 C | 79.5 | 0.462 | 3.52 | 0.156 | 0.179 | 84.1 | 2.23 | 0.36 | 114.8 | 64.4 |
| ff, 1.32 V, -40 C | 56.6 | 0.515 | 8.13 | 0.192 | 0.220 | 48.3 | 4.30 | 0.68 | 284.2 | 5.85 |
| tt, 1.2 V, -40 C | 66.4 | 0.508 | 5.97 | 0.174 | 0.200 | 53.5 | 3.09 | 0.49 | 196.2 | 0.52 |
| tt, 1.2 V, 105 C | 86.4 | 0.473 | 4.50 | 0.174 | 0.199 | 63.1 | 3.09 | 0.49 | 159.9 | 441 |
| ff, 1.08 V, 105 C | 62.4 | 0.471 | 5.49 | 0.157 | 0.179 | 58.6 | 4.30 | 0.68 | 165.8 | 1919 |

The testbench releases PD with a 100 ps edge at 20 ns and starts the stage clocks 8 ns later. startup_ns runs from PD at 50 % to the last moment at which any line current, or the current of a 1:1 probe mirror on any line, lies outside 5 % of its final value, so the stage mirrors are included. A line whose final current is below 1 uA counts as never started. Final values are averages over the last 16 ns of the 300 ns run, and the ripple is peak-to-peak over the same 16 ns. power_uw counts the supply of both cells and the 18 line currents, and pd_leak_na the same currents before the release. One run costs about 100 s of one thread at tt and at ss.

A stage mirror of ratio 25 runs a follower at 128 uA at tt, 111 uA at ss and -40 C, 88 uA at ss and 105 C (the least) and 203 uA at ff and -40 C (the most).

## Open items

The line current falls with temperature, so the followers at ss and 105 C get less current than with the first bias, and the hold stage settles 4.36 % short there (holdstage testbench, schematic), as the note on follower settling at ss and 105 C describes. The comparator-node resets on VCMC are still kit devices in the testbench, because they belong to the stage netlist. In power-down at ff and 105 C the two cells leak about 2.5 uA, 1.9 uA of it through the 32 off fingers of the helper tops. At 27 C the figure is 15 nA, so the power-down current of the whole converter (5.83 uA at tt) does not come from these cells.
