# sap_adc datasheet

sap_adc is a 6-bit, 250 MS/s successive-approximation pipelined converter in IHP SG13G2, built on the 1.2 V MOS devices for the eye monitor of a PAM4 receiver. Six track-and-hold stages pass each sample down an analog shift register, one stage per clock phase. Every stage owns one comparator and one capacitor DAC, and the DAC of stage k is set by the k - 1 bits already decided. A replica chain of the same cells, clocked alike and fed the reference, drives every DAC, so each threshold has the same gain as the sample it is compared with.

Every figure below comes from the schematic: xschem netlists of the leaf cells with junction areas and estimated wire loads, and SPICE above them, simulated in ngspice 45 with the kit's PSP models. Nothing is drawn or extracted yet. The figures are from the run `signoff run signoff/adc.toml` of 21 December 2026, in CI on a clean clone, of the circuits and benches that this datasheet describes; the bench and corner of each figure are named.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V, analog and digital, one ground |
| INP, INN | input | 0.5 V peak-to-peak differential, common mode 0.5 to 0.7 V |
| REFP, REFN | input | REFP - REFN = 0.25 V, common mode 0.6 V, constant |
| CLK | input | 250 MHz, CMOS levels on VDDD |
| PD | input | high for power-down, asynchronous |
| DOUT[5:0] | output | offset binary, DOUT[5] is stage 1's bit, four cycles of latency |
| READY | output | tied low until the wake-up sequencer is built |

## Corners

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss | slow | 1.08 V | -40 C | worst case |
| ff | fast | 1.32 V | 105 C | best case |

Rows marked with a temperature sweep also run the named corner at -40 C and 105 C.

## Conversion

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| DNL, 256-sample ramp | 0.50 LSB | | | 0.5 LSB at tt | ramp |
| INL, endpoint fit | 0.25 LSB | 7.88 LSB | 0.25 LSB | 1 LSB | ramp |
| missing codes | 0 | 45 | 0 | 0 | ramp |
| largest code error on the ramp | 1 LSB | 10 LSB | 1 LSB | 1 LSB | ramp |
| largest code error, 123 MHz sine | 2 LSB | | | 1 LSB at tt | dynamic |
| aperture delay, fitted to the sine | 0.47 ns | | | 0 to 0.5 ns | dynamic |
| power, converting the sine | 6.57 mW | | | 7 mW at tt | dynamic |

The ramp has 256 samples at half steps, (n + 1/2) FS/256, in four chunks of 64 with 20 samples of pre-roll. Codes are read half a period after each rising CLK edge, four cycles after their sample. The DNL and INL of the typical ramp are plotted in linearity_tt.png. The slow corner does not convert yet: its followers settle 3.0 % short and the bias starts in 132 ns, so the first codes of every chunk are wrong and the thresholds move by several LSB. The sine record comes out 5.2 % small, because each hold clamp lets a fraction of the next sample into its follower gate, which the design note on the amplitude loss near Nyquist describes.

![DNL and INL of the 256-sample ramp at tt](linearity_tt.png)

## Comparator

| Figure | Value | Limit | Bench |
|---|---|---|---|
| decision at 5 mV overdrive, ss, -40 C and 105 C | 0.71 ns, 0.68 ns | 1 ns | comparator |
| offset, sigma of 30 mismatch samples, tt | 1.58 mV | 2 mV | offset |
| input-referred noise, tt, estimate from .noise | 230 uV | 100 uV | comparator_noise |
| preamplifier output common mode, ss and ff, both temperatures and supplies | 0.245 to 0.311 V | 0.15 to 0.35 V | comparator_op |

Offset is specified at the comparator's node N. Referred to the converter input, the stage-6 comparator's offset is about 1.3 LSB sigma, so the converter needs the offset trim that is planned.

## Track, hold and chains

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| stage gain | 0.807 | 0.822 | 0.791 | 0.78 or more | holdstage |
| settling short of final at the compare edge | 0.36 % | 3.03 % | 0.03 % | 1 % | holdstage |
| follower headroom | 426 mV | 285 mV | 582 mV | 200 mV or more | holdstage |
| signal to replica gain difference, stages 2 to 6 | 0.21 % | 1.82 % | 0.03 % | 0.3 % | chains |
| the same, input changing sign every sample | 2.95 % | 18.4 % | 0.53 % | 0.3 % | chains_alternating |
| largest voltage across a sampler or bootstrap device, ff, -40 C | 1.59 V | | | 1.65 V | sampler |

## Bias, references and wake-up

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| bias start-up from PD release | 78 ns | 132 ns | 58 ns | 100 ns | bias |
| largest opened constant-gm loop gain | 0.51 | 0.53 | 0.50 | 0.8 | bias |
| mean bias line current | 5.09 uA | 2.68 uA | 8.09 uA | 2.5 to 10 uA | bias |
| VCMH | 0.174 V | 0.157 V | 0.192 V | 0.146 to 0.2 V | bias |
| VCMC | 0.205 V | 0.185 V | 0.226 V | 0.17 to 0.23 V | bias |
| both VCM levels within 1 % after PD release | 278 ns | 221 ns | 278 ns | 140 ns | bias |
| bias and VCM power, awake | 325 uW | | | 200 uW at tt | bias |
| PD release to a settled code, DC input at a code centre | 37 ns | 69 ns | 25 ns | 200 ns | wake |
| supply current in power-down, clock running | 5.83 uA | | | 2 uA at tt (stretch) | sleep |

## Clocks

The clock generator's intervals are checked at each corner and at -40, 27 and 105 C (bench clockgen). The reset non-overlap is 0.39 to 0.92 ns against a budget of 0.6 ns, which the slow corner and tt at 105 C exceed. The compare edge leads the reset closing by 0.35 ns or more, and every late-bit select is enabled at least 0.058 ns after its deadline latch closes.

## Simulation cost

One converted cycle of the whole converter costs 17.7 s of one thread at tt, 27.9 s at ss and 18.8 s at ff when it runs alone (60 ns runs, see the design note on simulation cost), and 5 to 18 % more while every chunk of every corner runs at once. A whole CI run in a clean clone took 83 minutes on 8 cores, 4,835 s of it for the specification's simulations and 142 s for the planted faults. The ramp cost 25 s of processor time per converted sample at tt and ff and 36 s at ss, pre-roll included. CI aims at 30 minutes, which this misses.

## Open items

Rows not met and parts not built yet are listed with their figures in signoff/pending, which CI prints.
