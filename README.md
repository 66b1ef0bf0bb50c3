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

RESULTS_TABLE

Every figure comes from the schematic (xschem netlists of the leaf cells with junction areas and estimated
wire loads, SPICE above them) simulated in ngspice 45 with the kit's PSP models; nothing is drawn or
extracted yet. The run that made each figure is named in the table; the datasheet (doc/datasheet.md) has
the full set and the conditions. Rows that are not met yet, and parts not built yet, are listed in
signoff/pending, which CI prints.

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
