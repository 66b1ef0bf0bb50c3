# Comparator layout

layout/comparator.tcl draws the cell in Magic from the kit's generators and wires it cell by cell. The cell is 19.35 by 73.35 um (1419 um2). Inputs (INP, INN, CLK, IB) leave at the bottom edge, OUTP and OUTN at the top edge, VDDA is on two vertical Metal5 straps and VSS on the substrate rings.

## Floorplan

From the bottom up: the HS inverter, then a p+ ring tied to VSS around the preamplifier (hold switches, input pair, loads, sinks, tail mirror), then a second p+ ring around the latch and the output stage, which shares one side with the first. CLK runs up the left edge on Metal4 to the clock inverters of the latch, IB up the right edge to the diode XM1. The hold switches, loads, sinks, capacitors, latch pairs and output stage are mirrored about the vertical axis, P on the left and N on the right. The single devices (XM4, XM11, XM40 and the HS inverter) sit on the axis, and the clock inverters are not paired: XM9 and XM10 on the left, XM42 and XM43 on the right.

The input pair is two rows of ten 5.5 um fingers, ABBA over BAAB in pairs of fingers around a shared drain, with a dummy finger at each end of each row. The block is symmetric under a half turn that exchanges XM7 and XM8, so GP and GN each have one outer and one inner gate bus on Metal2, and DP and DN each have one Metal3 track per row, joined by Metal4 straps on opposite sides. The dummies have gate, source and drain on PT, and LVS drops them as shorted dummies. The pair sits in its own n-well with an n+ ring on PT. The MIM capacitors lie over the pair; XC1's top plate drops to the GN bus and XC2's to the GP bus, and each bottom plate takes a Metal5 tab to reach its drain strap.

The tail mirror is two rows of fifteen 2/0.5 um fingers: XM3 and fourteen fingers of XM2 below, fourteen of XM2 and XM1 above, in an n-well with an n+ ring on VDDA. The latch has its NMOS row with tops aligned and its PMOS row with bottoms aligned, with CKB, LN and LP on Metal2 tracks between the rows. The output inverters and NOR gates sit above the 10 um XM44 and XM45, each PMOS gate joined to its NMOS gate across the gap.

## Results

The kit's KLayout deck finds no error, and LVS matches. Extraction gives 200.6 fF of wiring capacitance; DP and DN each carry 15.4 fF to PT from the drain tracks over the pair, and the two sides agree within 0.4 fF.

The decision times below are from signoff run signoff/comparator.toml on the first cut (extracted) and signoff sim of the same testbench on the schematic, both signs of the step.

| ss, 1.08 V | extracted (ns) | schematic (ns) |
|---|---|---|
| -40 C | 0.375, 0.368 | 0.363, 0.345 |
| 105 C | 0.421, 0.419 | 0.407, 0.396 |

## Offset from the latch clocks

In the 256-sample ramp with the extracted comparator in every stage (whole sign-off run on the work tree, before the change below), the typical corner lost 2 codes and the fast corner 26, where the schematic had lost none: at ff the last bit read 1 for nearly every sample. The offset testbench without mismatch (signoff sim offset --samples 0) gave a systematic offset of -0.66 mV at tt, -0.24 mV at ss and -1.15 mV at ff, more than one LSB at N of stage 6. The extraction showed why: CK2 dropped on Metal4 0.85 um beside the LN riser (1.39 fF to LN, 0.05 fF to LP), and CKB beside the LP riser. Both clocks move at the compare edge, in opposite directions, so each kick lands on one latch node alone.

Both clock outputs now drop 1.7 and 1.5 um outside the risers, and CK2 runs on under both risers to the far side of the axis. The nominal offset is 0.18 mV at tt, 0.16 mV at ss and 0.37 mV at ff (same testbench). The tracks between the latch rows keep the order CKB, LN, LP: with CKB in the middle the offset was 0.82, 0.49 and 1.30 mV, because CKB then lay beside LP along the whole track.

## Failures met

- Tcl error in place.tcl's ymid and cols: a one-finger device has terminals D and S, not D0; the script's own procs middle and columns handle both.
- M2.b at the GP and GN exits: a notch between the exit via and the gate bus; filled with Metal2.
- M1.b at the gate contacts: a 0.26 um stub under a 0.39 um via pad left notches; the stub is now as wide as the pad.
- M5.e between the two bottom plates, 0.22 um apart where wide Metal5 needs 0.24 um; the capacitors moved apart.
- MIM.i in Magic, Via4 within 0.81 um of the MIM: the bottom plates are reached through Metal5 tabs outside the plate.
- M1.d on the unused gate strips of one-finger devices: each is grown outwards by 0.3 um.
- M1.b at the mirror's gate links and the HS gate line: wire ends ran past the gate strips towards the columns; drawn as rectangles within the strips.
- M4.b at the XM44 and XM45 gate jogs: a 0.3 um wire into a 0.39 um via pad; the jog is now 0.39 um wide.
- LVS, a floating n-well under XM48: the VDDA Metal2 had no via onto its n+ tap.
- LVS, LP and LN split from the output gates: the Metal4 risers had no via down to the Metal2 gate track.

## Room left

The 15-finger mirror rows set the width, and the output stage stacked above XM44 and XM45 sets much of the height, so the cell has space beside the loads and in the corners of the PMOS row.
