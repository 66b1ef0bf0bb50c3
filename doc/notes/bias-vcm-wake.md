# Slow wake of the VCM dividers

Without help, a divider within the power budget settles far too slowly: about 7 kohm of Thevenin resistance on 30 pF of decoupling is a 210 ns time constant. Each level is therefore kicked to its value at release by a MIM capacitor from pdb, the inverted power-down, in the same ratio as the divider. With the kick sized for the cell's own capacitors only, the odd stages' hold gates, which float near 0 V in power-down, joined vcmh at the first reset and pulled it 13 mV (8 %) low, and vcm_settle_ns was 294 ns at tt. The kick capacitors now include the whole switched load (5.2 pF on vcmh, 2 pF on vcmc). The case was found with the bias testbench at tt.
