# Slow start-up through vn

The start-up device first injected current from vpg into vn. vn rose to 0.34 V within 5 ns, but the diode on vn sank nearly all of the injected current, so vpg fell by only about 7 mV/ns and the core took 30 ns at ss, 1.08 V and -40 C to turn on. The start-up device now pulls vpg straight to VSS through a series device gated by pdb, and x is preset high during power-down so that the pull starts with the release. At that corner vn now comes within 1 % of its final value about 15 ns after the release, where it took about 50 ns before. The case was found with transients of the core with three loaded lines at tt, ss and ff.
