# Comparator

Each stage has one comparator cell (cells/comparator.sch). A PMOS-input preamplifier with rppd loads and NMOS current sinks drives a double-tail latch, and interlocked NOR gates make the outputs. NMOS switches between the inputs and the preamplifier gates hold the input at the compare edge, so the preamplifier keeps amplifying the held difference while the stage resets. The cell resets while CLK is low and decides on the rising edge of CLK. All figures here come from the schematic, with the testbench and corner named in each table.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| INP, INN | input | the nodes N of the stage, common mode VCMC (about 0.2 V) |
| CLK | input | rises at the compare edge, stays high until the deadline latch has closed, low to reset |
| IB | input | bias line, the bias cell sinks 5 uA from the diode M1 |
| OUTP, OUTN | output | full swing on VDDA, OUTP = 1 when INP > INN |

While CLK is low, OUTP and OUTN are both 0, and they stay 0 until the latch has decided, so a compare that has not decided reads as 0 in the deadline latch behind OUTP.

## Timing

The cell expects the clock order of the converter. CLK rises at the compare edge, one gate after the next stage has sampled, and stays high until the deadline latch has closed (0.85 ns after the edge for bits 1 to 5, about 1.5 ns for bit 6). The stage resets one gap (0.1 to 0.3 ns) after the edge, and its node reset is on from then until the stage holds again, 2 ns after the edge. The hold switches must be closed and the preamplifier gates back at VCMC 0.1 ns before the node reset opens.

## Hold switches

The NMOS switches M46 and M47 (2/0.13 um) join INP and INN to the preamplifier gates GP and GN while HS is high. HS comes from the cell's own inverter M48, M49 on CLK, so the switches open one gate after the compare edge and before the stage resets, and close again when CLK falls. Both switches are the same device on the same gate signal, so their channel charge is common mode. The held gates freeze their sampled noise (see Results).

## Preamplifier

The input pair M7 and M8 (44/0.16 um in 8 fingers, 7 um2 each) sits in its own n-well tied to the tail node PT. The tail M2 copies IB 28 times (140 uA) from the diode M1. M3 sends 10 uA into the diode M4, and the sinks M5 and M6 take 11.5 uA from each output, so the loads R1 and R2 (rppd, 4.7 kohm) carry about 60 uA and hold DP and DN near 0.27 V. The output level is R (I/2 - Isink), with both currents mirrored from IB, so it holds near 0.25 V only while IB is close to 5 uA (see the note on the bias line).

The MIM capacitors C1 and C2 (3.6 x 3.6 um, 19 fF) run from DP to GN and from DN to GP and cancel the gate-drain overlap of the pair for a difference. Without them the preamplifier output, settling back after a compare, drove charge into N after the node reset had opened, and the next sample carried up to 15 % of the last one (see the note on the held preamplifier). They also take the Miller capacitance of the pair off N. The gain from N to DN - DP is 4.6 at tt and the time constant 0.22 ns, which includes the hold switches.

## Latch and outputs

The inverter M9, M10 makes CKB from CLK, and M42, M43 make CK2 one gate later. While CLK is low, M20 and M21 hold XP and XN at VSS, the PMOS M44 and M45 hold LP and LN at VDDA, and the tails M11 and M40 are off.

When CLK rises, M11 charges LT and the latch inputs M12 and M13 charge XP and XN, the one whose gate is lower faster. For INP > INN, DP is lower than DN, so XP rises first and M44 turns off before M45. CK2 turns on the second tail M40, which pulls LP and LN down through the cross-coupled NMOS M16 and M17. The side whose PMOS turns off first falls first, and M16, M17 with M14, M15 regenerate with the NMOS gates near VDDA and only two devices stacked, which is what keeps the latch fast at ss, 1.08 V and -40 C, where the thresholds of a latch inverter add up to about the supply. For INP > INN, LP falls to VSS and LN returns to VDDA. Once XP and XN have both reached VDDA, the cell draws no current until CLK falls.

