Voust read: access time of the critical cell on the critical column
* access_ns: from the critical word line at its driver's output (rowdec WL15) at 50% of its read
* level to DOUT 50% (the output latch of column 15, which is the macro's Q15), the worse of reading
* a 1 and a 0. A read level is the line's highest point from its cycle's CLK rise to SAE's 50%
* rise: the read word line stops at its clamp level, well below VDD.
* wlen_to_wl_ns: WLEN 50% to word line 15 at column 15 (the far end) at 50% of its own read level,
* the worse read. wl_level_mv: the higher read level at the driver. split_mv: the bitlines of column
* 15 at SAE 50%, BL - BLN reading a 1 and BLN - BL reading a 0, the smaller (no mismatch: the split
* bench has the samples).
* SAE and Q must come within 5 ns of their cycle's CLK rise; a figure whose event is missing is not
* printed. The read values are checked too.
.include benches/critcol_cycles.inc
.option reltol=3e-4 klu
.tran 50p 30n
.include benches/read_measure.inc
.end
