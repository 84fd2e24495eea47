Row flow_cells, step 2: 19712 to 16216 cells
============================================

Row flow_cells holds the standard cells of lyspod_top after the flow's own
synthesis (Yosys with read_slang on the slow LVT Liberty) at most 8000.
This record is one of the steps that cut the count; "Design notes", section
Logic, holds all six together with the cause of what remains.

Change
------

Resets on the word and 1 GHz clocks were made synchronous (the kit's
asynchronous flip-flop has only a QN output, so each cost an inverter and a
tie cell), the run detector became a check for a word of sixteen equal bits,
the error count a tree of adders, read training one update path that the DQ
records pass in a ring, and gate training one decision path with the bit
latency taken from the third word's place in the PRBS7 period.

Result
------

19712 cells before the step, 16216 cells and 2549 flip-flops after it,
each from the flow's synthesis report (synth_stat.txt) of the RTL at that
step. The row stays unmet: about 2400 flip-flops each need at least one gate
in front, the eight error accumulators and popcounts are built of the kit's
inverting full and half adders (an adder bit is the adder cell and two
inverters), and ABC adds about 1000 buffers.
