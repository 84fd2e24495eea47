Row flow_cells, step 4: 15058 to 14328 cells
============================================

Row flow_cells holds the standard cells of lyspod_top after the flow's own
synthesis (Yosys with read_slang on the slow LVT Liberty) at most 8000.
This record is one of the steps that cut the count; "Design notes", section
Logic, holds all six together with the cause of what remains.

Change
------

The gate word became a thermometer, register writes go through one mux a bit
with the reset values, sequencer results share data paths, the offset search
runs on one balance of ones and zeros, the bit counter counts words, and the
checkers' word results are held in flops for timing.

Result
------

15058 cells before the step, 14328 cells and 2665 flip-flops after it,
each from the flow's synthesis report (synth_stat.txt) of the RTL at that
step. The row stays unmet: about 2400 flip-flops each need at least one gate
in front, the eight error accumulators and popcounts are built of the kit's
inverting full and half adders (an adder bit is the adder cell and two
inverters), and ABC adds about 1000 buffers.
