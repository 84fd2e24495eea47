Row flow_cells, step 1: 36236 to 19712 cells
============================================

Row flow_cells holds the standard cells of lyspod_top after the flow's own
synthesis (Yosys with read_slang on the slow LVT Liberty) at most 8000.
This record is one of the steps that cut the count; "Design notes", section
Logic, holds all six together with the cause of what remains.

Change
------

Storage written before it is read lost its reset (FIFO memory, deserialiser
shift registers and words, scan scratch, counters that their step clears). The
offset search serves the 16 samplers in turn with one set of counters, gate
training correlates only the burst's third word, read training keeps each
window as its first code and width, the FIFO is three words deep with its
pointer synchronised on the 1 GHz clock, and the transmit words of DQ 1 to 7
are fixed XOR functions of DQ 0's generator.

Result
------

36236 cells before the step, 19712 cells and 2602 flip-flops after it,
each from the flow's synthesis report (synth_stat.txt) of the RTL at that
step. The row stays unmet: about 2400 flip-flops each need at least one gate
in front, the eight error accumulators and popcounts are built of the kit's
inverting full and half adders (an adder bit is the adder cell and two
inverters), and ABC adds about 1000 buffers.
