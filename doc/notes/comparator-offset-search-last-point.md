# Offset search read past the end of the run

The first run of the offset testbench measured OUTP with `meas tran ... find v(outp) at=1.5n`, where 1.5 ns was also the stop time of the transient. ngspice reported "out of interval" for every compare, and every sample failed. The search now reads the last point of each vector (`v(outp)[length(time) - 1]`). The case was found with the offset testbench at tt.