The outputs are interlocked: OUTP = NOR(LP, XNB) and OUTN = NOR(LN, XPB), where XPB and XNB are equal inverters (M36 to M39) of LP and LN. Both outputs are 0 in reset and while LP and LN are both high, and they can never both be 1. During regeneration the losing node dips to about 0.5 V, so the interlock inverters have their threshold below that dip, and M14 and M15 are wide enough to pull the losing node back quickly (see the note on the winning output). The latch holds its decision while CLK is high, and the deadline latch holds it after that.

Each output drives a kit latch input (sg13g2_dlhq_1) and 10 fF of wiring in the testbenches.

## Offset

The shares below come from shifting the gate of one device at a time by 5 mV, repeating the offset search at tt with nominal models, and multiplying the change by the kit's mismatch for that device. Each figure is for the pair of devices, referred to INP and INN, with the first tail at 10 um and the second at 4 um (the tails themselves carry no share).

| Devices | Size (um) | Share (mV) |
|---|---|---|
| input pair M7, M8 | 44/0.16 | 1.17 |
| cross-coupled NMOS M16, M17 | 8/0.35 | 0.69 |
| latch inputs M12, M13 | 8/0.13 | 0.68 |
| loads R1, R2 | 1/18 | 0.28 |
| second-stage PMOS M44, M45 | 10/0.13 | 0.25 |
| sinks M5, M6 | 2.3/2 | 0.19 |
| hold switches M46, M47, reset devices M20, M21 | 2/0.13, 1/0.13 | below 0.01 |
| sum of squares | | 1.58 |

The cross-coupled NMOS pair decides against the difference of the currents of M44 and M45, so its share falls with their width and with its own area, and both cost current or speed (see the note on the cross-coupled pair). The offset testbench gives 1.83 mV on its 30 samples, more than the sum of the shares above, so some device outside the table adds to it.

## Results

Schematic. The testbenches are comparator (decision and supply current), comparator_overdrive, comparator_hold, offset (the offset testbench driven by the offset search), comparator_op and comparator_noise.

| Figure | Value | Limit | Testbench | Corner |
|---|---|---|---|---|
| decision_ns, 5 mV at N, both signs | 0.346 to 0.364 | 1.0 | comparator | ss, 1.08 V, -40 C |
| decision_ns, 5 mV at N, both signs | 0.396 to 0.408 | 1.0 | comparator | ss, 1.08 V, 105 C |
| decision_ns, 5 mV at N, both signs | 0.242 to 0.249 | | comparator | tt |
| supply_ua, mean over a 4 ns period | 246 | 230 | comparator | tt |
| late_decisions, 0.5 to 2 mV, window 0.75 ns | 0 | 0 | comparator_overdrive | ss, 1.08 V, -40 C and 105 C |
| late_decisions_bit6, 0.3 mV, window 1.4 ns | 0 | 0 | comparator_overdrive | ss, 1.08 V, -40 C and 105 C |
| hold_errors, 0.1 mV after 1 mV of the other sign | 0 | 0 | comparator_hold | ss and ff, -40 C and 105 C |
| offset_mv, sigma of 30 samples | 1.83 | 2.0 | offset | tt |
| preamp_cm_v | 0.245 to 0.311 | 0.15 to 0.35 | comparator_op | ss and ff, -40 C and 105 C, 1.08 V and 1.32 V |
| pair_margin_v | 0.084 (ff, 1.08 V, 105 C) or more | 0.05 | comparator_op | as above |
| tail_margin_v | 0.200 (ss, 1.08 V, -40 C) or more | 0.05 | comparator_op | as above |
| latch_overdrive_v | 0.235 (ss, 1.08 V, -40 C) or more | 0.15 | comparator_op | as above |
| noise_uv, estimate from .noise | 384 | 310 | comparator_noise | tt |

Decision time against overdrive at N, both signs (they agree within 0.015 ns), from comparator_overdrive with the stage-6 loading and the deadline latch behind OUTP.

| Overdrive at N (mV) | ss, 1.08 V, -40 C (ns) | ss, 1.08 V, 105 C (ns) |
|---|---|---|
| 2 | 0.387 to 0.401 | 0.443 to 0.457 |
| 1 | 0.415 | 0.485 |
| 0.5 | 0.459 | 0.543 |
| 0.3 | 0.495 | 0.593 |
| 0.1 | 0.588 | 0.719 |

