# Bias and VCM cells

The bias cell sets the follower and preamplifier currents of the converter with a constant-gm reference and hands them out as 18 current lines. The vcm cell makes the two common-mode references of the chain from resistor dividers. Both cells obey PD and draw only leakage while it is asserted. All figures here come from the schematic, run with the bias testbench (benches/bias.sp).

## Bias cell

### Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| PD | input | high for power-down, asynchronous, high while the supplies ramp |
| IHS1 to IHS6 | output | NMOS sink of 5 uA at tt into the mirror of the signal hold of stage k |
| IHR1 to IHR6 | output | same, replica hold of stage k |
| IC1 to IC6 | output | same, comparator of stage k |

### Core

The core is a beta multiplier with the resistor in the PMOS branch. MP1 (2.75/0.5 um, diode) and MP2 (four such devices, with R1 in its source) carry equal currents, forced by the NMOS mirror MN1 and MN2. This sets the transconductance of MP1 to about 1/R1, whatever the process and temperature. MP1 has the size and current of the diode in each stage mirror, so the followers and preamplifier tails, run at the same current density, keep a nearly constant gm. Their current follows the mobility instead, which gives the spread of line current in the results.

R1 is 19.4 kohm of rppd, chosen for 5 uA per line at tt. MP3 copies 10 uA from the core into the diode MN3, and the 18 line sinks (1/1 um each) mirror its gate vo. The sinks hang on vo and not on the core node vn, so the core's own loop nodes stay small and start within a few ns. The core, the output branch and the lines draw 20 uA and 90 uA at tt.

### Start-up and power-down

While PD is high, MPD1 holds vpg at VDDA and MND1 and MND2 hold vn and vo at VSS, so no branch conducts. The start-up node x is preset high at the same time, and MS1, in series with MS2, is kept off by pdb. When PD falls, MS2 closes and MS1 pulls vpg towards VSS, which turns the whole core on at once. MS4 pulls x low again as soon as vn rises, and the keeper MS3 (about 0.1 uA) holds x high only if the core ever sits at zero current with PD low.

Each line feeds a PMOS diode in its stage, so a line sink at start-up must first pull that diode and the gates of its mirror (about 0.5 pF for a hold) down from near VDDA. This charge, not the core, sets the start-up time of every corner.

### Loop gain

The return ratio of the core loop is measured at vn. The testbench drives vn of one awake copy with an ac source at the operating point of the cell under test, and does the same in a second copy in which vpg is also held. The return ratio is one minus the ratio of the two source currents, with vn loaded by all of its own gates. It is largest at low frequency, about 0.5 at every corner, and falls beyond a few MHz.

## VCM cell

### Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| PD | input | high for power-down, cuts both dividers |
| VCMH | output | 0.14 of VDDA (0.168 V at 1.2 V), hold-gate common mode |
| VCMC | output | 1/6 of VDDA (0.2 V at 1.2 V), comparator-node common mode |

### Dividers

Each divider draws 20 uA at 1.2 V through a PMOS switch at its top, which PD opens. The VCMH ratio is 0.14 rather than 1/8 so that the hold gate stays above 0.03 V at full scale at 1.08 V (0.151 V there, less 116 mV of swing). The switches are four 10 um fingers each, so their resistance is about 0.4 % of the top resistor even at ss. VCMH is decoupled by 24 pF and VCMC by 13.5 pF of MIM to VSS.

### Wake

A divider alone would settle with a time constant of more than 200 ns. Each level therefore has a second MIM capacitor from its own inverted copy of PD (pdbh, pdbc), in the divider ratio to all the capacitance that the level must charge, the switched loads of the chain included (5.2 pF on VCMH, 2 pF on VCMC). When PD falls, the inverter drives its plate from VSS to VDDA and the charge shared onto the level puts it at its divider value within a few ns. When PD rises, the same capacitor pulls the level back to VSS, so a short power-down leaves no residue. The two inverters are separate to keep the hold switching off VCMC.

## Results

Schematic, bias testbench, with the hold and comparator cells as the loads of the lines and of VCMH, and kit-device reset switches for the comparator nodes on VCMC.

| Corner | startup_ns | loop_gain | line_ua | vcmh_v | vcmc_v | vcm_settle_ns | vcmh_ripple_mv | vcmc_ripple_mv | power_uw | pd_leak_na |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 60.0 | 0.510 | 5.09 | 0.175 | 0.202 | 234.5 | 2.03 | 0.62 | 181.9 | 8.65 |
| ss, 1.08 V, -40 C | 72.0 | 0.527 | 2.68 | 0.168 | 0.181 | 250.5 | 1.94 | 0.40 | 101.2 | 0.08 |
| ff, 1.32 V, 105 C | 46.0 | 0.502 | 8.09 | 0.192 | 0.221 | 236.5 | 2.63 | 0.79 | 294.3 | 1063 |
| ss, 1.08 V, 105 C | 76.0 | 0.513 | 4.39 | 0.160 | 0.182 | 232.5 | 1.55 | 0.50 | 140.0 | 46.8 |
| ff, 1.32 V, -40 C | 42.0 | 0.506 | 6.21 | 0.191 | 0.221 | 234.5 | 2.65 | 0.74 | 242.6 | 1.94 |

The testbench releases PD with a 100 ps edge at 20 ns and starts the stage clocks 8 ns later. startup_ns runs from PD at 50 % to the last moment at which any line current, or the current of a 1:1 probe mirror on any line, lies outside 5 % of its final value, so the stage mirrors are included. A line whose final current is below 1 uA counts as never started. Final values are averages over the last 16 ns of the 300 ns run, vcm_settle_ns uses a band of 1 %, and the ripple is peak-to-peak over the same 16 ns. power_uw counts the supply of both cells and the 18 line currents, and pd_leak_na the same currents before the release. One run costs 200 to 270 s of one thread.

The line current follows the mobility and the rppd corner, from 2.7 uA at ss and -40 C to 8.1 uA at ff and 105 C. A stage mirror of ratio 20 therefore runs a follower at 54 to 162 uA, with nearly the same gm at each corner.

## Open items

The VCM rows (vcm_settle, vcmh_ripple) are not met with the hold cells as load. The hold reset switches are 3 um rather than 1 um, and each follower pushes its wake charge into VCMH through its gate. Both are described, with the sizes a fix would need, in the note on VCM levels with the hold cells. The comparator-node resets on VCMC are still kit devices in the testbench, because they belong to the stage netlist, which does not exist yet.

In power-down at ff and 105 C the two cells leak about 1.1 uA, mostly through the 40 um divider switches and the off line sinks. At 27 C the figure is 9 nA.
