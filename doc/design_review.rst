Voust design review: cases found by reading the plan
=====================================================

Three cases from a second reading of the plan against the specification. Each
entry says what the case is, whether it held for the design, and the bench or
row that now shows it. The figures are schematic, from the runs named.

1. A strike during a read
-------------------------

**Case.** The upset bench struck only with the word line low. Early in a read the
word line is high and both bitlines float near VDDA. A strike that pulls a stored
1 node low turns off the NMOS that held its 0 neighbour; that neighbour then has
nothing holding it down but is pulled up through its own access device towards
the bitline. The disturbance runs round the loop and can leave the cell flipped.
Nothing in the specification exempts reads from the upset row.

**Held.** Yes. benches/upset.sp now repeats every one of the twelve injections
early in a read (word line high, bitlines released from precharge and floating,
strike 100 ps after the word line's 50%, word line high for 2.5 ns, the longest
read word line of the macro) and judges the row on the worst of the hold and read
cases. The macro now ends a read's word line once the sense amplifier has decided
(cells/timing.spice: a read-done latch set by sense enable delayed), where it used
to hold it for the whole CLK-high half (5 ns): that shortens the exposure, and the
strikes on 0 nodes now recover at every corner but ff_hot. Still open: the six strikes on nodes at 1 on the high bitline
flip the cell at every corner, and at ff_hot the strikes on 0 nodes do too
(CI run of commit 735a5e7, schematic); the access device that
charges the unheld 0 node is the one that must overpower the pull-up to write,
and three sizing attempts did not separate them (docs/failures.md). The row
upset_single_node stays unmet on signoff/pending.

2. A reset in the middle of an access
-------------------------------------

**Case.** RST_N clears every latch at once. If the address latches clear while a
word line is still up, the decoder can raise word line 0 onto bitlines that
still carry the accessed word's data, and overwrite word 0. The plan kept the
address still until the word lines are off only for CLK, not for reset.

**Held.** Yes, for the plan as first written. The control now orders it:
RST_N clears the CE latch at once (CEQ = 0 ends the access: WLEN and the word
line fall, then PCH_N falls once every word line is below 10% of VDD), while the
WE, A and D latches clear only while PCH_N is low (their reset is RST_N or
PCH_N). With CEQ at 0, PCH_N falls after the word lines whatever CLK does.
The march applies RST_N in the middle of a read of word 15 and in the middle of a
write of word 15 whose data is the complement of word 0, and then reads words 0
and 15 back. Fixed: with RST_N falling 1 ns into a read and 1 ns into a write of word
15, the march reads words 0 and 15 back correctly and Q is 0 after each reset, at
all five corners (CI run of commit 735a5e7); in timing_check at tt no other word line rises above
1.01 mV, and the address and data latches clear 0.51 ns after PCH_N has fallen
(signoff sim timing_check tt).

3. Addresses or data bits that alias
------------------------------------

**Case.** A checkerboard depends only on the parity of the row and of the bit.
A netlist that drove two address inputs from one line, or crossed two data bits
of equal parity, would still pass the checkerboard and its inverse, since aliased
words always expect the same data.

**Held.** Yes: no checkerboard bench can see it. benches/distinct.sp (row
function_distinct_words, at typical) writes 16 different words (word k holds k
in bits 15..12, in four columns that are cells in every row, and bit k alone of
bits 11..0), reads all 16 back, then writes and reads word 15 with four
bit-index patterns in which every data bit has its own 4-bit code. Two addresses
that select one row read back the later write in bits 15..12; two crossed or
merged data bits read back wrong in one of the four patterns. Fixed: 0 bit errors of 156 at tt (CI run of commit 735a5e7; the reduced netlist
cells/distmacro.spice keeps row 15 and columns 12 to 15 as cells).
