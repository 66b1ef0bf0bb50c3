# sap_adc datasheet

sap_adc is a 6-bit, 250 MS/s successive-approximation pipelined converter in IHP SG13G2, built on the 1.2 V MOS devices for the eye monitor of a PAM4 receiver. Six track-and-hold stages pass each sample down an analog shift register, one stage per clock phase. Every stage owns one comparator and one capacitor DAC, and the DAC of stage k is set by the k - 1 bits already decided. A replica chain of the same cells, clocked alike and fed the reference, drives every DAC, so each threshold has the same gain as the sample it is compared with.

The converter's figures below come from the schematic: xschem netlists of the leaf cells with junction areas and estimated wire loads, and SPICE above them, simulated in ngspice 45 with the kit's PSP models. The hold and comparator cells are drawn in Magic (layout/), and their own figures come from their extracted layouts (section Drawn cells); the converter's testbenches keep the schematics of both, because the shipped layouts, extracted into the chain, miss the linearity rows (section Drawn cells). The figures are from run F, the CI run (`.ci/run`) of 22 December 2026 on a clean clone of this revision, with an empty HOME, on 8 cores; it ended SIGNOFF OPEN, with every failing row on signoff/pending, in 2,244 s. The bench and corner of each figure are named. Rows not met are listed in signoff/pending, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V, analog and digital, one ground |
| INP, INN | input | 0.5 V peak-to-peak differential, common mode 0.5 to 0.7 V |
| REFP, REFN | input | REFP - REFN = 0.25 V, common mode 0.6 V, constant |
| CLK | input | 250 MHz, 50 % duty cycle as in every testbench, CMOS levels on VDDD. The two edges set the odd and even phases, and at 45 % duty cycle a ramp at ss, 1.08 V, -40 C misses a code (schematic, run outside CI). |
| PD | input | high for power-down, asynchronous |
| DOUT[5:0] | output | offset binary, DOUT[5] is stage 1's bit, four cycles of latency |
| READY | output | tied low until the wake-up sequencer is built |

## Corners

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss | slow | 1.08 V | -40 C | worst case |
| ff | fast | 1.32 V | 105 C | best case |

Rows with a temperature list also run their corner at -40 C and 105 C; the clock rows run every corner at -40, 27 and 105 C.

## Conversion (run F, schematic)

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| DNL, 256-sample ramp | 0.25 LSB | 0.49 LSB | 0.25 LSB | 0.5 LSB at tt | ramp |
| INL, endpoint fit | 0.25 LSB | 0.44 LSB | 0.25 LSB | 1 LSB | ramp |
| missing codes | 0 | 0 | 0 | 0 | ramp |
| largest code error on the ramp | 1 LSB | 1 LSB | 1 LSB | 1 LSB | ramp |
| first measured code of each chunk | 0 LSB | 1 LSB | 0 LSB | 1 LSB | ramp |
| largest code error, 121.1 MHz sine, 64 samples | 1 LSB | | | 1 LSB at tt | dynamic |
| aperture delay, fitted to the sine | 0.465 ns | | | 0 to 0.5 ns | dynamic |
| power, converting the sine | 6.70 mW | | | 7 mW at tt | dynamic |
| tie cases breaking the tie rule | 0 | 0 | | 0 | tie |

The ramp has 256 samples at half steps, (n + 1/2) FS/256, in four chunks of 64, each starting awake with three samples of pre-roll. Four samples fall in each code, so DNL and INL are resolved to 0.25 LSB. Codes are read half a period after each rising CLK edge, four cycles after their sample. The sine record has 64 samples of 31 input cycles (121.1 MHz) in two chunks. The plot below is drawn by benches/plot_linearity.py from the typical ramp codes of run C, the CI run of the previous revision (a generated file).

![DNL and INL of the 256-sample ramp at tt](linearity_tt.png)

## Comparator (run F, schematic)

