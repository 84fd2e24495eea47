# lyspod_logic

The logic runs on the 500 MHz word clock with 16 b words. It sends PRBS7 in bursts on all eight DQ, receives them through a
deserialiser per DQ, and compares every received word with the word sent at the DQ's own bit latency. The same bursts drive
the offset calibration, the strobe gate training and the read training. ZQ calibration runs on its own replica and
comparator. Every trained code sits in a register (the table is in the README), where the sequencers write their results
and the register port can read and write them.

Control state is reset: sequencer states, pointers, valid flags and the registers whose reset values the register
table gives. The word clock and the 1 GHz clock run freely, so their resets are synchronous, and reset must be held
for at least two word clocks. Storage that is written before it is read has no reset: the FIFO memory, the shift
registers, the record ring (which a pass of the read training clears after reset) and counters that their step loads
when it starts. The deserialisers and the FIFOs' write sides run on sampler clocks that stop between bursts, so the
re-arm clears them asynchronously.

## Bursts

A burst is one announcement word with `burst_next` set, then burst_length data words with `tx_burst` set. Between bursts
`tx_word` is all ones, so the POD drivers stay released. The generators advance only on data words and the checkers only
on received words, so the sequence runs on across bursts, idle included. DQ k starts from seed 0x7f - 23k, so
neighbours carry different bits. Every seed gives the one PRBS7 sequence from another place, so one generator holds
the seven bits that start DQ 0's word, and the other DQ's words are fixed XOR functions of them. A generator stores
only those seven bits and builds the word from them. lyspod_top splits each word into two 8 b half-words on the 1 GHz
clock for the serialisers; the upper half is taken on the next word edge itself, from the word that edge replaces.

The gate opens at gate_open UI into the announcement word and closes at gate_open + 16 burst_length + 28 UI, the middle
of the static postamble (2 tCK static and 6 tCK toggling preamble, the data, 6 tCK toggling and 2 tCK static
postamble, 1 tCK = 2 UI). The next burst starts no earlier than four words after the close word, when the sampler
clocks are known to be still. A word still missing eight words after the close word is counted as 16 errors, and the
deserialisers and FIFOs are re-armed before the next announcement. Gate training runs bursts of three words.

## Receive path

Each DQ has a deserialiser on its own sampler clocks. `rx_q_even` is taken on `rx_clkb` rising and `rx_q_odd` on
`rx_clk` rising. Decision 0 is made by the first sampler clock edge after the re-arm is released, whichever of the two
clocks it is, decisions 0 to T-1 are dropped and words are built from decision T on. The last word is delivered by the
toggling postamble edges, one rx_clk edge after its last decision. The deserialiser goes on building words while the
strobe runs; the checker takes the burst's words and lets the rest pass.

At 4 GHz a path between two flops on one sampler clock has about 100 ps for logic at the slow corner, so every such
path is one or two gates deep. The decisions move through a 17 b shift register in (even, odd) pairs, and a word
that starts on an odd decision is taken one place lower. The word edges come from a Johnson ring of eight states and
a thermometer of word edges to let pass before the first word. Both depend only on the DQ's bit latency and
on which sampler clock fired first. `lyspod_burst` holds the burst's rx_latency in flops, and each DQ's `lyspod_frame`
works out one plan, for `rx_clkb` firing first, from it and the DQ's offset, both of which stay still while the
sampler clocks run. The first `rx_clk` edge takes the order into a flop, and the plan starts on the second edge, or
on the third when `rx_clk` fired first and the DQ's latency is odd; for an even latency the order only sets which
sampler gives the word's first bit. So the order reaches the start and word-order flops through one gate, and the
plan is kept as a net so that synthesis does not fold its adder into the load's mux. The word strobe is a flop set
on the edge before the word edge.

Words cross into the word clock through a 3-word FIFO. The strobe comes from the same source as the word clock, so
words arrive exactly as fast as they are read, and the depth only has to cover the read side's lag. The FIFO writes a
word on the rx_clk edge after its word edge, from the shift register through the word mux, into a one-hot slot taken
one edge ahead. Its Johnson write pointer (six states, one bit changes a step) passes a two-flop synchroniser on the 1 GHz
clock, which is in phase with the word clock, and the checker takes the word on the next word clock edge: at most
5 ns after the write, with metastability in the first stage. The same entry is written again three words later, 6 ns
after the write, so the write side needs no full flag and no read pointer comes back. The re-arm resets the write side
asynchronously while the strobe is stopped and clears the synchroniser and the read pointer synchronously, so every
burst starts with an empty FIFO and word 2 of the burst lands in entry 2.

