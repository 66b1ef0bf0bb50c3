# Clock input, clock generator and bit logic

The converter's logic is built from the kit's standard cells (sg13g2_*) and netlisted by hand in three subcircuits: clkin gates CLK by power-down and synchronises the enable, clkgen derives every switch and latch clock from the internal clock CK, and bitlogic holds each decided bit for the DACs below it and aligns the six bits to the output register. Every delay is a chain of kit cells, so every interval below follows process, supply and temperature. The three blocks contain 992 transistors (clkin 100, clkgen 148, bitlogic 744).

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

CK is buffered to a phase node P and its complement PN. PN drives the gap delay, one sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd1_1, whose output and its inverse set when each reset closes. RA is the NOR of P and the delayed phase, RB the NOR of PN and the inverted delayed phase, and each NOR output drives an x4 and an x16 inverter for 150 fF. A reset therefore opens on the phase edge and closes the gap delay after the opposite edge. The long-channel delay cell was chosen because it spreads least over the corners.

Each compare clock is taken from the NOR output of the reset that it follows, one stage ahead of that reset's drivers, and is buffered by two inverters. CB thus rises about one stage after RA falls at every corner and falls with RB, and CA likewise follows RB. The deadline windows are WB = CB and not CBD, where CBD is CB delayed by a dlygate4sd3 and a dlygate4sd2 cell, and WA from CA in the same way. LA and LB are CBD and CAD delayed by four inverters, so each late-select enable rises three stages after the window before it has closed. TRK is RA delayed by two inverters and TRKB by three. SHT is the NOR of the odd reset's NOR output, TRK and the inverse of EN, and SHTB the OR of the same inputs, so the plate short turns off about one stage before RA rises and turns on after TRK falls. CKO is P delayed by four inverters and rises with RA's falling edge.

The NOR gate on CLK rises through two series PMOS and the NAND inside the clock gate falls through two series NMOS, both on the falling CLK edge. The last cell of clkin is an sg13g2_nor2_2 with tied inputs and the first of clkgen an sg13g2_nand2_2 with tied inputs, so the rising edge passes the same kind of stacks and the two phases stay equal at every corner.

| Port | Direction | Function | Load in the testbenches |
|---|---|---|---|
| VDDD, VSS | supply | logic supply and ground | |
| CK | input | internal clock from clkin | |
| EN | input | synchronised enable from clkin | |
| RA, RB | output | odd and even stages' reset, high closes the switches | 150 fF each |
| CA, CB | output | odd and even comparators' clock, high compares | 40 fF each |
| WA, WB | output | odd and even deadline latches transparent | 30 fF each |
| LA, LB | output | enable of the odd and even stages' late-bit selects | 30 fF each |
| TRK, TRKB | output | sampler input switches on, and complement | 20 fF each |
| SHT, SHTB | output | sampler plate short on, and complement | 20 fF each |
| CKO | output | output register clock | 20 fF (six flop clock pins) |
| RNA, RNB | output | odd and even stages' node, DAC and dummy resets and pipeline latch clocks: open with RA and RB, close one sg13g2_dlygate4sd2_1 later | 120 fF each |

In power-down CK is high, so RA, CA, WA, WB, LB, TRK and SHT are low and RB, CB, LA, TRKB, SHTB and CKO are high.

The edges of one period follow, in ns after the rising CLK edge, from the clockgen testbench at tt, 1.2 V and 27 C on the schematic. The second half repeats the first with the roles of the odd and even signals exchanged.

| Signal | Rises | Falls |
|---|---|---|
| RA | 3.089 | 0.493 |
| CKO | 0.497 | 2.474 |
| CA | 2.566 | 0.548 |
| CB | 0.561 | 2.483 |
| TRK | 3.185 | 0.586 |
| WB | 0.739 | 1.181 |
| SHT | 0.742 | 3.047 |
| RB | 1.066 | 2.492 |
| LA | 1.266 | 3.209 |
| LB | 3.271 | 1.274 |
| WA | 2.744 | 3.186 |

WB opens about 0.18 ns after CB rises, because the CB input of sg13g2_nor2b passes an internal inverter. The latch only has to pass the comparator output before it closes, so the late opening costs nothing.

### Results

The clockgen testbench drives CLK and PD through 50 ohm with 50 ps edges, loads every output as in the port table and measures the boundary after the rising CLK edge at 18 ns and the one after the falling edge at 20 ns. The figures below come from the schematic. Each pair figure is the smaller of its two boundaries, and phase_skew_ns is the odd hold phase (RA falling to RB falling) less 2 ns.

