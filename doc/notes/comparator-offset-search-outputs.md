# Offset search stopped on a late decision

In 2 of the 30 samples of the offset testbench the search stopped with OUTP at 1.18 V and OUTN at 0.75 V at the end of a compare, and took them for garbled outputs. Close to the threshold the latch had decided within the last picoseconds of the run, so OUTN was still falling behind OUTP. `measure/offset.py` now reads OUTP alone, as the deadline latch does, and fails only when both outputs are low, which the output latch never gives. The case was found with the offset testbench at tt on 30 mismatch samples.
