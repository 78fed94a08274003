Voust read: access time of the critical cell on the critical column
* access_ns: from the critical word line's 50% at its driver's output (rowdec WL15) to DOUT 50%
* (the output latch of column 15, which is the macro's Q15), the worse of reading a 1 and a 0.
* wlen_to_wl_ns: WLEN 50% to word line 15 at column 15 (the far end) 50%, the worse read.
* Every event is looked for after its own cycle's CLK rise and must lie within 5 ns of it;
* a figure whose event is missing is not printed. The read values are checked too.
.include benches/critcol_cycles.inc
.option reltol=3e-4 klu
.tran 50p 30n
.include benches/read_measure.inc
.end
