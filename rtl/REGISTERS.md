# lyspod_logic registers

The logic runs on the 500 MHz word clock with 16 b words. It sends PRBS7 in bursts on all eight DQ, receives them through a
deserialiser per DQ, and compares every received word with the word sent at a fixed bit latency. The same bursts drive
the offset calibration, the strobe gate training and the read training. ZQ calibration runs on its own replica and
comparator. Every trained code sits in a register below, where the sequencers write their results and the register
port can read and write them.

The register port is 8 b of address and 16 b of data. A write takes effect on the word clock edge with `reg_write`
asserted, and `reg_rdata` is a combinational read of `reg_addr`. Unused addresses and bits read 0.

## Register map

| Address | Field | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | zq_start | 0 | 0 | write 1: run ZQ calibration (reads 0) |
| 0x00 | offset_start | 1 | 0 | write 1: run the sampler offset calibration |
| 0x00 | gate_start | 2 | 0 | write 1: run the strobe gate training |
| 0x00 | read_start | 3 | 0 | write 1: run the read training |
| 0x00 | sequence_start | 4 | 0 | write 1: ZQ, offset, gate and read training in that order |
| 0x00 | clear | 5 | 0 | write 1: clear error and bit counters, exit_errors and every status flag |
| 0x00 | prbs_on | 8 | 0 | PRBS bursts run while no calibration is busy |
| 0x00 | idle_request | 9 | 0 | 1 enters idle, 0 leaves it |
| 0x00 | latency_auto | 10 | 1 | gate training also writes rx_latency |
| 0x01 | busy | 0 | 0 | a calibration runs or is queued (read only) |
| 0x01 | zq_fail | 1 | 0 | the last ZQ calibration failed and kept the old codes |
| 0x01 | train_fail | 2 | 0 | gate_fail, read_fail or timed_out |
| 0x01 | rx_lost | 3 | 0 | a PRBS burst showed a lost receiver (see below) |
| 0x01 | trim_rail | 4 | 0 | any bit of 0x0d |
| 0x01 | asleep | 5 | 0 | idle, termination and receiver bias off |
| 0x01 | awake | 6 | 0 | enables on and t_wake passed, bursts may run |
| 0x01 | gate_fail | 8 | 0 | the last gate training found no static preamble |
| 0x01 | read_fail | 9 | 0 | a DQ had no complete delay window or a Vref range at a ladder end |
| 0x01 | timed_out | 10 | 0 | a training step ran past train_timeout and was stopped |
| 0x02 | zqpd | 5:0 | 40 | driver pull-down code |
| 0x02 | zqpu | 13:8 | 40 | termination pull-up code |
| 0x03 | gate_open | 5:0 | 6 | UI into the announcement word at which the strobe gate opens |
| 0x04 | rx_latency | 5:0 | 4 | decision index of burst bit 0 (latency target T) |
| 0x05 | burst_length | 6:0 | 8 | data words per burst, 0 counts as 1 |
| 0x06 | t_wake | 15:0 | 128 | word clocks from the enables to the first burst after idle or reset (256 ns) |
| 0x07 | zq_timeout | 15:0 | 2048 | word clocks for a whole ZQ calibration |
| 0x08 | train_timeout | 15:0 | 256 | units of 1024 word clocks for each offset, gate or read training step |
| 0x09 | vref_dwell | 15:0 | 100 | word clocks of settling after every Vref change in read training (200 ns) |
| 0x0a | zq_settle | 7:0 | 16 | word clocks after every replica code change, four more are always added |
| 0x0b | cal_bursts | 7:0 | 4 | bursts per offset measurement, 0 counts as 1 |
| 0x0c | grid_first | 6:0 | 30 | first Vref code of the coarse grid |
| 0x0c | grid_count | 11:8 | 6 | Vref codes in the coarse grid, 0 counts as 1 |
| 0x0c | grid_step | 15:12 | 0 | code step of the coarse grid, 0 means 16 |
| 0x0d | trim_rail | 15:0 | 0 | bit 2k: even sampler of DQ k railed, bit 2k+1: odd sampler (read only) |
| 0x0e | exit_errors | 7:0 | 0 | bit errors over all DQ in the first burst word after the last idle exit (read only) |
| 0x0f | bits | 15:0 | 0 | bits compared on each DQ in PRBS bursts, low half, saturating (read only) |
| 0x10 | bits | 31:16 | 0 | high half |
| 0x18 + k | errors | 15:0 | 0 | bit errors of DQ k in PRBS bursts, saturating (read only) |
| 0x20 + 4k | vref | 6:0 | 78 | Vref code of DQ k (78 is 0.77 VDD) |
| 0x21 + 4k | delay | 7:0 | 128 | strobe delay code of DQ k |
| 0x22 + 4k | trim_even | 6:0 | 64 | trim of the sampler on rx_clk rising |
| 0x23 + 4k | trim_odd | 6:0 | 64 | trim of the sampler on rx_clkb rising |
| 0x40 + 2k | window | 15:0 | 0 | first [7:0] and last [15:8] passing delay of the window read training chose (read only) |
| 0x41 + 2k | vref_range | 14:0 | 0 | lowest [6:0] and highest [14:8] passing Vref at the chosen delay (read only) |

Counters and rx_lost only count bursts that belong to the PRBS run, so training scans leave them alone. A sequencer's
result and a port write to the same field in the same cycle resolve in favour of the sequencer.

## Bursts

A burst is one announcement word with `burst_next` set, then burst_length data words with `tx_burst` set. Between bursts
`tx_word` is all ones, so the POD drivers stay released. The generators advance only on data words and the checkers only
on received words, so the sequence runs on across bursts, idle included. DQ k starts its generator from seed
0x7f - 23k, so neighbours carry different bits.

