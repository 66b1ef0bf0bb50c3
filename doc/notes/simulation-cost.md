# Cost of the whole-converter runs

The first CI run of the converter did not finish within its two hours. signoff starts each bench run with OMP_NUM_THREADS=1 and runs up to one bench run per core, and the conversion runner took that variable as its own limit, so the four chunks of each ramp ran one after another: 372 cycles in a row at each corner, about 2.9 hours at ss. The sine record ran as one deck of 256 samples and 29 cycles of pre-roll and tail.

The runner now starts every chunk at once, each a single-thread ngspice process in a folder of its own, and the sine record is split into chunks like the ramp. The sine record has 128 samples (63 input cycles, 123 MHz), which visits 128 distinct phases of the input. The tail after the last word is one cycle instead of five.

One thread of this machine (8 cores, 2.0 GHz Xeon) costs the following per simulated cycle of the whole converter, from 60 ns hand-written decks of the schematic that include the wake (gear integration, reltol 1e-3).

| Corner | Seconds per cycle |
|---|---|
| tt, 1.2 V, 27 C | 17.7 |
| ss, 1.08 V, -40 C | 27.9 |
| ff, 1.32 V, 105 C | 18.8 |

Eight such runs side by side cost 1.01 to 1.05 times as much each, so the machine's cores are shared without loss. About 86 % of the time is spent evaluating the PSP devices; the converter has 1,572 transistors, of which 1,020 are in the kit's logic cells. Trapezoidal integration saved 16 to 20 % but is not used, because the kit's MOS models stop on small time steps more often with it.

In a whole CI run in a clean clone, with every chunk of every corner running at once, the ramp bench measured 20.8 s per cycle at tt, 29.2 s at ss and 21.4 s at ff, and the run took 92 minutes, against the two hours that CI allows and the 30 minutes that it aims at. A later whole run of the same kind, after the hold clamps were widened and the chains_alternating bench added (21 December 2026), measured 18.2 s per cycle at tt, 26.0 s at ss and 18.4 s at ff and took 83 minutes: 4,835 s for the specification's simulations and 142 s for the planted faults. The long pole is the ramp at ss, whose chunks each take about 40 minutes of processor time. A start from an operating point with PD low would save most of the 20-cycle pre-roll of each chunk, but ngspice reaches that point only by its transient fallback, in 150 s at tt.