| Figure | Value | Limit | Bench |
|---|---|---|---|
| decision at 5 mV overdrive, ss -40 C and 105 C, both signs | 0.345 to 0.363 ns, 0.396 to 0.407 ns | 1 ns | comparator |
| decisions after the deadline for 0.5 LSB of stage 2 to 5, ss -40 C and 105 C | 0 | 0 | comparator_overdrive |
| the same for stage 6 against the bit-6 deadline | 0 | 0 | comparator_overdrive |
| wrong decisions, 0.1 LSB at stage 6 with its stage resetting one gap after the compare edge, ss and ff at both temperatures | 0 | 0 | comparator_hold |
| offset, sigma of 30 mismatch samples, tt | 1.83 mV | 2 mV | offset |
| input-referred noise with the held gates' kT/C, tt, estimate from .noise | 384 uV | 310 uV (not met) | comparator_noise |
| preamplifier output common mode, ss and ff, both temperatures and supplies | 0.244 to 0.308 V | 0.15 to 0.35 V | comparator_op |

Decision time against overdrive in the chain bench (comparator_overdrive), compare edge to the output crossing half the supply, positive and negative sides within 0.014 ns:

| Overdrive at N | 2 mV | 1 mV | 0.5 mV | 0.3 mV | 0.1 mV |
|---|---|---|---|---|---|
| ss -40 C | 0.400 ns | 0.415 ns | 0.460 ns | 0.497 ns | 0.591 ns |
| ss 105 C | 0.457 ns | 0.485 ns | 0.543 ns | 0.594 ns | 0.719 ns |

