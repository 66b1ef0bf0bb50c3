# Clock input, clock generator and bit logic

The converter's logic is built from the kit's standard cells (sg13g2_*) and netlisted by hand in three subcircuits: clkin gates CLK by power-down and synchronises the enable, clkgen derives every switch and latch clock from the internal clock CK, and bitlogic holds each decided bit for the DACs below it and aligns the six bits to the output register. Every delay is a chain of kit cells, so every interval below follows process, supply and temperature. The three blocks contain 1,040 transistors (clkin 100, clkgen 186, bitlogic 754).

## Clock input (clkin)

CLK enters an sg13g2_nor2_1 whose other input is PD. While PD is high its output is held low, so it is the only cell that toggles in power-down. Its inverse clocks a two-flop synchroniser (sg13g2_dfrbpq_1) whose reset pins take the inverse of PD, so a PD pulse of any width clears EN at once. EN is the gate input of the latch-based clock gate sg13g2_lgcp_1, whose latch is transparent while CLK is high. EN changes just after a rising CLK edge and is therefore taken half a cycle before the gated clock can start, and the first low phase of CK after wake-up is a whole CLK low phase. PD clears EN directly, so a pulse of power-down can shorten the CK low phase that is running when it arrives. CK follows CLK through two further cells and is high in power-down.

After PD falls, EN rises after the second rising CLK edge and CK first falls at the falling CLK edge that follows. In the testbenches VDDD and PD ramp up together over 1 ns, PD falls at 1.25 ns, CLK rises at 2 ns and every 4 ns after, and the first sample is taken at the CLK edge at 10 ns. The clockgen testbench was also run at tt with PD released at 9.33 ns and a 0.55 ns PD pulse at 25.1 ns. EN fell 0.26 ns after PD rose, CK went high and stayed there, and after EN returned at the second rising CLK edge the clock restarted with a whole low phase.

| Port | Direction | Function |
|---|---|---|
| VDDD, VSS | supply | logic supply and ground |
| CLK | input | 250 MHz clock, one sg13g2_nor2_1 input |
| PD | input | power-down, high active, asynchronous |
| CK | output | internal clock with the polarity of CLK, high in power-down |
| EN | output | synchronised enable, low in power-down |

## Clock generator (clkgen)

Each comparator holds its own input from its compare edge, so a stage can reset one short gap after it has compared. At every phase boundary the order is fixed. The resets of the stages about to hold open (RA or RB falls, their sampling instant), one gate delay later the compare clock of the holding stages rises (CB or CA), and one gap later the holding stages' resets close. The node resets RNA and RNB open just before RA and RB and close with them. The only long delays are the deadlines.

CK passes a tied sg13g2_nand2_2 (ckb) and an inverter (p). The reset pair is a cross-coupled pair of sg13g2_nand2_2 on ckb and p, each fed by the other through two x1 inverters, so a reset closes three light gate delays after the other has opened. This gap is the reset non-overlap, and no delay cell is in it. The feedback drives the upper NMOS of each nand, whose lower one is already on. The drivers of RA and RB (x4, x16, x16) and of RNA and RNB (two x16 each) hang on the nand outputs outside the loop. RNA and RNB have twice the drive of RA and RB for 1.5 times the load, so they open first.

Each parity has its own deadline delay, started by its reset's x16 node: an sg13g2_nand4_1 and an sg13g2_nor2_1, then an sg13g2_nand2_1 and an sg13g2_nor2_2, all with tied inputs, then an x2 and an x16 inverter. A stack of short-channel devices switches slowly at the start of the compare and recovers fast, and its delay does not grow at 105 C, because the thresholds fall as the mobility does. The even delay continues through an sg13g2_nand4_1, an sg13g2_nor3_1 and two inverters to the bit-6 deadline, about 0.65 ns later.

CB is the NOR of RA's x4 node and the end of the bit-6 delay, buffered by x4 and x8 inverters. It rises one stage after RA falls and falls two stages after the bit-6 window has closed. CA is made alike from RB and the odd delay, and falls after the window of bits 1, 3 and 5. WA, WB and W6 are the NOR of the compare clock's inverse and the end of their delay. The late-select enable LA is the inverse of a nand (two sg13g2_nand2_2 in parallel, x8 inverter) of the even delay's end and RA's x16 node, so it rises one stage after WB closes and falls as RA rises, when stages 3 and 5 reset after their compare. LB is made alike from the odd delay and RB. TRK is RA delayed by two inverters and TRKB by three. SHT is the NOR of RA, TRK and the inverse of EN, and SHTB the OR of the same inputs, so the plate short turns off as RA rises, before TRK rises, and turns on after TRK falls. CKO is p delayed by two inverters and rises about 0.1 ns before RA falls.

