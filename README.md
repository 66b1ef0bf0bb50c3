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
| DNL, 256-sample ramp, tt | 0.25 LSB | 0.5 LSB | run F, ramp, tt |
| INL, tt / ss / ff | 0.25 / 0.44 / 0.25 LSB | 1 LSB | run F, ramp, each corner |
| missing codes, tt / ss / ff | 0 / 0 / 0 | 0 | run F, ramp, each corner |
| code error, 121 MHz sine, tt | 1 LSB | 1 LSB | run F, dynamic, tt |
| aperture delay, tt | 0.465 ns | 0 to 0.5 ns | run F, dynamic, tt |
| power at 250 MS/s, tt | 6.70 mW | 7 mW | run F, dynamic, tt |
| comparator decision at 5 mV, ss, -40 C / 105 C, schematic | 0.363 / 0.407 ns | 1 ns | run F, comparator |
| the same, extracted comparator | 0.378 / 0.427 ns | 1 ns | run F, comparator configuration |
| hold stage gain, extracted hold, tt / ff | 0.726 / 0.706 | 0.78 (not met) | run F, hold configuration |
| comparator offset sigma, 30 samples, tt | 1.83 mV | 2 mV | run F, offset |
| PD release to settled code, tt / ss / ff | 41 / 41 / 33 ns | 200 ns | run F, wake |
| power-down current, tt, average over 8 to 48 ns after the supplies rise, while still falling | 2.58 uA | 2 uA (stretch) | run F, sleep |

Every figure of the converter is from the schematic (xschem netlists of the leaf cells with junction areas
and estimated wire loads, SPICE above them) simulated in ngspice 45 with the kit's PSP models. The hold and
comparator cells are drawn in Magic, pass the kit's DRC and LVS, and their own rows run on their extracted
layouts (the decision row above; the hold's stage gain of 0.706 at ff, extracted, is not met yet). The
shipped layouts of both cells, extracted into every stage of both chains, miss DNL at tt, and INL and missing
codes at ss and ff and at ss 105 C and ff -40 C in ramp runs made outside CI, so the converter's testbenches
keep the schematics for now (doc/datasheet.md, section Drawn cells). Run F is the CI run (`.ci/run`) of 22 December
2026 on a clean clone of this revision, with an empty HOME, on 8 cores; it ended SIGNOFF OPEN. doc/datasheet.md
has the full set, and signoff/pending, which CI prints, lists the rows not met and the parts not built yet.

Run F took 37 minutes (2,244 s) on 8 cores, within the aim of 45, the drawn cells' configurations and the
three planted faults included. Its 21,415 s of processor time would take about 90 minutes on 4 cores. The
ramp and the wake-up runs are 69 % of the processor time, and one converted sample of the ramp costs 12 to
17 s of processor time, pre-roll included; the datasheet's cost table has every bench.

## Sign-off

The project is judged by `signoff`, a sign-off tool installed on the build machine (`signoff help` explains
it). CI runs `signoff run` on each configuration: signoff/hold.toml and signoff/comparator.toml judge the
drawn cells (DRC, LVS, extraction and one row each), and signoff/adc.toml the whole converter. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Use

On a machine with ngspice, xschem, Magic, signoff and the IHP SG13G2 kit under $PDK_ROOT, two commands do
everything; each sets up what it needs (the Python environment in build/venv, the xschem netlists in
build/xschem and the layouts in build/layout) on a fresh clone.

The main job, the 256-sample ramp at the typical corner with its DNL and INL plot, written to
build/linearity_tt.png (four chunks of about 830 s of processor time each in run F, so about 14 minutes
with four free cores):

    make ramp

It succeeds whatever rows of the ramp bench are still open, as long as the ramp's codes were written.
The tests (pytest of the measurements, then the whole sign-off, then the open items):

    make check

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf xschem schematics: sampler, bootstrap, hold, dacbit, comparator, bias, vcm |
| layout/ | Magic Tcl scripts of the drawn cells (hold, comparator), their shared drawing steps and the picture script |
| netlist/ | SPICE above the leaves: front end, stages, clock input and generator, bit logic, top sap_adc |
| benches/ | ngspice testbenches and the whole-converter runner |
| measure/ | Python measurements with their pytest tests |
| signoff/ | adc.toml, the locked limits adc.limits.toml, hold.toml and comparator.toml of the drawn cells, pending |
| doc/ | datasheet, design review table, design notes, plots |
| tests/ | cases/ (inputs written here) and faults/ (planted test bugs) |
