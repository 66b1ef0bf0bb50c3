# Crossings of the corners

CI runs every row at tt, at ss (1.08 V, -40 C, worst-case passives) and at ff (1.32 V, 105 C, best-case passives), and the rows with a temperature list at both ends. Each block's shortest bench was also run once outside CI at the crossings that the specification's ranges allow: ss at 105 C, ff at -40 C, ff at 1.08 V and 105 C, and the passives crossed against the transistors (ss with best-case passives, ff with worst-case passives). The runs used a scratch configuration that includes signoff/adc.toml and adds the two crossed corners, with `signoff sim CONFIG BENCH --corner ...` and `--at temp=...` or `--at vdd=1.08` (and vddd where the deck uses it), on the schematic, 21 December 2026.

| Block, bench | ss 105 C | ff -40 C | ff 1.08 V 105 C | ss, best-case passives | ff, worst-case passives |
|---|---|---|---|---|---|
| comparator, decision at 5 mV | 0.408 ns | 0.162 ns | 0.262 ns | 0.353 ns at -40 C | 0.194 ns at 105 C |
| hold stage, stage_gain | 0.817 | 0.783 | 0.782 | **0.774** (row 0.78) | 0.818 |
| hold stage, stage_settling | 0.58 % | 0.0004 % | 0.13 % | 0.07 % | 0.18 % |
| hold stage, follower_headroom | 348 mV | 534 mV | 427 mV | 246 mV | 652 mV |
| sampler, bootstrap_stress | 1.33 V | 1.60 V | 1.31 V | 1.39 V at -40 C | 1.61 V at -40 C |
| bias, bias_startup | 92 ns | 51 ns | 72 ns | 55 ns | 88 ns |
| bias, bias_line_current | 3.50 uA | 8.09 uA | 5.46 uA | 6.93 uA | 3.86 uA |
| bias, vcm_settle | 78 ns | 53 ns | 54 ns | 57 ns | 71 ns |
| bias, bias_pd_leakage | 65 nA | 6 nA | **2.1 uA** | 0.07 nA | **2.5 uA** |
| bias, bias_power | 114 uW | **283 uW** | 165 uW | 196 uW | 163 uW |

Two rows are missed at a crossing. stage_gain falls to 0.774 at ss with best-case passives, because the smaller MIM capacitance lowers the hold capacitor's share of G, and it is listed in signoff/pending. bias_pd_leakage, a row held at 27 C like the specification's power-down current, reaches 2.1 to 2.5 uA at ff and 105 C through the off pass switches of the VCM helper dividers, and it is listed too. bias_power is a row at tt alone, and its 283 uW at ff -40 C is the larger line current of that corner.

## Clock generator and bit logic

The clock rows already run every corner at -40, 27 and 105 C in CI, which covers ss 105 C and ff -40 C. The clockgen and bitlogic testbenches, which run on VDDD alone, were also run at ff with VDDD at 1.08 V (`--corner ff --at vddd=1.08`, three temperatures for clockgen) and at the two crossed-passive corners (`--corner ff_wcs`, `--corner ss_bcs`), after the bit-6 delay was lengthened (design note "Bit-6 decision lost after the clock drivers were resized"), on 21 December 2026. Every clock row was met, and the bit logic gave no wrong bit:

| Row | ff, VDDD 1.08 V | ff, worst-case passives | ss, best-case passives | Limit |
|---|---|---|---|---|
| clock_gap | 0.140 ns | 0.101 ns | 0.217 ns | 0.3 ns at most |
| clock_hold_before_reset | 0.081 ns | 0.054 ns | 0.122 ns | 0.05 ns or more |
| clock_deadline | 0.555 ns | 0.397 ns | 0.818 ns | 0.85 ns at most |
| clock_deadline_last | 0.973 ns | 0.691 ns | 1.464 ns | 1.5 ns at most |
| clock_transfer | 1.844 ns | 1.884 ns | 1.774 ns | 1.75 ns or more |
| clock_late_step | 0.197 ns | 0.138 ns | 0.301 ns | 0.33 ns at most |
| clock_compare_before_hold | 0.902 ns | 1.216 ns | 0.353 ns | 0.15 ns or more |
| logic_errors | 0 | 0 | 0 | 0 |

The smallest margins of the other clock rows at these crossings were 0.020 ns (clock_late_after_deadline, ff worst-case passives, -40 C), 0.023 ns (clock_compare_lead) and 0.005 ns (clock_node_reset_lead), as at ff -40 C in CI.
