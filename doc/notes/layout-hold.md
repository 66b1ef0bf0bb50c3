# Hold cell layout

layout/hold.tcl draws the cell in Magic from the kit's generators and wires it cell by cell; `make layout` writes build/layout/hold.gds and `make plots` the picture doc/layout_hold.png. The inputs leave at the top edge (INP on Metal5, INN on Metal4), RST, VCMH, VSS, OUTP and VDDA at the left edge, OUTN and IB at the right edge.

## Floorplan

From the top down: the hold capacitors, the four switches, the two followers and the current sources.

The hold capacitors are two units a side in one row A B B A, each unit 4.08 by 8.16 um (100 fF a side), A on the positive side. Both sides share one centroid. The A plates are joined on Metal5 above the row and reach INP there. The two B plates are merged between the inner units and reach INN through a Metal5 tab, because Via4 must stay 0.81 um from the MIM (MIM.i). Each A plate carries a Metal5 strip beyond its outer edge, so that every top plate sees about as much Metal5 of its own bottom plate as the B plates do across their merged gap.

The switch row turns into itself under a half turn with GP and GN exchanged. The reset switches (M1, M4) sit at its ends and the gate-to-gate switches (M8, M9) between them, each in its own p+ ring tied to VSS. GP runs on a Metal4 line above the row and leaves its columns from their tops, GN runs on a Metal4 line below and leaves from the bottoms. RST takes both gate pads of every switch onto one Metal2 line outside each held line, and leaves through the middle of the row and between the followers. VCMH runs on Metal4 along the middle of the row, over the columns of both held nodes alike. The GN drops from the B plates pass the upper RST line and GP on Metal5.

The followers are mirror images about the vertical axis, each in its own n-well whose ring is tied to its sources on the output line. Each gate line drops on Metal3 at the outer edge of the cell; GN carries a dummy riser up to the GP line, so both gates carry the same wire. The current sources M3 and M6 are one generated row of 26 fingers of 3.125/0.5 um in one n-well on VDDA, drains A B B A A B | B A A B B A, with a dummy finger at each end whose gate is tied to the ring. The mirror diode M7 sits beside the row in its own ring.

## Stage gain after extraction

With the first wiring and the 100 fF capacitors of the schematic, the extracted cell gave a stage gain of 0.697 at tt and 0.678 at ff against 0.78, where the schematic gave 0.802 and 0.788 (holdstage testbench, signoff sim at each corner, extracted hold). The schematic carried no wiring on the follower gates. The extraction put 6.8 fF between GP and GN, which counts twice for a differential step, 5.2 fF from GP to VSS and 1.3 fF to VCMH. About half is in the devices and the capacitor row itself (the follower's gate fingers against its drains, the gate-to-gate switches' own columns, the fringe of adjacent top plates), the rest in the GP and GN lines, which ran side by side above the switches with their risers 0.31 um apart.

GP and GN now run on opposite sides of the switch row, which took the coupling between them from 6.8 to 3.4 fF. A hold capacitor of 175 fF a side, close to the 200 fF of the plan, restores the stage gain, but it costs the alternating input (below). Each step below is the holdstage testbench at the corner named, extracted hold.

| Hold capacitor and wiring | tt | ss | ff | GP to GN |
|---|---|---|---|---|
| schematic, 100 fF | 0.802 | 0.810 | 0.788 | none |
| 100 fF, GP and GN lines side by side | 0.697 | not run | 0.678 | 6.8 fF |
| 130 fF, same wiring | 0.746 | not run | 0.730 | not read |
| 100 fF, GP above and GN below the switches | 0.719 | not run | 0.700 | 3.6 fF |
| 150 fF, units 0.8 um further apart | 0.786 | 0.795 | 0.772 | 3.4 fF |
| 175 fF | 0.806 | 0.813 | 0.793 | 3.5 fF |

The drawn cell is kept at 100 fF, as the schematic is, and gives 0.726 at tt and 0.706 at ff in its own configuration (hold testbench), listed in signoff/pending. With the extracted cell in the converter, the 25 fF estimate on each follower output in the stage netlist, which stands for the follower's n-well and routes, was cut to 10 fF for the route to the next hold and its CS units alone.

## Offsets from the reset clock

With the extracted hold in both chains, chains_alternating gave 2.35 % at tt against 0.3 % (0.124 % on the schematic), with |s| above |r| at stages 3 and 4 and below it elsewhere. Stages 3 and 4 hold the sample of the other sign at the compare edge, so an offset at each stage adds to one and subtracts from the other. The extraction had 0.90 fF from RST to GP and 1.07 fF to GN, because the RST line and its stubs ran below the switch row beside the GN risers. To find the share of each coupling, the schematic hold was given the extracted capacitors in groups (chains_alternating at tt, 100 fF): the RST pair alone gave 6.8 %, the couplings to VSS 0.40 %, those to the outputs and between the gates 0.10 %, and the RST, VCMH and input couplings with RST made equal 0.99 %.

