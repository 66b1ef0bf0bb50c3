# Cost of the whole-converter runs

Processor time, not wall time, is the budget of CI, because a later machine may have fewer cores. Every bench prints its own: each plain deck ends with ngspice's rusage, whose analysis time is the processor time of the run, and the runners of the whole converter (benches/convert.py) and of the offset search (measure/offset.py) print the processor seconds of their ngspice children as cpu_seconds. benches/cost.py gathers these from a signoff output folder into the table of the datasheet.

## Whole-converter runs

The ramp, the sine record and the tie cases run through benches/convert.py. Each record is split into chunks, and every chunk is a single-thread ngspice process in a folder of its own, all started at once. Each chunk starts awake (see the note on the operating point): the bias and vcm cells' operating point is found first, in the same run, and set by .ic with the held nodes at their reset levels. Three samples of pre-roll then precede the first measured one, where the first converter needed twenty to wake up. A chunk of 64 ramp samples simulates 72 cycles, against 89 before, and the tie cases 18 cycles against 39. The sine record has 64 samples of 31 input cycles (121.1 MHz), which still visits 64 distinct phases of the input, in two chunks.

One thread of this machine (8 cores, 2.0 GHz Xeon) costs the following per simulated cycle of the whole converter on the schematic (gear integration, reltol 1e-3), in runs of this revision with other simulations beside them.

| Run | Corner | Seconds per cycle |
|---|---|---|
| tie bench, 18 cycles | tt | 17.2 |
| tie bench, 18 cycles | ss | 28.6 |

In the CI run of 21 December 2026 on a clean clone (the datasheet's cost table), with every chunk of every corner running at once, a ramp cycle cost 13.3 s at tt, 17.2 s at ss and 12.4 s at ff, and the sine record 12.7 s at tt. Processor time itself grows with the load: a whole sign-off run of the same circuits on the work tree, beside other simulations, cost 18.9, 23.0 and 17.9 s a ramp cycle, and the two ss runs of the late-step testbench cost 809 s there and 388 s alone.

About 86 % of the time is spent evaluating the PSP devices, and 1,040 of the converter's transistors are in the kit's logic cells.

## Ramp source and step ceiling

The ramp's input is linear in time. A PWL source with eight corners a cycle puts a breakpoint every 0.5 ns, and ngspice cuts its step at each. Three runs of the same chunk (samples 192 to 255 at tt, schematic, 72 cycles each, side by side on 21 December 2026) compared the source and the 50 ps step ceiling:

| Source | Step ceiling | Processor seconds | Codes that differ from the first run |
|---|---|---|---|
| eight corners a cycle | 50 ps | 1003 | |
| two end points | 50 ps | 952 | 5 of 64 |
| two end points | 100 ps | 945 | 5 of 64 |

The two-point source saves 5 %, but five codes at transitions (samples 192, 213, 229, 245 and 253) moved by one, which shows that the ramp's codes near a transition depend on the time steps at reltol 1e-3. Only a change that leaves every code of the chunk unchanged is taken, so the ramp keeps eight corners a cycle and the 50 ps ceiling.
