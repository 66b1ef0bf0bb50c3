# Amplitude loss near Nyquist

The dynamic testbench (128 samples of a 123 MHz full-scale sine at tt, schematic) returned codes whose best-fitting line against the input has a slope of 0.915, with the hold clamps as first drawn (3 um, signoff run of 21 December 2026). Against the ideal quantizer at the fitted aperture delay the largest code error was 3 LSB, and the errors grew with the distance from mid-scale: code 60 for 63 and code 3 for 0. The 256-sample ramp at tt, whose consecutive samples differ by a quarter of an LSB, meets its rows. The loss therefore depends on the order of the samples.

## Cause

While stage k resets, its follower gate G is held at VCMH by the clamp switch, and stage k - 1 is already settling on the next sample, which reaches G through the hold capacitor. The clamp carries that current, so G sits off VCMH by the clamp's resistance times 100 fF times the slope of the previous follower output. The error is proportional to the next sample and is still present when stage k + 1 compares and when stage k lets go of G. Stage k + 1 therefore holds its own sample less a small fraction of the next one. The replica chain carries the same error, but its next sample equals its present one, so on a ramp the two chains keep the same gain. When the input changes sign from one sample to the next the fraction adds instead of cancelling, and the signal falls behind the replica by about 1.3 % per stage. Stage 1 shows the same effect through the input slope while it tracks (10 mV at its output at 123 MHz).

Two hand-written decks of the whole converter (tt, schematic) gave the same gain from stage 1 to stage 2 for the signal and the replica with a staircase of same-sign samples (0.813 and 0.815), and 0.805 against 0.815 with the same samples alternating in sign. The samples were held flat while the sampler tracked, so the input slope played no part.

## Measurements

The chains testbench, changed so that its input alternates between plus and minus full scale every sample, shows the loss at stage 6 in under three minutes. With a constant input the same circuit is within 0.2 % of the replica at every stage. Each line below is one hand-written run of that deck at tt (schematic), with the change named, and gives the signal's shortfall against the replica at stage 6 as the mean over five samples.

| Change | Signal short of the replica at stage 6 | Chain gain, stage 6 over stage 1, constant input |
|---|---|---|
| 3 um clamps, as first drawn | 6.8 % | 0.360 |
| 6 um clamps, one finger | 3.7 % | 0.318 |
| 6 um clamps, two fingers around one drain | 3.8 % | 0.341 |
| 12 um clamps, four fingers | 2.6 % | 0.294 |
| 2 um clamps and a 4 um switch between the two gates | 2.6 % | 0.317 |
| 1 um clamps and an 8 um switch between the two gates | 1.9 % | 0.281 |
| ideal 10 ohm switch in place of each clamp | 1.2 % | 0.404 |
| 3 um clamps, follower current 1.5 times | 5.5 % | not run |
| 3 um clamps, plate short of the sampler 0.42 ns later | 7.8 % | not run |
| 3 um clamps, holds of stages 2 to 6 released 0.3 ns later | 3.4 % | not run |
| 6 um two-finger clamps, holds released 0.3 ns later | 2.1 % | not run |

The loss follows the clamp resistance, with a floor of about 1.2 % that an ideal clamp leaves. More follower current helps little, and every wider switch costs stage gain through its junction and overlap on G. Releasing the holds later gives the stage ahead more time to settle on the next sample before G is let go.

## Attempts

Attempt 1 added a 6 um NMOS across the two hold gates of stage 1 alone, closed with the reset. It cut the slope error of stage 1 by five, lowered that stage's gain from 0.80 to 0.77, and left the dynamic record 7.5 % small with a 3 LSB error (signoff sim at tt on a copy, schematic). It was not kept.

Attempt 2 draws each clamp as 6 um in two fingers around one drain, which halves its resistance for the same drain junction on G. The dynamic testbench (signoff sim at tt, schematic, 21 December 2026) then gives a slope of 0.948 and a largest code error of 2 LSB, with the aperture delay fitted at 0.47 ns. The stage gain falls to 0.807 at tt, 0.822 at ss and 0.791 at ff (holdstage testbench, schematic). The larger clamps also load VCMH more, so in the CI run of 21 December 2026 both VCM levels settled within 1 % in 278 ns at tt instead of 173 ns, and the bias started in 132 ns at ss instead of 104 ns; both rows were already open. This change is kept.

Attempt 3 released the holds of stages 2 to 6 later, a delay cell after the phase edge and before the other parity's reset closes, while stage 1, the sampler and the compare clocks keep their edges. In the clock generator this opens the even reset and a new late odd reset (for stages 3 and 5) from a tap of the gap's delay chain, which the clockgen testbench (at tt, on a copy) put 0.33 ns before the other reset closes. The compare edge then comes before the next stage lets go, so the comparator's kickback on the follower must be shown not to reach the held sample, and the rows on the edge order (clock_compare_lead, clock_phase_skew) must be restated for the new order. On a copy with this change (signoff sim of the dynamic testbench at tt, schematic, 21 December 2026) the record kept its amplitude (slope 0.999) and the aperture delay fitted at 0.36 ns, but the largest code error stayed at 2 LSB. The remaining errors sit at the thresholds of stages 1 and 2 (codes 32 for 30.0 and 31 for 34.0, 15 for 17.4 and 47 for 49.9), with the sign of the input slope, which is the tracking error of stage 1 described above. The ramp at tt on the same copy gave a DNL of 0.75 LSB, an INL of 0.66 LSB and one missing code, against 0.50, 0.25 and none without it, so the change was not kept. A held sample that now takes up part of the comparator's kickback would explain this, but it was not checked. The next step is to find what the later release lets into the ramp, then to combine the release with a stronger clamp on stage 1 alone, such as the gate-to-gate switch of attempt 1.

The alternating input is now the chains_alternating testbench, whose row replica_gain_alternating holds the largest signal-to-replica difference of stages 2 to 6 to the same 0.3 % as the constant input's row. With the two-finger clamps it reads 2.95 % at tt (signoff sim, schematic) and stays open with conversion_nyquist, whose figure is 2 LSB after three recorded attempts.
