# VCM levels with the hold cells as load

With the hold cells in the bias testbench in place of kit-device loads, neither VCM level met its ripple and settling rows. At tt, vcmh showed 2.0 mV of switching ripple (2.6 mV at ff) and a wake bump that left vcm_settle_ns at 234 ns (250 ns at ss), and the settled vcmh sat 7 mV above the divider level at tt (16 mV at ss). With kit-device loads built to the stated interface (1 um reset switches), the same cells gave 0.4 to 0.75 mV of ripple and settled within 10 to 80 ns.

There are two causes. The hold reset switches are 3 um wide, so each edge moves about three times the channel charge that the decoupling was sized for. At wake each follower output rises by about 0.6 V. Its gate is on vcmh through a closed reset switch, or joins it at the next reset, so the follower's gate capacitance pushes roughly 1 pC into vcmh (a 40 mV bump at ss), which the divider (7 kohm on 34 pF) removes with a 240 ns time constant.

A timed helper divider, six times lower in resistance and switched on for the first 140 ns after release, was tried. Its two NMOS switches carried the same current at different densities, so its ratio was off and it pulled both levels 6 to 8 % low, and it was removed. The fix is still open. Meeting 1 mV with 3 um switches needs about 90 pF on vcmh, and meeting 1 % within 140 ns against the follower charge needs a source below 1 kohm (about 200 uA in a divider) or a buffer. These are choices for the chain as a whole (reset switch width, decoupling area, a buffer), and the ripple row would be met with the specified 1 um switches. The runs were the bias testbench at tt, ss and ff with the hold and comparator cells.

The helper that is now in the vcm cell avoids that error. It is 16 copies of its main divider, switch included, so it has the same ratio, and its tap joins the level through a pass switch that carries no DC current once the level has settled. It is described in Bias and VCM cells, section Wake.
