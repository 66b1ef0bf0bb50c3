# Follower loaded by its own current source

Each follower output carried its current source as 25 separate fingers of 2.75/0.5 um. From the kit's model parameters at zero bias, their drains put about 25 fF of junction on the output, and their gate overlap, whose other side is the quiet mirror gate IB, about 30 fF more. The follower's own drain junction, from VSS to the n-well on the output, added 11 fF. Together this was about a fifth of what the follower drives.

The current source is now one device of 25 fingers of 1.5/0.5 um with shared drains (37.5 um, Vdsat 0.18 V), and the mirror diode is 1.5/0.5 um, so the ratio stays 25. The follower is six fingers around three drains. This takes about 34 fF off every follower output and halves the gate area on IB. In a copy of the chains_alternating deck at ss -40 C (schematic) the signal-to-replica error at stage 4 fell from 2.06 % to 0.87 %, and the stage gain rose by about 2 %, with no change of current. Follower headroom at ss -40 C stays at 272 mV (holdstage testbench), because the higher Vdsat is not on the signal path.