The fix is the half-turn symmetric switch row above, with a GP stub 2.95 um long over the upper RST line for what the GN drops take below, GP dummies on Metal5 across the VCMH line for the GN drops' crossings, and the wider Metal5 on the A plates for the input couplings. The extraction of the drawn cell (100 fF) now gives 1.401 and 1.394 fF from RST to GP and GN, 1.775 and 1.782 fF from VCMH, and a net input coupling (own plate less the other side's) of 1.414 fF on GP and 1.389 fF on GN. GP still has 0.76 fF more to VSS than GN (5.69 against 4.93 fF), from the longer GP wiring around the row.

## Alternating input with 175 fF

The larger capacitor costs accuracy on an alternating input. On the schematic, with the route load of 10 fF, chains_alternating at tt gave 0.668 % at 175 fF, and 0.459 % with the gate-to-gate switches at 6 um, against 0.124 % at 100 fF with the 25 fF estimate. The error grows along the chain (|s| short of |r| by 0.14 % at stage 1 and 0.50 % at stage 6), so it is a memory of the previous sample, and it grows with the hold capacitor and with the switches' resistance; these runs do not isolate its path. With the extracted cell, RST balanced and the other couplings not yet balanced, the testbench gave 1.87 % at tt (schematic comparator) and 2.70 % at ss (extracted comparator). At 100 fF with the symmetric row it gave 1.05 % at tt, and the hold testbench gave a stage gain of 0.730 at tt and 0.710 at ff. None of the capacitors tried meets both the stage gain and the alternating row with the followers' present current, and the power row (6.86 mW against 7 mW) leaves no current to add, so the drawn cell stays at 100 fF.

## Converter with the extracted slice

With the shipped cell (100 fF) and the drawn comparator extracted into every stage of both chains, ramps run outside CI (140 samples in half-LSB steps at ss and at ff -40 C, 128 samples at ff 105 C, 1/16-LSB steps about code 31 at tt) miss DNL at tt, and INL and missing codes at ss and ff and at ss 105 C and ff -40 C, where the same ramps on the schematics meet both rows. No testbench in signoff/adc.toml repeats them. The drawn hold's lower stage gain leaves less signal at the late stages, where the stage-6 comparator's systematic offset and decisions of stages 3 to 5 that reach the deadline latch too late move thresholds. The converter's testbenches therefore keep the schematics of hold and comparator, and slice_extracted_ramp in signoff/pending lists the misses.

An earlier whole sign-off run on the work tree with the extracted hold at 175 fF (balanced as above), a cell that is not shipped, and comparator (after the change in the design note "Comparator layout") in every stage of both chains gave, against the schematic's run: DNL 0.494 LSB at tt, INL 0.438, 1.185 and 0.538 LSB with one missing code at ss, 1 LSB of code error on the 121 MHz sine, the chains 0.349 % at ss and 1.68 to 2.60 % on the alternating input, an offset sigma of 2.13 mV (1.83 mV on the schematic), the late step of stage 2 0.566 LSB at ff -40 C, and one hold error at every corner of comparator_hold. comparator_op and comparator_overdrive could not run, because they probe devices by their schematic names, which extraction renumbers. One converted ramp sample cost 19.0 s of processor time at tt and 18.8 s at ff in that run (15.0 and 14.0 s on the schematic in the CI run of the previous revision), with the machine loaded by other simulations.

## Failures met

- LVS, IB shorted to VDDA: the gate risers of the current-source row crossed the top side of its ring, where the generator draws Metal1 even without contacts. The rings of that row carry Metal1 only over their contacts, and the top side has none.
- LVS, one device too many: the end dummies shared the joined gates of the row and were read as a device from VDDA to VDDA driven by IB. The row's gates are now drawn apart, the active ones joined at both ends of the fingers and the dummies' tied to the ring, so LVS drops the dummies.
- LVS, GN shorted to VSS: the ring tap of the right reset switch ran down on Metal3 through the gate via of the right follower. The followers now take their inner gate pads.
- M2.b: a via on the middle column of a reset switch sat 0.18 um from the gate contact bar; it moved 0.25 um down the column.
- M3.b: the via of a GN drop sat 0.1 um from a column via of the gate-to-gate switch; the drops moved outwards.
- MIM.i: Via4 on the merged B plates was within 0.81 um of the MIM; the via sits on a Metal5 tab beyond the plates.
- M3.d: the OUTN line did not reach the two inner sources of the right follower; it now runs to the far source.