| Corner | gain_n | tau_ns | cell_noise_uv | gate_noise_uv | noise_uv |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 4.58 | 0.220 | 250 | 291 | 384 |

The decision and overdrive testbenches drive N as in stage 6: CS of 160 fF from a 1 kohm source, 155 fF of joined DAC capacitors on two more 1 kohm sources, 5 fF of wiring and 3 um NMOS node resets to VCMC that close about 0.1 ns after each compare edge and open 2 ns after it. A calibration pass scales each step to its overdrive at the compare edge, and the testbenches stop with an error when an overdrive misses its target or when the losing side raises its output. In comparator_overdrive, the deadline latch is transparent from just before the edge and closes 0.75 ns (bits 1 to 5) or 1.4 ns (bit 6) after it, its gate made by kit inverters like CLK and aligned on a first pass. CLK stays high 0.85 ns for the 0.75 ns window and 1.5 ns for the other.

comparator_hold runs stage 6 of both chains (hold cells, comparator, DAC and dummy loads of the stage netlist) from 1 kohm sources that stand for the stage-5 followers, with the vcm cell for VCMH and VCMC. The clocks come from kit buffers in the converter's order: the odd resets open, one gate later the compare edge, and 0.09 ns later stage 6 resets and its node reset closes. The DAC selects are static. N6 is set on three passes to 1 mV, -1 mV, +0.1 mV, +1 mV and -0.1 mV at successive compare edges, so each 0.1 mV compare follows 1 mV of the other sign, and the bit is read from the bit-6 deadline latch after its window has closed 1.5 ns after the edge. The difference held on the preamplifier gates moved by at most 62 uV (for 1 mV held) between the edge and the window closing, at ss, 1.08 V and -40 C.

The supply current is 156 uA at tt, 1.2 V and 27 C while CLK is low (IB included) and 246 uA on average over a 4 ns period of the decision testbench at tt, so one comparator takes about 0.3 mW.

## Testbench cost

| Testbench | Run | Seconds of one thread, ss |
|---|---|---|
| comparator | two transients of 8 ns | 5 |
| comparator_overdrive | three transients of 43 ns | 30 |
| comparator_hold | four transients of 22 ns, stage 6 of both chains | 40 |
| offset | 12 halvings of a 40 mV range and 2 checks, one mismatch sample | 10 (300 for 30 samples, tt) |
| comparator_op | operating point and a 2 ns transient | 1.4 |
| comparator_noise | .ac and two .noise | 0.6 |

## Open items

- The mean supply current at tt is 246 uA against 230 uA. The second tail draws current through M44 and M45 until XP and XN have risen (see the note on the latch current).
- The noise figure is 384 uV against 310 uV. The held gates alone give 291 uV, close to their budget, and the cell gives 250 uV against 100 uV (see the note on noise).
- The preamplifier time constant is 0.22 ns at tt, against 0.15 ns in the budget of the late step, because the hold switches and the neutralising capacitors are in its path.
- The offset sigma of 1.83 mV leaves 0.17 mV below the limit, and the device shares do not account for all of it.
- The output level follows IB. With the bias cell's line current (2.7 to 8.1 uA over corners) the input pair loses its saturation margin at ff and 105 C (see the note on the bias line).

## Offset trim (not built yet)

The offset that matters is the one referred to the converter input. The signal reaches N of stage 6 through the gains of the stages ahead and the share of CS at N, so the offset sigma at N is several LSB there, referred to the input, and smaller at the earlier stages. Each stage's offset is therefore budgeted referred to the input, and every comparator gets a trim input whose range covers three sigma of that offset. Until the trim is built the input is tied to its neutral level, and the drawn comparator carries it, so that adding the trim later changes neither the layout nor the loading of the comparator's nodes.

## Drawn slice in the chain (not in the converter's testbenches yet)

The drawn middle slice (comparator, hold capacitors, switches and follower) is extracted and run in the 256-sample ramp in place of its stage at every corner, in both the signal and the replica chain so that their gains still match. DRC, LVS and the extracted decision time alone do not show an imbalance between the two hold gates: 1 fF more coupling from the reset clock to one of them is about 5.5 mV, 1 LSB at stage 3.
