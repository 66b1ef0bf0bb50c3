# Hold cell layout

layout/hold.tcl draws the cell in Magic from the kit's generators and wires it cell by cell; `make layout` writes build/layout/hold.gds. The cell is 31.9 by 39.6 um. The inputs leave at the top edge (INP on Metal5, INN on Metal4), RST, VCMH, VSS, OUTP and VDDA at the left edge, OUTN and IB at the right edge.

## Floorplan

From the top down: the hold capacitors, the four switches, the two followers and the current sources.

The hold capacitors are two units a side in one row A B B A, each unit 5.3 by 11.0 um, A on the positive side. Both sides share one centroid, and every unit sees the same neighbours on one side. The A plates are joined on Metal5 above the row and reach INP there. The two B plates are merged between the inner units and reach INN through a Metal5 tab, because Via4 must stay 0.81 um from the MIM (MIM.i). Each top plate drops on TopMetal1 below its unit to a via stack, GP onto a Metal4 line above the switches and GN onto a Metal4 line below them, so that the two held nodes meet only where one crosses the other.

The reset switches (M1, M4) sit at the outer ends of the switch row and the gate-to-gate switches (M8, M9) between them, each in its own p+ ring tied to VSS. Each held node leaves its columns on the side of its own line: GP from the tops of the columns and GN from the bottoms. RST joins the lower gate pads on one Metal2 line below the row, away from both held lines.

The followers are mirror images about the vertical axis, each in its own n-well whose ring is tied to its sources on the output line. Their drains share one Metal3 line to VSS, which also takes the four switch rings.

The current sources M3 and M6 are one generated row of 26 fingers of 3.125/0.5 um in one n-well on VDDA. The drains are assigned A B B A A B | B A A B B A, so the two sources share a centroid, and the end fingers are dummies whose gates are tied to the ring. The mirror diode M7 sits beside the row in its own ring.

## Stage gain after extraction

With the first wiring and the 100 fF capacitors of the schematic, the extracted cell gave a stage gain of 0.697 at tt and 0.678 at ff against 0.78, where the schematic gave 0.802 and 0.788 (holdstage testbench, signoff sim at each corner, extracted hold in both stages under test). The schematic carried no wiring on the follower gates. The extraction put 6.8 fF between GP and GN, which counts twice for a differential step, 5.2 fF from GP to VSS and 1.3 fF to VCMH. About half is in the devices and the capacitor row itself (the follower's gate fingers against its drains, the gate-to-gate switches' own columns, the fringe of adjacent top plates), the rest in the GP and GN lines, which ran side by side above the switches with their risers 0.31 um apart.

The fix has two parts. GP and GN now run on opposite sides of the switch row, which took the coupling between them from 6.8 to 3.6 fF, and the hold capacitor is 175 fF a side, close to the 200 fF of the plan. Each step below is the holdstage testbench at the corner named, extracted hold; the last row is also the hold configuration's own testbench (hold, signoff sim signoff/hold.toml).

| Hold capacitor and wiring | tt | ss | ff | GP to GN |
|---|---|---|---|---|
| schematic, 100 fF | 0.802 | 0.810 | 0.788 | none |
| 100 fF, GP and GN lines side by side | 0.697 | not run | 0.678 | 6.8 fF |
| 130 fF, same wiring | 0.746 | not run | 0.730 | not read |
| 100 fF, GP above and GN below the switches | 0.719 | not run | 0.700 | 3.6 fF |
| 150 fF, units 0.8 um further apart | 0.786 | 0.795 | 0.772 | 3.4 fF |
| 175 fF | 0.806 | 0.813 | 0.793 | 3.5 fF |

The larger capacitor loads the previous follower more. At 175 fF the stage settles 0.334 % short at its compare edge at ss (0.131 % on the schematic), against 1 %. RST couples 0.86 fF to GP and 0.83 fF to GN, so its edges leave about 0.1 mV of difference on the held gates.

The estimated route load on each follower output in the stage netlist is now 10 fF, for the route to the next hold and its CS units; the n-well and the wiring inside the cell, which the 25 fF estimate stood for, are in the extracted cell.

## Failures met

- LVS, IB shorted to VDDA: the gate risers of the current-source row crossed the top side of its ring, where the generator draws Metal1 even without contacts. The rings of that row carry Metal1 only over their contacts, and the top side has none.
- LVS, one device too many: the end dummies shared the joined gates of the row and were read as a device from VDDA to VDDA driven by IB. The row's gates are now drawn apart, the active ones joined at both ends of the fingers and the dummies' tied to the ring, so LVS drops the dummies.
- LVS, GN shorted to VSS: the ring tap of the right reset switch ran down on Metal3 through the gate via of the right follower. The followers now take their inner gate pads.
- M2.b: a via on the middle column of a reset switch sat 0.18 um from the gate contact bar; it moved 0.25 um down the column.
- M3.b: the via of a GN drop sat 0.1 um from a column via of the gate-to-gate switch; the drops moved outwards.
- MIM.i: Via4 on the merged B plates was within 0.81 um of the MIM; the via sits on a Metal5 tab beyond the plates.
- M3.d: the OUTN line did not reach the two inner sources of the right follower; it now runs to the far source.