The last cell of clkin is an sg13g2_nor2_2 with tied inputs and the first of clkgen an sg13g2_nand2_2 with tied inputs, so the rising CLK edge passes the same kind of series stacks as the falling one, and the extra inverter on the path of RB makes up the rest of the difference (see the note on the duty skew).

| Port | Direction | Function | Load in the clockgen testbench |
|---|---|---|---|
| VDDD, VSS | supply | logic supply and ground | |
| CK | input | internal clock from clkin | |
| EN | input | synchronised enable from clkin | |
| RA, RB | output | odd and even stages' hold resets, high closes the switches | 72 um of NMOS gate and 40 fF each |
| CA, CB | output | odd and even comparators' clock, high compares and holds the input | 24 um of inverter gate and 15 fF each |
| WA, WB | output | deadline latches of bits 1, 3, 5 and of bits 2, 4 transparent | 12 fF and 9 fF |
| W6 | output | deadline latch of bit 6 transparent | 6 fF |
| LA, LB | output | enable of the odd and even stages' late-bit selects | the select nands of stages 3, 5 and of 2, 4, 6, stage 2 with its buffers and dac |
| TRK, TRKB | output | sampler input switches on, and complement | 20 fF each |
| SHT, SHTB | output | sampler plate short on, and complement | 20 fF each |
| CKO | output | output register clock | 20 fF (six flop clock pins) |
| RNA, RNB | output | odd and even stages' node, DAC and dummy resets and pipeline latch clocks | 95 um and 116 um of NMOS gate, nine and eleven latch clock pins, 40 fF each |

In power-down CK is high, so RA, RNA, CA, CB, WA, WB, W6, LB, TRK and SHT are low and RB, RNB, LA, TRKB, SHTB and CKO are high.

The edges of one period follow, in ns after the rising CLK edge, from the clockgen testbench at tt, 1.2 V and 27 C on the schematic (signoff sim, 21 December 2026). The second half repeats the first with the roles of the odd and even signals exchanged, except that CA falls after bit 5's deadline and CB after bit 6's.

| Signal | Rises | Falls |
|---|---|---|
| CKO | 0.426 | 2.402 |
| RNA | 2.642 | 0.514 |
| RA | 2.652 | 0.525 |
| CB | 0.576 | 1.584 |
| TRK | 2.757 | 0.617 |
| W6 | 0.614 | 1.505 |
| WB | 0.631 | 1.096 |
| RNB | 0.653 | 2.513 |
| RB | 0.657 | 2.517 |
| LB | 3.127 | 0.686 |
| SHT | 0.773 | 2.722 |
| LA | 1.132 | 2.677 |
| CA | 2.566 | 3.154 |
| WA | 2.639 | 3.094 |

### Results

The clockgen testbench drives CLK and PD through 50 ohm with 50 ps edges and loads every output as in the port table, the reset lines with switch gates as devices. It also carries the late-select path of stage 2: the select nands of every stage on LA and LB, stage 2's x4 buffers onto its bit-1 DAC of 32 switch gates, the node resets and 235 fF on each side of N, and replica lines that step by 0.12 V once the plates float. It measures the boundary after the rising CLK edge at 18 ns, the one after the falling edge at 20 ns and the next RA opening. Each pair figure is the worse of its two boundaries. The figures below come from the schematic (signoff sim at the nine corners, 21 December 2026), and every row holds at all nine corners.

