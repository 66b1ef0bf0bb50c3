# Comparator

Each stage has one comparator cell (cells/comparator.sch). A PMOS-input preamplifier with rppd loads and NMOS current sinks drives a PMOS-input StrongARM latch, whose outputs set an SR latch of the cell's own devices. The cell resets while CLK is low and decides on the rising edge of CLK. All figures here come from the schematic, with the testbenches named in each table.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| INP, INN | input | the nodes N of the stage, common mode VCMC (about 0.2 V) |
| CLK | input | high to compare (the rising edge fires), low to reset |
| IB | input | bias line, the bias cell sinks 5 uA from the diode M1 |
| OUTP, OUTN | output | full swing on VDDA, OUTP = 1 when INP > INN |

While CLK is low, OUTP and OUTN are both 0, and they stay 0 until the StrongARM has decided, so a compare that has not decided reads as 0.

## Preamplifier

The input pair M7 and M8 (44/0.16 um in 8 fingers, 7 um2 each) sits in its own n-well tied to the tail node PT. Without the well tie, body effect raised the pair's threshold and lowered its gm. The tail M2 copies IB 28 times (140 uA) from the diode M1. M3 sends 10 uA into the diode M4, and the sinks M5 and M6 take 11.5 uA from each output, so the loads R1 and R2 (rppd, 4.7 kohm) carry about 60 uA and hold the outputs DP and DN near 0.27 V. The gain from N to DN - DP is 4.6 at tt and the output time constant is 0.15 ns. The gate-drain overlap of the pair is about half of the capacitance on each output, and it sets a gain-bandwidth product near 4 GHz at ss and 105 C.

The output level is R (I/2 - Isink), with both currents mirrored from IB, so it holds near 0.25 V only while IB is close to 5 uA (see the note on the bias line).

## Latch and outputs

The inverter M9, M10 makes CKB from CLK. While CKB is high the tail M11 is off and M18 to M21 hold XP, XN, SP and SN at VSS. When CLK rises, LT charges to VDDA, and the latch input M12 or M13 whose gate is lower charges its X node and then its S node faster. For INP > INN, DP is lower than DN, so SP wins. M14 to M17 regenerate SP and SN to full swing. The inverters M22 to M25 turn SP and SN into QP and QN, and their threshold lies above the peak that the losing side reaches before it falls back. The outputs are interlocked: OUTP = NOR(QP, XNB) and OUTN = NOR(QN, XPB), where XPB and XNB are equal inverters (M36 to M39) of QP and QN. QP and QN therefore carry identical loads, OUTP rises one gate after QP, and the two outputs can never both be high. The StrongARM holds its decision while CLK is high, and the deadline latch behind OUTP holds it after that. An SR latch driven straight from QP and QN gave the cell an offset (see the note on the output offset).

Each output drives a kit latch input (sg13g2_dlhq_1) and 10 fF of wiring in the testbenches.

## Offset

The shares below come from shifting the gate of one device at a time by 5 mV, repeating the offset search at tt with nominal models, and multiplying the change by the kit's mismatch for that device. Each figure is for the pair of devices.

| Devices | Size (um) | Share at INP/INN (mV) |
|---|---|---|
| input pair M7, M8 | 44/0.16 | 1.17 |
| cross-coupled PMOS M14, M15 | 2/0.13 | 0.74 |
| cross-coupled NMOS M16, M17 | 2/0.13 | 0.55 |
| latch input M12, M13 | 8/0.3 | 0.46 |
| loads R1, R2 | 1/18 | 0.28 |
| sinks M5, M6 | 2.3/2 | 0.19 |
| detecting inverters M23, M25 | 1.5/0.13 | 0.10 |
| sum of squares | | 1.60 |

Larger cross-coupled devices do not lower their share, because they slow the regeneration and so raise their own sensitivity. The latch shares fall with the preamplifier gain and with the width of the latch input pair.

## Results

Schematic, testbenches benches/comparator.sp (comparator), benches/offset.sp with measure/offset.py (offset), benches/comparator_op.sp (comparator_op) and benches/comparator_noise.sp (comparator_noise).

