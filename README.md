# sap_adc: 6-bit 250 MS/s successive-approximation pipelined ADC

sap_adc is a hard macro in IHP SG13G2 (1.2 V MOS) for the eye monitor of a PAM4 receiver. It converts a
0.5 V peak-to-peak differential input at 250 MS/s into six offset-binary bits, four clock cycles after the
sample. There is no SAR controller: six track-and-hold stages pass each sample down an analog shift
register, one stage per clock phase, and every stage owns one comparator and one capacitor DAC. A replica
chain of the same cells carries the bench reference, so every DAC threshold has passed through the same
switches, capacitors and followers as the sample and shares its gain.

```
 INP/INN -> [sampler] -> [hold 1] -> [hold 2] -> ... -> [hold 6]      signal chain
                            |  \         |  \               |  \
                            |  cmp 1     |  cmp 2 <- DAC 2  |  cmp 6 <- DAC 6
                            |            |           ^      |           ^
 REFP/REFN -> [sampler] -> [hold 1] -> [hold 2] ----'  ...-> [hold 6] --'  replica chain
 bits:  cmp k -> deadline latch -> DAC k+1, bit pipeline -> DAC k+2 .. 6, output register -> DOUT
 CLK -> PD gate -> clock generator        PD -> synchroniser, bias, VCM
```

## Results

| Figure | Value | Limit | Run |
|---|---|---|---|
| DNL, 256-sample ramp, tt | 0.50 LSB | 0.5 LSB | ramp, tt |
| INL, tt / ss / ff | 0.25 / 7.88 / 0.25 LSB | 1 LSB | ramp, each corner |
| missing codes, tt / ss / ff | 0 / 45 / 0 | 0 | ramp, each corner |
| code error, 123 MHz sine, tt | 2 LSB | 1 LSB | dynamic, tt |
| aperture delay, tt | 0.47 ns | 0 to 0.5 ns | dynamic, tt |
| power at 250 MS/s, tt | 6.57 mW | 7 mW | dynamic, tt |
| comparator decision at 5 mV, ss, -40 C | 0.71 ns | 1 ns | comparator, ss |
| comparator offset sigma, 30 samples, tt | 1.58 mV | 2 mV | offset, tt |
| PD release to settled code, tt / ss / ff | 37 / 69 / 25 ns | 200 ns | wake, each corner |
| power-down current, tt | 5.83 uA | 2 uA (stretch) | sleep, tt |

Every figure is from the schematic (xschem netlists of the leaf cells with junction areas and estimated wire
loads, SPICE above them) simulated in ngspice 45 with the kit's PSP models; nothing is drawn or extracted
yet. The figures come from the run `signoff run signoff/adc.toml` of 21 December 2026, in CI on a clean
clone, of the circuits and benches in this revision. The slow corner does not convert yet and the sine record comes out 5.2 % small. doc/datasheet.md has the full set, and signoff/pending, which CI prints, lists the rows not met
and the parts not built yet.

A whole CI run (`.ci/run` in a clean clone, 8 cores, nothing else running) took 83 minutes: 4,835 s for
the specification's simulations and 142 s for the planted faults. CI aims at 30 minutes, which this misses.
The processor time per converted sample of the ramp was 25 s at tt and ff and 36 s at ss, with every
chunk of every corner running at once.

## Sign-off

The project is judged by `signoff`, a sign-off tool installed on the build machine (`signoff help` explains
it). CI runs `signoff run signoff/adc.toml` on the whole configuration, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Use

Set-up, in a clone on a machine with ngspice, xschem, signoff and the IHP SG13G2 kit under $PDK_ROOT:

    make setup        # Python environment in build/venv (numpy, pytest, matplotlib)
    make netlists     # xschem netlists of the leaf cells into build/xschem

The main job, the 256-sample ramp at the typical corner with its DNL and INL plot (doc/linearity_tt.png):

    make ramp

The tests (pytest of the measurements, then the whole sign-off, then the open items):

    make check

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf xschem schematics: sampler, bootstrap, hold, dacbit, comparator, bias, vcm |
| netlist/ | SPICE above the leaves: front end, stages, clock input and generator, bit logic, top sap_adc |
| benches/ | ngspice testbenches and the whole-converter runner |
| measure/ | Python measurements with their pytest tests |
| signoff/ | adc.toml, the locked limits adc.limits.toml, pending |
| doc/ | datasheet, design review table, design notes, plots |
| tests/ | cases/ (inputs written here) and faults/ (planted test bugs) |