The checker compares each word with the sent sequence as it leaves the FIFO, and holds the word's result (errors,
first word, sixteen equal bits, missing) in flops for the statistics. The memory is read as early as one 1 GHz period
after its pointer reached the synchroniser, so everything that follows the memory directly ends in a flop within that
period.

The flow's constraints (`flow/constraints.sdc`) carry these paths:

- Between the word clock and each DQ's sampler clocks every path has a data-path bound and no hold check: one word
  period for `arm_n` (released while the sampler clocks are still) and the framing plan (quasi-static, changed only
  under the re-arm), one sampler period for the write pointer into the synchroniser's first stage, so that its
  Johnson code changes one bit at a time there, and one 1 GHz period for the FIFO memory and the word order into the
  word clock.
- The third word of each FIFO, which gate training reads after the burst while the sampler clocks are still, has a
  whole word period into the training's registers and the record ring.
- `even_capture` and `clkb_seen` on `rx_clkb` are read on the next `rx_clk` rising edge, half-cycle paths timed as
  such.
- The sampler decisions arrive 50 ps after their clock edge at the logic's port.

## Calibration and training

We run the steps one at a time, and the whole sequence in the order ZQ, offset, gate, read. A step that fails keeps
the codes it had, except where noted.

- ZQ: the pull-up code is found by a 6 b successive approximation on the replica against RZQ (zq_phase 0), once with
  zq_swap 0 and once with zq_swap 1. The two codes are averaged and rounded to nearest, half up. The pull-down is then
  searched the same way against the calibrated pull-up (zq_phase 1), while zqpu carries the new pull-up code. A
  search code of 0 or 63, or a run past zq_timeout, sets zq_fail and leaves both codes as they were. `zq_clk` is the
  word clock divided by two (250 MHz) and runs only with `zq_active`.
- Offset: with `cal` set and bursts running, the 16 samplers are searched one after another with one set of counters,
  the even sampler of DQ 0 first. The trial code goes to every sampler, and only the one under search is counted. It
  is searched by successive approximation for the highest trim code that still reads more than half ones over
  cal_bursts bursts; that code and the next one are measured again, and the one nearer half ones is kept. Each
  sampler's trim and trim_rail bit are written when its search ends. A result of 0 or 127 sets its trim_rail bit and
  keeps the previous trim.
- Gate: every step is a trial of two bursts of three words, and a DQ passes a trial when it receives both bursts whole
  and finds the same decision index (its bit latency) in both. Word 2 of a burst lies wholly inside the data for any
  index up to 32, so it alone gives the index: its first seven bits give its place in the PRBS7 period, the checker's
  head three words after the burst's first word gives that word's place, and the difference is the index. The word
  must also continue as PRBS7 does. With the gate at UI 0, delay codes 0, 4, 8 and so on to 252 are tried. Each DQ
  takes the middle of its lowest complete run of passing codes, the shortest strobe delay, which drifts least. A run
  that starts below code 8 may be cut by the end of the line and is passed over (code 0 can fail on its own while
  the eye goes on below it), and a run still open at 252 is kept only when no complete run came before it. With the
  gate at UI 0, a delay that moves a preamble edge across the opening moves the index by two inside one eye, so a run
  ends on a failing code or on an index step by an odd number, which is the next eye. A DQ without a run of at least
  three codes is left out of the gate decision and fails read training instead. Each DQ's delay is then written to
  its delay code.

  The gate is then stepped down from 63, one trial a step, with each DQ at its own code. While the opening moves up
  the toggling preamble the latency grows by two every two UI. A gate that opens while the strobe is high still passes
  the late rising edge, so the latency reaches its final value one UI before the static preamble and keeps it from
  there on. A DQ is flat at a step when it passed this step and the two above with one latency. gate_open is placed at
  the first step where at least half of the DQ that took part are flat, two UI below the top of the flat stretch. The
  opening then lies two to three UI into the static preamble, and the close, which follows the opening, as far into
  the static postamble. When the opening of the top step falls a few ps before a falling strobe edge, that step may be
  lost and the opening lies one to two UI in. Either way at least 1 UI of the 4 UI interval is left on both sides.
  With latency_auto set, rx_latency becomes one less than the lowest latency of the flat DQ there, and a last pass
  over the ring writes each DQ's offset, its own latency there less rx_latency, held to 0..3 (DQ without a usable
  code get 1). Every offset is then at least 1, so read training can move any DQ one UI up. No DQ with a usable
  code, or no flat step down to and including UI 0, sets gate_fail.