The gate opens at gate_open UI into the announcement word and closes at gate_open + 16 burst_length + 28 UI, the middle
of the static postamble (2 tCK static and 6 tCK toggling preamble, the data, 6 tCK toggling and 2 tCK static
postamble, 1 tCK = 2 UI). The next burst starts no earlier than four words after the close word, when the sampler
clocks are known to be still. A word still missing eight words after the close word is counted as 16 errors, and the
deserialisers and FIFOs are re-armed before the next announcement.

## Receive path

Each DQ has a deserialiser on its own sampler clocks. `rx_q_even` is taken on `rx_clkb` rising and `rx_q_odd` on
`rx_clk` rising. Decision 0 is made by the first sampler clock edge after the re-arm is released, whichever of the two
clocks it is, decisions 0 to T-1 are dropped and words are built from decision T on. The last word is delivered by the
toggling postamble edges.

Words cross into the word clock through a 4-word asynchronous FIFO with gray pointers and two-flop synchronisers in
both directions. The re-arm is a word clock flop that resets the write side asynchronously while the strobe is
stopped, and clears the read side synchronously at the same time, so every burst starts with an empty FIFO.

The flow must treat these paths as timing exceptions:

- `arm_n` into the sampler clock domains is released while those clocks are still (false path for recovery).
- The burst's latency and word count reach the deserialisers from word clock flops that only change while the
  deserialisers are held in re-arm (quasi-static).
- `even_capture` and `clkb_seen` on `rx_clkb` are read on the next `rx_clk` rising edge, a half-cycle path at 4 GHz.
- The FIFO memory, written on the sampler clock, is read on the word clock only after its write pointer has passed
  the two-flop synchroniser, so the path from the memory to the checker is asynchronous.

## Calibration and training

We run the steps one at a time, and the whole sequence in the order ZQ, offset, gate, read. A step that fails keeps
the codes it had, except where noted.

- ZQ: the pull-up code is found by a 6 b successive approximation on the replica against RZQ (zq_phase 0), once with
  zq_swap 0 and once with zq_swap 1. The two codes are averaged and rounded to nearest, half up. The pull-down is then
  searched the same way against the calibrated pull-up (zq_phase 1), while zqpu carries the new pull-up code. A
  search code of 0 or 63, or a run past zq_timeout, sets zq_fail and leaves both codes as they were. `zq_clk` is the
  word clock divided by two (250 MHz) and runs only with `zq_active`.
- Offset: with `cal` set and bursts running, each of the 16 samplers is searched on its own by successive
  approximation for the highest trim code that still reads more than half ones over cal_bursts bursts. That code and
  the next one are measured again, and the one nearer half ones is kept. A result of 0 or 127 sets its trim_rail bit
  and keeps the previous trim.
- Gate: every step is a trial of two bursts, and a DQ passes a trial when the first sent word is found in both bursts
  at the same decision index (its bit latency) with no word missing. With the gate at UI 0, delay codes 0, 4, 8 and so
  on to 252 are tried. Each DQ takes the middle of its run of passing codes with one latency whose middle is nearest
  code 128. A DQ without such a run of at least three codes is left out of the gate decision and fails read training
  instead.

  The gate is then stepped down from 63, one trial a step, with each DQ at its own code. While the opening moves up
  the toggling preamble the latency grows by two every two UI. A gate that opens while the strobe is high still passes
  the late rising edge, so the latency reaches its final value one UI before the static preamble and keeps it from
  there on. A DQ is flat at a step when it passed this step and the two above with one latency. gate_open is placed at
  the first step where at least half of the DQ that took part are flat, two UI below the top of the flat stretch. The
  opening then lies two to three UI into the static preamble, and the close, which follows the opening, as far into
  the static postamble. When the opening of the top step falls a few ps before a falling strobe edge, that step may be
  lost and the opening lies one to two UI in. Either way at least 1 UI of the 4 UI interval is left on both sides.
  With latency_auto set, rx_latency becomes the latency the lowest flat DQ showed there. No DQ with a usable code, or
  no flat step above UI 0, sets gate_fail.
- Read: at each Vref code of the coarse grid (after vref_dwell) the delay runs from 0 to 255, one burst a code, and a
  code passes when its burst is clean at latency T. Only a run of passing codes with both edges inside 0..255 counts,
  and the widest over the grid is kept. The delay is placed at its centre, rounded down, and Vref is then scanned
  from 0 to 127 at that delay, waiting vref_dwell after every step. Vref is placed at the centre of the longest
  passing run, rounded up. No complete window, or a Vref run that reaches 0 or 127, sets read_fail. The centred codes
  are still written where they exist, so a DQ with a clipped Vref range keeps working while the flag stands.
- A training step that runs past train_timeout is stopped with its codes unchanged, and the whole sequence ends there.

## Lost receiver

PRBS7 holds at most six zeros and seven ones in a row. Seven zeros or eight ones in a row inside one burst on a DQ,
or a missing word, set rx_lost. A receiver stuck at 0 or 1 is therefore caught even where its errors alone would
look like a bad eye.

## Idle

Idle entry waits for a running calibration to end, stops new bursts, lets the last burst finish (its gate closes in
the postamble), and clears `odt_en` and `rx_en` two word clocks after that burst is checked. Generators and checkers stand on the same word and every trained
code stays in its register. Exit sets the enables, waits t_wake and lets the bursts run again with the gate at its
trained time. The first word of the first PRBS burst after exit is compared bit by bit with the word sent, and the sum
over all DQ goes to exit_errors. The same wake-up wait follows reset. Assertions in simulation check that every
trained code leaves idle as it entered.
