# Stage gain at ff with the gate-to-gate switches

Two 3 um switches between GP and GN, closed with the clamps, give the differential current of the next sample a path of a third of the clamps' resistance. With them and the 6 um clamps the holdstage testbench gave a stage gain of 0.778 at ff (schematic), below the 0.78 row, because each gate carries about 4 fF more junction and overlap. A 24 um follower gave 0.795 but let the alternating error at ss -40 C rise from 0.41 % to 0.48 %. The clamps are now 4 um, since the switches between the gates carry the differential current and the clamps only hold the common mode. The stage gain is then 0.787 at ff, and the alternating error did not change (0.404 % at stage 6 before the stage-6 node switch, chains_alternating at ss -40 C).
