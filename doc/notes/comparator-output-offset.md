# Comparator offset from its output latch

The first output stage was an SR latch of a NAND2 (OUTP) and a NAND3 with CLK (OUTN), driven straight from QP and QN, so that CLK low cleared OUTP. The two gates load QP and QN differently, and in reset one NMOS on the QP side conducts while its twin on the QN side floats. The StrongARM therefore regenerated towards 0 with no input: in a run of the comparator alone at tt (5.09 uA on IB, inputs at 0.205 V through 1 kohm and 300 fF), +0.1 mV at N still decided 0, and the cell had about +0.15 mV of offset, a quarter of an LSB at the node N of stage 6. In the whole converter every bit-6 transition of the ramp moved up by 0.25 to 0.5 LSB.

A symmetric SR latch with the clear on both gates raced when CLK rose, because both NAND gates then see only high inputs. The cell now has interlocked outputs: OUTP = NOR(QP, XNB) and OUTN = NOR(QN, XPB), with XPB and XNB equal inverters of QP and QN. QP and QN carry identical loads, both outputs are low in reset and while the StrongARM has not decided, and OUTP rises one gate after QP. The StrongARM holds its decision until CLK falls and the deadline latch holds it after that, so no latch is needed behind the StrongARM. In the same run the offset fell below 1 uV, +0.05 mV decided 1, and a 5 mV decision took 0.38 ns at tt.
