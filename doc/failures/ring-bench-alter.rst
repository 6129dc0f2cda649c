Ring bench alter refused without an error
=========================================

In a trial of the binary band search the samp_trim code was never applied. The control section's
vector vdd read as a long vector at that point, so each alter of the samp_trim sources got thousands
of values and ngspice answered "alter: too many args." and went on at code 16. ngspice does not call
that an error, so the run passed with figures taken at the wrong code (ff sample 1, samp 756 ps after
the reference edge at every edge instead of 764 ps after the code was set).

The control section now names the supply level rail, and the ring bench fails when the log holds a
line that starts with "alter:".