| Figure (ns) | Row | Limit | tt 27 C | ss -40 C | ss 105 C | ff -40 C | ff 105 C |
|---|---|---|---|---|---|---|---|
| insertion_ns | no row | | 0.525 | 0.813 | 0.813 | 0.358 | 0.389 |
| gap_long_ns | clock_gap | 0.3 or less | 0.136 | 0.217 | 0.213 | 0.092 | 0.100 |
| compare_lead_ns | clock_compare_lead | 0 or more | 0.050 | 0.083 | 0.078 | 0.032 | 0.033 |
| compare_to_reset_ns | clock_hold_before_reset | 0.05 or more | 0.076 | 0.119 | 0.119 | 0.053 | 0.059 |
| deadline_ns | clock_deadline | 0.85 or less | 0.528 | 0.843 | 0.842 | 0.358 | 0.399 |
| deadline_last_ns | clock_deadline_last | 1.5 or less | 0.929 | 1.485 | 1.478 | 0.631 | 0.700 |
| transfer_ns | clock_transfer | 1.75 or more | 1.860 | 1.786 | 1.782 | 1.898 | 1.883 |
| late_after_deadline_ns | clock_late_after_deadline | 0 or more | 0.033 | 0.048 | 0.044 | 0.025 | 0.027 |
| late_step_ns | clock_late_step | 0.33 or less | 0.186 | 0.308 | 0.297 | 0.126 | 0.137 |
| compare_after_deadline_ns | clock_compare_after_deadline | 0 or more | 0.060 | 0.087 | 0.086 | 0.043 | 0.046 |
| compare_before_hold_ns | clock_compare_before_hold | 0.15 or more | 0.932 | 0.308 | 0.313 | 1.268 | 1.186 |
| node_reset_lead_ns | clock_node_reset_lead | 0 or more | 0.004 | 0.007 | 0.007 | 0.002 | 0.002 |
| track_after_reset_ns | clock_track_after_reset | 0 or more | 0.092 | 0.149 | 0.150 | 0.059 | 0.065 |
| short_gap_ns | clock_short_gap | 0 or more | 0.035 | 0.052 | 0.052 | 0.023 | 0.024 |
| phase_skew_ns | clock_phase_skew | within 0.05 | -0.008 | -0.004 | -0.011 | -0.013 | -0.020 |

The gap spreads like the gates, so the fast corner is just under the planned 0.1 ns while ss -40 C keeps 1.78 ns of transfer. The deadline of bits 1 to 5 is 0.84 ns at ss -40 C and no longer at ss 105 C. The insertion delay (CLK rising to RA falling) is 0.525 ns at tt, 0.81 ns at ss and 0.36 to 0.39 ns at ff, which sets the converter's aperture delay (see the note on the insertion delay).

## Bit logic (bitlogic)

Each comparator output CMPk enters a deadline latch DLk (sg13g2_dlhq_1), transparent while WA for k = 1, 3, 5, WB for k = 2, 4 and W6 for k = 6. A comparator that has not decided when its window closes reads 0, and both the next DAC and the bit pipeline take the bit from this latch. Bit 6 feeds no DAC, so its window closes about 0.65 ns after the others.

The late-bit selects of stage m = k + 1 are S{m}{k}H = DLk and L, and S{m}{k}L = not DLk and L, with L = LA for odd m and LB for even m. Each is an sg13g2_nand2_2 and an x4 inverter, with an x1 inverter making not DLk. The enable drives the upper NMOS of the nand, because DLk has settled when L rises and the lower transistor is then already on. Both selects stay off until the window of DLk has closed, and both go off as stage m resets after its compare.

The earlier bits travel down a chain of latches P{j}{m}, one for every stage m = j + 2 to 6, each transparent while stage m resets (RA pin for odd m, RB pin for even m). The first takes DLj and every later one the latch before it. Its output is S{m}{j}H, and an inverter makes S{m}{j}L. Successive latches of a chain are clocked by the two resets in turn, and the gap between them is their non-overlap.

For the output register, bits 1 to 4 leave P{j}6 through a latch on the RA pin and a latch on the RB pin, bit 5 leaves DL5 through a latch on the RB pin and bit 6 leaves DL6 through a latch on the RA pin. Six sg13g2_dfrbpq_1 flops on the rising edge of CKO drive DOUT5 (bit 1, stage 1) to DOUT0 (bit 6). A sample taken at a rising CLK edge appears on DOUT after the rising edge four cycles later.

The port order is:

```
.subckt bitlogic VDDD VSS CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 WA WB W6 LA LB RA RB CKO
+ S21H S21L S31H S31L S32H S32L S41H S41L S42H S42L
+ S43H S43L S51H S51L S52H S52L S53H S53L S54H S54L
+ S61H S61L S62H S62L S63H S63L S64H S64L S65H S65L
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
```

| Port | Direction | Function |
|---|---|---|
| CMP1 to CMP6 | input | comparator k's OUTP |
| WA, WB, W6, LA, LB, RA, RB, CKO | input | from clkgen; the converter connects RNA and RNB to the pins RA and RB |
| S{m}{j}H, S{m}{j}L | output | stage m, bit j: H joins the VRN plate to NP (bit 1), L the VRP plate (bit 0) |
| DOUT5 to DOUT0 | output | offset binary, DOUT5 is stage 1's bit |

### Timing windows

