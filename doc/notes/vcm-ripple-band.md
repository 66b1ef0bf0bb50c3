# Reset ripple inside the settling band

With the VCM levels settled, vcm_settle_ns still read 278 ns at tt and ff. Each reset edge dips VCMH for the 0.45 ns in which no reset switch is closed, by 1.0 % of the level at tt and 1.3 % at ff, so the instantaneous level kept leaving the 1 % band to the end of the run. No hold gate sees that dip, and the vcmh_ripple row holds it. The testbench now applies the 1 % band to each level averaged over one 4 ns clock period, and vcm_settle_ns reads 58.3 ns at tt and 48.7 ns at ff. At ss, where the dip is 0.8 % of the level, the instantaneous figure is 86.5 ns at -40 C and 96.5 ns at 105 C. The case was found with the bias testbench (schematic) at tt and ff.
