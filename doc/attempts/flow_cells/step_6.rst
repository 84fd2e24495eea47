Row flow_cells, step 6: 14047 to 14130 cells
============================================

Row flow_cells holds the standard cells of lyspod_top after the flow's own
synthesis (Yosys with read_slang on the slow LVT Liberty) at most 8000.
This record is one of the steps that cut the count; "Design notes", section
Logic, holds all six together with the cause of what remains.

Change
------

The choice of a word's first decision was folded into the FIFO's write gates
(after the word-order shift register of step 3 was undone for timing), the
FIFO's one-hot entries are decoded from its Johnson pointers, the checkers'
done flag is combinational, gate training's candidate and gate step share one
register, and the first word's place comes from a count of the words sent in
place of a second place table. Undoing step 3's word-order shift register for
timing alone added 128 cells ("Design notes", section Logic, word order in the
shift register).

Result
------

14047 cells before the step, 14130 cells and 2358 flip-flops after it,
each from the flow's synthesis report (synth_stat.txt) of the RTL at that
step. The row stays unmet: about 2400 flip-flops each need at least one gate
in front, the eight error accumulators and popcounts are built of the kit's
inverting full and half adders (an adder bit is the adder cell and two
inverters), and ABC adds about 1000 buffers.