| Figure (ns) | Row | tt 27 C | ss -40 C | ss 105 C | ff -40 C | ff 105 C |
|---|---|---|---|---|---|---|
| insertion_ns | more than 0 | 0.494 | 0.768 | 0.770 | 0.337 | 0.367 |
| delta_ns | 0.6 or less | 0.576 | 0.815 | 0.901 | 0.385 | 0.469 |
| compare_to_reset_ns | 0.3 or more | 0.507 | 0.701 | 0.789 | 0.341 | 0.422 |
| compare_lead_ns | more than 0 | 0.069 | 0.114 | 0.111 | 0.044 | 0.047 |
| deadline_ns | more than 0 | 0.622 | 0.854 | 0.973 | 0.420 | 0.519 |
| late_after_deadline_ns | more than 0 | 0.086 | 0.135 | 0.134 | 0.058 | 0.062 |
| track_after_reset_ns | more than 0 | 0.094 | 0.156 | 0.155 | 0.060 | 0.066 |
| short_gap_ns | more than 0 | 0.139 | 0.225 | 0.222 | 0.091 | 0.099 |
| phase_skew_ns | within 0.05 | 0.000 | 0.008 | 0.001 | -0.008 | -0.016 |

delta_ns misses its row at ss by 0.22 to 0.30 ns. A gap of cell delays cannot hold compare_to_reset at ff -40 C and delta_ns at ss at once, and the clock generator keeps compare_to_reset, as the note "Reset gap cannot meet both of its limits with cell delays" explains. The deadline scales the same way, from 0.42 ns at ff -40 C to 0.97 ns at ss 105 C, against 0.65 ns nominal.

## Bit logic (bitlogic)

Each comparator output CMPk enters a deadline latch DLk (sg13g2_dlhq_1), transparent while WA for odd k and WB for even k. A comparator that has not decided when the window closes reads 0, and both the next DAC and the bit pipeline take the bit from this latch.

The late-bit selects of stage m = k + 1 are S{m}{k}H = DLk and L, and S{m}{k}L = not DLk and L (sg13g2_and2_1 and sg13g2_nor2b_1), with L = LA for odd m and LB for even m. Both stay off until the window of DLk has closed.

The earlier bits travel down a chain of latches P{j}{m}, one for every stage m = j + 2 to 6, each transparent while stage m resets (RA for odd m, RB for even m). The first takes DLj and every later one the latch before it. Its output is S{m}{j}H, and an inverter makes S{m}{j}L. Successive latches of a chain are clocked by RA and RB in turn, and the gap between the two resets is their non-overlap.

For the output register, bits 1 to 4 leave P{j}6 through a latch on RA and a latch on RB, bit 5 leaves DL5 through a latch on RB and bit 6 leaves DL6 through a latch on RA. Six sg13g2_dfrbpq_1 flops on the rising edge of CKO drive DOUT5 (bit 1, stage 1) to DOUT0 (bit 6). A sample taken at a rising CLK edge appears on DOUT after the rising edge four cycles later.

The port order is:

```
.subckt bitlogic VDDD VSS CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 WA WB LA LB RA RB CKO
+ S21H S21L S31H S31L S32H S32L S41H S41L S42H S42L
+ S43H S43L S51H S51L S52H S52L S53H S53L S54H S54L
+ S61H S61L S62H S62L S63H S63L S64H S64L S65H S65L
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
```

| Port | Direction | Function |
|---|---|---|
| CMP1 to CMP6 | input | comparator k's OUTP |
| WA, WB, LA, LB, RA, RB, CKO | input | from clkgen; the converter connects RNA and RNB to the pins RA and RB |
| S{m}{j}H, S{m}{j}L | output | stage m, bit j: H joins the VRN plate to NP (bit 1), L the VRP plate (bit 0) |
| DOUT5 to DOUT0 | output | offset binary, DOUT5 is stage 1's bit |

### Timing windows

Times are in ns from the rising edge at which sample 0 is taken, with the internal edges at whole phases (0, 2, 4 and so on), D for the reset gap and d for the deadline. Stage k holds the sample from 2(k - 1) to 2k + D and compares at 2k plus the compare lead. DLk then holds the bit from d after the compare edge until its window opens again 4 ns later, and the latch P{k}{k+2} takes it while stage k + 2 resets, from 2k + D to 2k + 2. Each later latch of the chain closes at a phase boundary, D before the latch ahead of it opens for the next sample. The last alignment latches hold the word from 14 to 16 + D, and the flops take it at 16. The bit-6 latch on RA closes at 16, and DL6 only changes after WB opens, which comes after CB and so after RA has fallen.