| Figure | Value | Limit | Testbench | Corner |
|---|---|---|---|---|
| decision_ns, 5 mV at N, OUTP rising | 0.671 | 1.0 (0.7 budgeted) | comparator | ss, 1.08 V, -40 C |
| decision_ns, 5 mV at N, OUTP rising | 0.640 | 1.0 (0.7 budgeted) | comparator | ss, 1.08 V, 105 C |
| decision_ns, -5 mV at N, QN falling | 0.558, 0.527 | 1.0 | comparator | ss, 1.08 V, -40 C and 105 C |
| decision_ns, both signs | 0.308 to 0.380 | | comparator | tt, -40 C and 105 C |
| decision_ns, both signs | 0.193 to 0.254 | | comparator | ff, -40 C and 105 C |
| offset_mv, sigma of 30 samples | 1.68 | 2.0 | offset | tt |
| preamp_cm_v | 0.245 to 0.311 | 0.15 to 0.35 | comparator_op | ss and ff, -40 C and 105 C, 1.08 V and 1.32 V |
| pair_margin_v | 0.084 (ff, 1.08 V, 105 C) or more | 0.05 | comparator_op | as above |
| tail_margin_v | 0.200 (ss, 1.08 V, -40 C) or more | 0.05 | comparator_op | as above |
| latch_overdrive_v | 0.319 (ss, 1.08 V, -40 C) or more, 0.384 at ss, 1.08 V, 105 C | 0.15 | comparator_op | as above |
| noise_uv, estimate from .noise | 230 | 100 | comparator_noise | tt |

| Corner | gain_n | tau_ns | noise_uv |
|---|---|---|---|
| tt, 1.2 V, 27 C | 4.56 | 0.151 | 230 |
| ss, 1.08 V, -40 C | 5.50 | 0.157 | 179 |
| ss, 1.08 V, 105 C | 4.30 | 0.172 | 270 |
| ff, 1.32 V, 105 C | 3.70 | 0.150 | 289 |

The decision testbench drives N as in stage 6: CS of 160 fF from a 1 kohm source at 0.65 V, 155 fF of joined DAC capacitors on two more 1 kohm sources, 5 fF of wiring and a 1/0.13 um NMOS reset switch to VCMC that opens 1.8 ns before the compare edge. A first transient measures the attenuation to N, and the second scales each step to 5 mV at the compare edge. The testbench stops with an error when the overdrive misses 5 mV by more than 0.1 mV or when the losing side moves its output. A 0 decision does not move OUTP or OUTN, so for the negative step the time is taken at QN, one gate earlier than OUTP.

The supply current is 156 uA at tt, 1.2 V and 27 C while CLK is low (IB included), and 207 uA on average when the cell compares at 250 MHz with 5 mV at its inputs (a transient of three periods, schematic, tt), so one comparator takes about 0.25 mW.

## Testbench cost

| Testbench | Run | Seconds of one thread |
|---|---|---|
| comparator | two transients of 9 ns | 5 |
| offset | 12 halvings of a 40 mV range and 2 checks, one mismatch sample | 10 (300 for 30 samples) |
| comparator_op | operating point and a 2 ns transient | 1.4 |
| comparator_noise | .ac and .noise | 0.4 |

## Open items

- The noise at N is 230 uV against 100 uV (see the note on noise). The figure leaves out the latch.
- The time constant is 0.172 ns at ss and 105 C against 0.15 ns, which takes about 0.1 ns from the 0.4 ns margin of the phase.
- The output level follows IB. With the bias cell's line current (2.7 to 8.1 uA over corners) the input pair loses its saturation margin at ff and 105 C (see the note on the bias line).
- Six comparators take about 1.5 mW at tt, against 1.1 mW for the preamplifiers and 0.3 mW for the latches and deadline latches in the power budget.
- The offset testbench reads the decision about 1.2 ns after the edge. A compare that decides later reads as 0, as in the chain.

## Offset trim (not built yet)

The offset that matters is the one referred to the converter input. One LSB at the input is about 1.2 mV at N of stage 6 (stage gains and the share of CS at N), so the 1.58 mV sigma that the offset bench gives at N (signoff run at tt, schematic, 30 samples) is 1.3 LSB there and about 0.5 LSB at stage 1. Each stage's offset is therefore budgeted referred to the input, and every comparator gets a trim input whose range covers three sigma of that offset. Until the trim is built the input is tied to its neutral level, and the drawn comparator carries it, so that adding the trim later changes neither the layout nor the loading of the comparator's nodes.

## Drawn slice in the chain (not built yet)

The drawn middle slice (comparator, hold capacitors, switches and follower) is extracted and run in the 256-sample ramp in place of its stage at every corner, in both the signal and the replica chain so that their gains still match. DRC, LVS and the extracted decision time alone do not show an imbalance between the two hold gates: 1 fF more coupling from the reset clock to one of them is about 5.5 mV, 1 LSB at stage 3.