Offset is specified at the comparator's node N, where the signal has lost the gain of the stages ahead of it. Referred to the converter input, the stage-6 comparator's offset is several LSB sigma (run F's 1.83 mV against the gain from the input to N of stage 6, read off a schematic ramp at tt run outside CI), so untrimmed dice miss codes, and the converter needs the offset trim that is planned (comparator_trim in signoff/pending).

## Track, hold and chains (run F, schematic)

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| stage gain | 0.803 | 0.810 | 0.789 | 0.78 or more | holdstage |
| settling short of final at the compare edge | 0.029 % | 0.127 % | 0.054 % | 1 % | holdstage |
| follower headroom | 441 mV | 270 mV | 630 mV | 200 mV or more | holdstage |
| signal to replica gain difference, stages 2 to 6 | 0.023 % | 0.158 % | 0.032 % | 0.3 % | chains |
| the same, input changing sign every sample | 0.141 % | 0.223 % | 0.113 % | 0.3 % | chains_alternating |
| late bit's weight error at N of stage 3 | 0.0012 LSB | 0.0070 LSB | 0.0020 LSB | 0.1 LSB | latebit |
| largest voltage across a sampler or bootstrap device, ff -40 C and 105 C | | | 1.60 V, 1.54 V | 1.65 V | sampler |
| threshold spread of stage 6 from its followers and DAC, 20 mismatch samples | 0.151 LSB | | | 0.25 LSB | stage_mismatch |
| their common part, referred to the input, which adds to the comparator's offset | 0.37 LSB | | | 1 LSB | stage_mismatch |

Late step of stage 2, ss and ff at -40 C and 105 C:

| Figure | ss -40 C | ss 105 C | ff -40 C | ff 105 C | Limit |
|---|---|---|---|---|---|
| N of stage 2 at its compare edge against settled | 0.076 LSB | 0.089 LSB | 0.110 LSB | 0.102 LSB | 0.25 LSB |
| preamplifier of comparator 2, referred to N | 0.594 LSB | 0.693 LSB | 0.042 LSB | 0.081 LSB | 0.25 LSB (not met at ss) |
| hold switches open before stage 2's hold gates move | 0.029 ns | 2.30 ns | 0.020 ns | 0.021 ns | 0 or more |
| tie samples with a select out of order | 2 | 3 | 1 | 2 | 0 (not met) |

## Bias, references and wake-up (run F, schematic)

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| bias start-up from PD release | 68.8 ns | 71.0 ns | 72.4 ns | 100 ns | bias |
| largest opened constant-gm loop gain | 0.488 | 0.500 | 0.483 | 0.8 | bias |
| mean bias line current | 5.09 uA | 4.43 uA | 5.84 uA | 2.5 to 10 uA | bias |
| VCMH | 0.174 V | 0.156 V | 0.191 V | 0.146 to 0.2 V | bias |
| VCMC | 0.199 V | 0.179 V | 0.219 V | 0.17 to 0.23 V | bias |
| both VCM levels within 1 % after PD release | 53.8 ns | 72.0 ns | 48.6 ns | 140 ns | bias |
| VCMH and VCMC ripple while converting | 2.61, 0.50 mV | 1.86, 0.36 mV | 3.58, 0.69 mV | bias rows | bias |
| bias and VCM power, awake | 174 uW | | | 200 uW at tt | bias |
| bias leakage in power-down | 15.4 nA | | | 200 nA at tt | bias |
| PD release to a settled code, DC input at a code centre | 41 ns | 41 ns | 33 ns | 200 ns | wake |
| supply current in power-down, clock running, average over 8 to 48 ns after VDDA and VDDD rise, while still falling | 2.58 uA | | | 2 uA at tt (stretch) | sleep |

## Clocks and bit logic (run F, schematic)

The clock generator's intervals are checked at each corner at -40, 27 and 105 C (bench clockgen); the worst of the nine runs of each is given.

| Interval | Worst | Where | Limit |
|---|---|---|---|
| reset non-overlap (gap) | 0.218 ns | ss -40 C | 0.3 ns at most |
| reset opening to its compare edge | 0.023 ns | ff -40 C | 0 or more |
| compare edge to the same stages' resets closing | 0.053 ns | ff -40 C | 0.05 ns or more |
| compare edge to the deadline of bits 1 to 5 | 0.824 ns | ss -40 C | 0.85 ns at most |
| compare edge to the bit-6 deadline | 1.467 ns | ss -40 C | 1.5 ns at most |
| transfer time, reset high | 1.774 ns | ss -40 C | 1.75 ns or more |
| deadline to the late-select enable | 0.025 ns | ff -40 C | 0 or more |
| deadline to 90 % of the late step on N of stage 2 | 0.304 ns | ss -40 C | 0.33 ns at most |
| compare clock falling to its stages holding again | 0.353 ns | ss -40 C | 0.15 ns or more |
| odd hold phase less half a period | -0.016 ns | ff 105 C | within 0.05 ns |

The bit logic (bench bitlogic: a seeded comparator pattern with late decisions on both deadlines) gave no wrong select or output bit at tt, ss or ff.

## Drawn cells

The hold and comparator cells are drawn by layout/hold.tcl and layout/comparator.tcl in Magic from the kit's device generators, with every wire drawn by the script; `make layout` writes build/layout/*.gds and `make plots` the pictures below (generated files). Each cell has a configuration of its own, signoff/hold.toml and signoff/comparator.toml, which runs the kit's KLayout DRC, LVS against the xschem netlist, capacitance extraction and one row on the extracted netlist. Figures from run F.

| Cell | Size | Area | Wiring | DRC | LVS | Row on the extracted cell |
|---|---|---|---|---|---|---|
| hold | 32.3 x 38.6 um | 1244 um2 | 105 fF | 0 errors | match | stage gain 0.726 / 0.736 / 0.706 at tt / ss / ff, against 0.78 (not met) |
| comparator | 19.3 x 73.4 um | 1419 um2 | 200 fF | 0 errors | match | decision at 5 mV, ss 1.08 V: 0.363 to 0.378 ns at -40 C, 0.412 to 0.427 ns at 105 C, against 1 ns |

![hold cell](layout_hold.png) ![comparator cell](layout_comparator.png)

The hold's two 100 fF capacitors of each side form one row A B B A, the switch row turns into itself under a half turn with its two gates exchanged, and each follower sits in its own n-well tied to its source. The comparator's input pair is a common centroid with end dummies in its own well, and the preamplifier and latch halves are mirrored, with p+ rings between the preamplifier and the latch. The design notes "Hold cell layout" and "Comparator layout" give the floorplans and every failure met.

With the shipped layouts of both cells extracted into every stage of both chains, the converter misses DNL at tt, and INL and missing codes at ss and ff and at ss 105 C and ff -40 C, where the same runs on the schematics meet both rows. These are ramp runs made outside CI (140 samples in half-LSB steps at ss and at ff -40 C, 128 samples at ff 105 C, 1/16-LSB steps about code 31 at tt), which no testbench in signoff/adc.toml repeats. The drawn hold's lower stage gain leaves less signal at the late stages, where the stage-6 comparator's systematic offset and decisions of stages 3 to 5 that reach the deadline latch too late move thresholds. comparator_op and comparator_overdrive cannot run on the extracted comparator, because they probe devices by their schematic names. The converter's testbenches therefore keep the schematics, and slice_extracted_ramp in signoff/pending lists the misses.

## Crossings

Each block's shortest bench also ran once outside CI at ss 105 C, ff -40 C, ff 1.08 V 105 C and with the passives crossed against the transistors; the design note "Crossings of the corners" has the runs and their commands. Two rows miss there and are listed in signoff/pending: stage_gain is 0.774 at ss with best-case passives, and the bias leakage in power-down reaches 2.1 to 2.5 uA at ff 105 C.

## Simulation cost (run F)

Processor seconds of every bench, summed over its runs at each corner, as printed by `python3 benches/cost.py build/signoff/adc` after run F. Each plain deck reports ngspice's analysis time; the runners of the whole converter and of the offset search report the processor time of their ngspice children. The last column is the bench's time-out in signoff/adc.toml.

| Bench | Runs | tt (s) | ss (s) | ff (s) | All (s) | minutes |
|---|---|---|---|---|---|---|
| ramp | 3 | 3309 | 4352 | 3099 | 10760 | 120 |
| wake | 3 | 1169 | 1650 | 1138 | 3957 | 120 |
| latebit | 3 | 387 | 387 | 367 | 1141 | 30 |
| latestep | 4 | | 607 | 477 | 1084 | 30 |
| bitlogic | 3 | 268 | 363 | 271 | 902 | 15 |
| dynamic | 1 | 857 | | | 857 | 90 |
| chains | 3 | 176 | 175 | 165 | 516 | 20 |
| tie | 2 | 202 | 310 | | 512 | 25 |
| bias | 3 | 161 | 161 | 146 | 468 | 20 |
| chains_alternating | 3 | 162 | 153 | 143 | 457 | 20 |
| clockgen | 9 | 92 | 105 | 85 | 281 | 5 |
| offset | 30 | 148 | | | 148 | 3 |
| stage_mismatch | 20 | 124 | | | 124 | 2 |
| holdstage | 3 | 29 | 33 | 26 | 87 | 5 |
| sleep | 1 | 70 | | | 70 | 10 |
| comparator_hold | 4 | | 15 | 14 | 30 | 3 |
| comparator_overdrive | 2 | | 13 | | 13 | 2 |
| comparator | 2 | | 3 | | 3 | 2 |
| comparator_op | 8 | | 1 | 2 | 3 | 1 |
| sampler | 2 | | | 2 | 2 | 2 |
| comparator_noise | 1 | | | | 0 | 1 |
| all | | | | | 21415 | |

Run F took 2,244 s (37 minutes) on 8 cores from the clone to its last line, the two drawn cells' configurations included (about 30 s), within the aim of 45 minutes. Its 21,415 s of processor time would take about 90 minutes on 4 cores. One converted sample of the ramp costs 12.9 s of processor time at tt, 17.0 s at ss and 12.1 s at ff, pre-roll included, and the sine record 13.4 s at tt. A whole sign-off run with the extracted slice (hold with 175 fF a side, a layout that is not shipped), beside other simulations, took 19.0 s a ramp sample at tt and 18.8 s at ff.

## Open items

Rows not met and parts not built yet are listed with their figures in signoff/pending, which CI prints.