The smallest margins are the late-select enable after its window (late_after_deadline_ns, 0.058 ns at ff -40 C) and the hold of the bit-6 latch on RA, which is the compare lead plus the opening delay of WB (0.15 ns at ff -40 C and 0.25 ns at tt, from the same testbench). The first pipeline latch closes 2 ns less the compare lead and the deadline after DLk has settled, about 0.9 ns at ss 105 C, and every later latch, the alignment latches and the flops have D of hold margin. No race was found between latches, nor between the late selects and the deadline latches. Three timing facts bear on the analog design:

- In the converter the pipeline latches are clocked by RNA and RNB, which open with RA and RB and close one delay cell later (0.10 to 0.24 ns after the deadline window closes, clockgen testbench). The earlier selects of a stage therefore switch to the next sample only after its deadline latch has closed and while its node N is held at VCMC, and a comparator keeps its input until the deadline (see the note on the node reset).
- The late selects come on after the deadline, the late-select delay and the select gate. In the bitlogic testbench at ss -40 C this is 1.24 to 1.30 ns after the previous compare edge, and at ss 105 C the deadline adds about 0.12 ns. The late DAC bit then has 0.70 to 0.76 ns (about 0.6 ns at ss 105 C) to settle before the stage's own compare edge, against 0.85 ns in the plan's phase budget. At ff 105 C it has 1.3 ns.
- The earlier selects change one inverter delay apart (H first), so both plates of a pair are briefly joined or both open. This happens while the stage resets, with N held at VCMC.

### Check

The bitlogic testbench runs clkin, clkgen and bitlogic with the loads of the clockgen testbench, 10 fF on every select and DOUT pin, and a stand-in for each comparator. The stand-in is a behavioural source through 50 ohm whose output is the decided bit times one of six delay taps of kit cells on its compare clock. Taps 0 to 4 decide 0.06 to 0.49 ns after the compare edge at tt and inside the deadline at every corner, and tap 5 decides after the deadline at every corner. Bits and taps come from tests/cases/bitlogic_pattern.csv (seed 1, ten samples, every bit toggling both ways), and tests/cases/bitlogic_stimulus.spice holds the matching PWL controls, written by `python3 -m measure.logic_check --write-cases`. Comparator 1 decides sample 5 late with a 1, which must read 0 everywhere.

measure/logic_check.py reads the waveforms and counts wrong bits (logic_errors). For every sample and stage it requires the late pair off 0.1 ns after the reset opens, the earlier selects right at mid-hold, and every select right at the compare edge. It checks the word on DOUT 2 ns after the rising CKO edge four cycles after the sample. The late pair is not checked at mid-hold, because at ss its enable comes just after the middle of the hold phase.

| Corner | logic_errors | Checks |
|---|---|---|
| tt 27 C | 0 | 660 |
| ss -40 C | 0 | 660 |
| ff 105 C | 0 | 660 |

## Simulation cost

The bitlogic testbench simulates 66 ns, or 16.5 CLK periods of which the first 2.5 come before the clock generator starts. It contains 1,096 transistors, the 992 of the three blocks and 104 in the comparator stand-ins. Its cost on one thread, measured with ngspice's own counters on a machine that was running other simulations at the same time, is given below.

| Corner | Seconds | Newton iterations | Time points | Seconds per CLK period |
|---|---|---|---|---|
| tt 27 C | 226 | 15,238 | 3,783 | 13.7 |
| ss -40 C | 268 | 15,321 | 3,682 | 16.2 |
| ff 105 C | 220 | 16,019 | 3,933 | 13.3 |

This is about 14 us per transistor and iteration and about 930 iterations per period. Every transistor is evaluated at every iteration, so the 992 logic transistors add about 12 s per period to any run that contains them, at the iteration count of this testbench, and the edges of the clock generator set most of its time points. The plan's estimate of 10 to 20 s per converted sample counted about 1,200 transistors without the logic. With the logic the converter holds about 2,200, which at the same iteration count costs about 28 s per sample, and the analog blocks will add time points of their own. The clockgen testbench (248 transistors, 24 ns with a 10 ps step limit) takes about 25 s per run.