- Read: every DQ is read at its own latency T, rx_latency plus its offset. At each Vref code of the coarse grid (after
  vref_dwell) the delay runs from 0 to 255, one burst a code, and a code passes when its burst is clean. Only a run of
  passing codes with both edges inside 0..255 counts, and the widest over the grid is kept. At latency T a DQ has one
  eye on the line, and the eye at T - 1 lies one UI higher. A run that starts at code 0 or is still open at 255 on
  any row marks the DQ's window as cut (the flags sit in the record's Vref fields until the Vref scan). After the
  delay scans a DQ cut at code 0 lowers its offset by one and a DQ cut at 255 raises it, and the delay scans run
  once more for the DQ that moved, so the nominal training, where no DQ moves, costs nothing more. A DQ that is cut
  again, or whose offset is already 0 or 3, keeps no window and fails, so it never falls back to a narrower row. Its centre, rounded down, is written to the DQ's delay code, and Vref is then
  scanned from 0 to 127 at that delay, waiting vref_dwell after every step. Vref is placed at the centre of the
  longest passing run, rounded up. No complete window, or a Vref run that reaches 0 or 127, sets read_fail. The
  centred codes are still written where they exist, so a DQ with a clipped Vref range keeps working while the flag
  stands.
- A training step that runs past train_timeout is stopped, and the whole sequence ends there. A stopped step keeps
  what it has already written: the trims of the samplers searched so far, the delays of a gate training past its
  delay search, and the delays of a read training past its delay scans.

Gate and read training share one decision path across the DQ. Each DQ's record (the running candidate or delay run,
the best one so far and, for gate training, the latency and the gate steps above) circulates through a ring of eight
places, one place a word clock (`lyspod_ring`), and the record at place 0 passes the running training's decision path
on its way back in. After each burst the path is applied for eight word clocks, once to every DQ. The two trainings
never run together, and each clears the ring when it starts. The windows read through the registers are the read
training's records, so they read 0 from the start of a gate training until the next read training. The offset search
serves the samplers in turn for the same reason: per sampler the logic keeps only the trims and flags that the
registers hold.

Training of the whole slice takes 165.3 us of simulated time on the model at every corner (model bench of the
sign-off run named in the README's Results), and 255.6 us when a DQ moves its latency and the delay scans run again,
well under the 1 ms the slice is given: the serial offset search and the eight-clock passes after each burst
add about a fifth to the 134 to 136 us of the earlier logic with one decision path per DQ.

## Lost receiver

PRBS7 holds at most six zeros and seven ones in a row, so a received word of sixteen equal bits, or a missing word,
sets rx_lost. A receiver stuck at 0 or 1 is therefore caught even where its errors alone would look like a bad eye.

## Idle

A running calibration or training, a single step or the whole sequence from ZQ to read training, runs to its end with
its bursts before idle is entered, because a training step waits for bursts that only run while the slice is awake.
`lyspod_idle` leaves AWAKE only when `lyspod_sequence` has no step running, and the sequencer starts no step while
idle is requested, so a request written while idle is requested or in effect stays pending (busy stays set) and runs
after the exit. Entry then stops new bursts, lets the last burst finish (its gate closes in
the postamble), and clears `odt_en` and `rx_en` two word clocks after that burst is checked. Generators and checkers stand on the same word and every trained
code stays in its register. Exit sets the enables, waits t_wake and lets the bursts run again with the gate at its
trained time. The first word of the first PRBS burst after exit is compared bit by bit with the word sent, and the sum
over all DQ goes to exit_errors. The same wake-up wait follows reset. Assertions in simulation check that every
trained code, each DQ's latency offset included, leaves idle as it entered.
