# Latch devices in the offset

The first cut (latch input pair 4/0.2 um, cross-coupled PMOS 2/0.13 um and NMOS 1/0.13 um, gain 4.5) gave an offset sigma of 2.17 mV over the 30 samples of the offset testbench at tt, against 2 mV. To find the share of each device, its gate was shifted by 5 mV and the offset search repeated with nominal models at tt, and the change was multiplied by the kit's mismatch for that device. The input pair gave 1.17 mV, the latch input pair 0.73 mV, the cross-coupled PMOS 0.86 mV and the cross-coupled NMOS 0.78 mV, so the latch together outweighed the preamplifier.

Larger cross-coupled devices did not help. Their sensitivity rose about as fast as their mismatch fell, because the regeneration slowed, and the decision at ss and -40 C went to 0.77 to 0.87 ns. Longer cross-coupled PMOS also raised the share of the NMOS pair. What helped was a wider latch input pair, which lowers the share of both cross-coupled pairs, a cross-coupled NMOS pair stronger than the PMOS pair, and a higher preamplifier gain. The cell now has a latch input pair of 8/0.3 um, cross-coupled NMOS of 2/0.13 um and a gain of 4.6. The same analysis gives 1.60 mV (input pair 1.17, latch input 0.46, cross-coupled PMOS 0.74 and NMOS 0.55, resistors 0.28, sinks 0.19, detecting inverters 0.10), and the offset testbench gives 1.68 mV on its 30 samples at tt. The decision at ss and -40 C is 0.67 ns.