Times are in ns from the rising edge at which sample 0 is taken, with the internal edges at whole phases (0, 2, 4 and so on) and D for the reset gap. Stage k holds the sample from 2(k - 1) to 2k + D, compares at 2k plus the compare lead and holds its comparator's input from then on. DLk holds the bit from its deadline (0.84 ns after the compare edge at ss, 1.48 ns for bit 6) until its window opens again 4 ns later, and the latch P{k}{k+2} takes it while stage k + 2 resets, from 2k + D to 2k + 2. Each later latch of the chain closes at a phase boundary, D before the latch ahead of it opens for the next sample. The last alignment latches hold the word from 14 to 16 + D, and the flops take it at 16. The bit-6 latch on the RA pin closes at 16, and DL6 only changes after W6 opens, which comes after CB and so after RNA has fallen.

The smallest margins are the late-select enable after its window (0.025 ns at ff -40 C), the compare clock after its last window (0.043 ns at ff -40 C) and the hold of the latches that close as a reset opens, which is the compare lead plus the opening of the next window. No race was found between latches, nor between the late selects and the deadline latches. Three timing facts bear on the analog design:

- In the converter the pipeline latches are clocked by RNA and RNB, which open 0.002 to 0.008 ns before RA and RB and close with them. The earlier selects of a stage therefore change only while its node N is held at VCMC, and the bitlogic check requires them to be final just after the reset opens.
- The late step of stage 2 reaches 90 % on N 0.31 ns after its deadline window closes at ss -40 C (0.30 ns at ss 105 C, clockgen testbench), so it arrives 1.15 ns after the compare edge of stage 1 and leaves 0.85 ns, 4.7 time constants of the preamplifier, before the compare edge of stage 2.
- The earlier selects change one inverter delay apart (H first), so both plates of a pair are briefly joined or both open. This happens while the stage resets, with N held at VCMC.

### Check

The bitlogic testbench runs clkin, clkgen and bitlogic with the reset, compare-clock and sampler loads of the clockgen testbench as capacitors, 0.7 fF for each switch gate plus 5 fF on every select, 10 fF on every DOUT pin, and a stand-in for each comparator. The stand-in is a behavioural source through 50 ohm whose output is the decided bit times one of seven delay taps of kit cells on its compare clock. Taps 0 to 4 are short-channel gates like the deadline delay and decide 0.06 to 0.31 ns after the compare edge at tt, about 0.1 to 0.6 of the deadline at every corner. Tap 5 decides after the deadline on the odd clock and between the two deadlines on the even one (0.76 ns at tt, against 0.52 and 0.93 ns). Tap 6, on comparator 6 alone, decides after the bit-6 deadline. Bits and taps come from tests/cases/bitlogic_pattern.csv (seed 1, ten samples, every bit toggling both ways), and tests/cases/bitlogic_stimulus.spice holds the matching PWL controls, written by `python3 -m measure.logic_check --write-cases`. Comparator 1 decides sample 5 on tap 5 and comparator 6 decides sample 7 on tap 6, both with a 1 that must read 0 everywhere. Comparator 6 decides sample 3 on tap 5 with a 1 that bit 6's later window must keep.

measure/logic_check.py reads the waveforms and counts wrong bits (logic_errors). For every sample and stage it requires, 0.1 ns after the reset opens, the late pair off and the earlier selects already right. It requires the earlier selects right at mid-hold and every select right at the compare edge, and it checks the word on DOUT 2 ns after the rising CKO edge four cycles after the sample. The late pair is not checked at mid-hold, because at ss its enable comes about 1.2 ns into a hold phase of 2.2 ns.

The figures below come from the bitlogic testbench on the schematic (signoff sim, 21 December 2026).

| Corner | logic_errors | Checks |
|---|---|---|
| tt 27 C | 0 | 860 |
| ss -40 C | 0 | 860 |
| ff 105 C | 0 | 860 |

## Simulation cost

The bitlogic testbench simulates 66 ns, or 16.5 CLK periods of which the first 2.5 come before the clock generator starts. It contains 1,190 transistors, the 1,040 of the three blocks and 150 in the comparator stand-ins. Its cost on one thread, measured with ngspice's own counters while another simulation ran beside it, is given below.

| Corner | Seconds | Newton iterations | Time points | Seconds per CLK period |
|---|---|---|---|---|
| tt 27 C | 161 | 18,782 | 4,016 | 9.7 |
| ss -40 C | 235 | 16,965 | 3,819 | 14.3 |
| ff 105 C | 184 | 19,781 | 4,227 | 11.1 |

This is about 7 to 12 us per transistor and iteration and about 1,000 to 1,200 iterations per period. Every transistor is evaluated at every iteration, so the 1,040 logic transistors add about 8 to 12 s per period to any run that contains them, at the iteration count of this testbench, and the edges of the clock generator set most of its time points. The clockgen testbench (about 480 transistors with its loads and stage 2's dac, 25 ns with a 5 ps step limit) takes about 35 s per run.
