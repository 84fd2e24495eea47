Row flow_cells, step 3: 16216 to 15058 cells
============================================

Row flow_cells holds the standard cells of lyspod_top after the flow's own
synthesis (Yosys with read_slang on the slow LVT Liberty) at most 8000.
This record is one of the steps that cut the count; "Design notes", section
Logic, holds all six together with the cause of what remains.

Change
------

Each FIFO memory bit became one and-or gate with the slot's complement in
flops, the read select one-hot, the deserialiser's shift register took its
pairs in word order so that no word mux followed it (undone in step 6 for
timing), and the checkers count their words down.

Result
------

16216 cells before the step, 15058 cells and 2605 flip-flops after it,
each from the flow's synthesis report (synth_stat.txt) of the RTL at that
step. The row stays unmet: about 2400 flip-flops each need at least one gate
in front, the eight error accumulators and popcounts are built of the kit's
inverting full and half adders (an adder bit is the adder cell and two
inverters), and ABC adds about 1000 buffers.
