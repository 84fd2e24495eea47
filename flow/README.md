# Flow

The logic with its 16:8 transmit stage (`lyspod_top`, holding `lyspod_logic` and `ser16to8`) is the
only drawn block of the slice. It goes through the stock OpenROAD flow (ORFS) in `$FLOW_HOME` on the
asap7 platform, from `rtl/` to a routed layout. We keep only the design's configuration and
constraints here, with no router or generator of our own.

| File | Content |
|---|---|
| `config.mk` | ORFS design configuration |
| `constraints.sdc` | clocks, derate, crossings and port budgets, in ps |
| `post_cts.tcl` | timing repair after the clock tree |
| `derated_timing.tcl` | derated timing at both corners after the final step |
| `run.py` | runs the flow, prints the figures and draws the layout |
| `plot_layout.py` | draws the routed GDS into a PNG with the klayout module of `$PYTHON_EXE` |

## Running it

The sign-off runs it as bench `flow`, and `make flow` runs it on its own:

```sh
make flow        # python3 flow/run.py --work build/flow --cores 4
```

`run.py` calls `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=WORK FLOW_VARIANT=base
NUM_CORES=N finish` with `TMPDIR=/tmp`, N being the machine's cores up to 4. The work folder is
`$SIGNOFF_DIR/flow` when the sign-off runs it as a bench, else `build/flow`; it is never committed.
`--report-only` reads the reports of an earlier run. It prints:

| Figure | Source |
|---|---|
| `cells`, `flip_flops` | `reports/.../synth_stat.txt`, the flow's own synthesis report; the cell lines must add up to its total |
| `setup_slack_slow_ns`, `hold_slack_slow_ns` | `reports/.../6_derated_timing.rpt`, corner slow |
| `setup_slack_fast_ns`, `hold_slack_fast_ns` | the same report, corner fast |
| `route_violations` | `reports/.../5_route_drc.rpt`, checked against the router's last count in `5_2_route.log` |

A missing report, an unparsed line or a report that disagrees with the log makes the script exit
with status 1 and an error message. It never prints a figure it did not read. It then draws
`lyspod_top.png` into the work folder with `plot_layout.py` from the run's own `6_final.gds`, and
fails if it cannot, and prints the CPU minutes of the flow's processes. `make layout-plot`
draws `doc/plots/logic_layout.png` from the GDS of the last `make flow`.

## SystemVerilog front end

This ORFS (OpenROAD 26Q2, Yosys 0.69) reads SystemVerilog through `SYNTH_HDL_FRONTEND = slang`.
The flow then calls the `read_slang` built into Yosys with all files at once, `-D SYNTHESIS`,
`--ignore-assertions` and `--top lyspod_top`. The simulation checks (`lyspod_idle_checks`) drop
out under `SYNTHESIS`.

## Cells and corners

The slice is built on ASAP7's low-threshold devices, and the logic uses the kit's LVT cells
(`ASAP7_USE_VT = LVT`), as the lane's flip-flops do. The asap7 platform defaults to its fast
corner. We set `CORNER = WC`, so synthesis maps onto the slow Liberty, and `CORNERS = slow fast`
with `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)` and `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)`, so every
step after synthesis times and repairs both. The SDC carries the 5 % cell derate, so the flow
repairs against derated timing, with 10 ps of setup and hold margin (`SETUP_SLACK_MARGIN`,
`HOLD_SLACK_MARGIN`).

The port budgets on the word clocks are taken at the mean clock arrival at the registers
(`at_mean_arrival` from `/opt/signoff/sdc.tcl`), which exists only once the tree is built. The
flow's own repair after the tree is therefore skipped (`SKIP_CTS_REPAIR_TIMING = 1`), and
`post_cts.tcl` sets `::clock_tree_built`, reads the SDC again and then repairs and legalises.
ORFS unsets `SDC_FILE` in that step, so the path is passed as `LYSPOD_SDC`.

ABC buffers the synthesised netlist for its own load model (about 1000 BUFx2). We set
`REMOVE_ABC_BUFFERS = 1`, which takes them out at the floorplan and skips the floorplan's setup
repair; repair_design buffers the nets that need it during placement. At 40 % utilisation the
placer runs without its routability passes (`GPL_ROUTABILITY_DRIVEN = 0`). Every cell is placed with
one site of padding on each side (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and
`CELL_PAD_IN_SITES_DETAIL_PLACEMENT`). Pin access works out each cell's access points against its
neighbours' pins, and with abutted cells it took 11.5 CPU minutes of global routing in the sign-off
run of 2309f54; padded, it took 0.8 minutes, and detailed routing about 5 minutes less, with both
corners still met (flow runs of 2309f54's logic outside the sign-off, with one and with two sites:
through routing 122.6 and 121.0 CPU minutes against about 138, setup slack at slow +20.0 and +18.7 ps,
hold at fast +13.6 and +12.0 ps).

Global routing computes the pin access points and keeps them in the database. The detailed router
would compute them again (24 CPU minutes in one routed run). `DETAILED_ROUTE_ARGS` replaces the
whole argument list of the flow's `detailed_route` call, so it holds the flow's own arguments for
this platform (`-droute_end_iter 64` from `DETAILED_ROUTE_END_ITERATION`, `-verbose 1` and
`-drc_report_iter_step 5`) with `-no_pin_access` added.

## Constraints

| Clock | Port | Period | Note |
|---|---|---|---|
| `clk_word` | `clk_word` | 2000 ps | word clock |
| `clk_fast` | `clk_fast` | 1000 ps | half-words and the FIFOs' pointer synchronisers, rises with every `clk_word` edge |
| `rx_clk_k` | `rx_clk[k]` | 250 ps | even sampler, rises at 0 |
| `rx_clkb_k` | `rx_clkb[k]` | 250 ps | odd sampler, rises at 125 ps |

`clk_word` and `clk_fast` are one clock family: ser16to8 takes the upper half of a word on the next
word edge itself, from the word that edge replaces, which hold timing keeps. The two sampler clocks
of one DQ are timed against each other, because the deserialiser reads `even_capture` and
`clkb_seen` (on `rx_clkb`) on the next `rx_clk` edge, a 125 ps path. Between the word clocks and each
DQ's sampler clocks every path keeps a data-path bound (`set_max_delay -ignore_clock_latency`) and
has no hold check (`set_false_path -hold`):

- one word period from the word clock: `arm_n` (released while the sampler clocks are still) and
  the framing plan (changed only under `arm_n`);
- one sampler period from the FIFO's Johnson write pointer into the first stage of its synchroniser
  on `clk_fast`, so that the pointer changes one bit at a time there;
- one `clk_fast` period into the word clock: the FIFO memory, read as early as one `clk_fast`
  period after its pointer reached the synchroniser, and the deserialiser's word order;
- one word period from each FIFO's third word into gate training and the record ring, because
  gate training reads it after the burst, with the sampler clocks still.

| Ports | Clock | Input or output delay | Reason |
|---|---|---|---|
| `rst_n`, `reg_addr`, `reg_write`, `reg_wdata` | `clk_word`, mean arrival | 400 ps in, min 0 | host on the word clock, a fifth of the period |
| `reg_rdata` | `clk_word`, mean arrival | 400 ps out, min 0 | leaves 1200 ps for the combinational read |
| codes, enables, ZQ controls, `zq_clk` | `clk_word`, mean arrival | 400 ps out, min 0 | analog settles over many words |
| `tx_half`, `gate_half`, `first_half` | `clk_fast`, mean arrival | 500 ps out, min 0 | the serialisers take a half-word half a 1 GHz period later |
| `tx_burst`, `burst_next` | `clk_word`, mean arrival | 400 ps out, min 0 | as the analog controls |
| `rx_q_even[k]` | `rx_clk_k` at the port | 50 ps in, min 0 | taken on `rx_clkb` 125 ps later |
| `rx_q_odd[k]` | `rx_clkb_k` at the port | 50 ps in, min 0 | taken on `rx_clk` 125 ps later |
| `zq_q` | none | max delay 2000 ps, no hold | enters a two-flop synchroniser |

The samplers fire on the sampler clock as it reaches the logic's port, not on the logic's clock
tree, so their decisions are budgeted from the port's edge. Taken at the mean arrival of the
`rx_clk` tree (80 ps), the budget lost the tree's 35 ps lead over the two-flop `rx_clkb` tree and
every `even_capture` missed by up to 16 ps after global routing. The lane's flip-flop takes the
sampler's decision 38 ps after the clock edge at ss_hot, inside the 50 ps given here.

Inputs are driven by `BUFx2_ASAP7_75t_L`, outputs carry 2 fF, and every clock has 10 ps of setup
and 5 ps of hold uncertainty.

## Derate

The SDC sets `set_timing_derate -cell_delay` of 0.95 early and 1.05 late. `derated_timing.tcl`
runs as `POST_FINAL_REPORT_TCL`, at the end of the flow's final step, where the design is loaded
with both corners and the parasitics extracted by OpenRCX. It sets the same derate, writes the worst
setup and hold slack of each corner to `6_derated_timing.rpt` in the session's time unit (ps), and
the worst paths to `6_derated_setup_CORNER.rpt` and `6_derated_hold_CORNER.rpt`. Net delays are not
derated.

## Results

The flow bench of the sign-off run of commit b8ef0cd (`.ci/run` on a clean clone, 4 threads, with
the other benches on the same 8 cores), figures from the flow's own logs and reports:

| Step | Wall time | CPU time | Result |
|---|---|---|---|
| synthesis (`1_1` to `1_synth`) | 1 min 7 s | 1.1 min | 14345 cells, 2372 flip-flops, 2026 um2 |
| floorplan | 1 min 8 s | 1.2 min | 40 % utilisation |
| placement | 3 min 10 s | 4.7 min | |
| clock tree and repair (`4_1_cts`) | 1 min 31 s | 2.5 min | |
| global route and repair (`5_1_grt`) | 1 min 48 s | 3.6 min | pin access kept for the detailed router |
| detailed route (`5_2_route`) | 21 min 20 s | 80.5 min | 3282, 281, 144, 1 and 0 violations after passes 1 to 5 |
| fill, final report and derated timing | 2 min 22 s | 3.0 min | 2144 um2, 42 % utilisation |
| whole flow with the layout picture | 32 min 30 s in its steps | 97.2 min | five flow rows met |

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow, 5 % cell derate | +16.8 ps | +30.1 ps |
| fast, 5 % cell derate | +68.5 ps | +13.8 ps |

In the routed result of 849b297 (14067 cells, before lyspod_top took the Vref decode) the tightest
setup paths at the slow corner were the sampler clocks' full-cycle paths into the FIFO's slot flops
(from +20.0 ps), the deserialiser's start and framing flops kept at least +39.0 ps and the 125 ps
paths from `rx_clkb` to `rx_clk` +28.6 to +33.6 ps (OpenSTA `report_checks` with the 5 % derate on
that result and its SPEF). These path reports were not made again on b8ef0cd, whose worst slow
setup paths are again on a FIFO's write side (DQ 6 `write_pointer` into `slot_high`, +16.8 ps).

The final step's OpenSTA matches no SPEF record of 96 nets of the sampler clock trees
(460 warnings STA-1650 in `6_report.log`): their names come from the bus ports `rx_clk[k]` and
`rx_clkb[k]` (`clkbuf_3_2__f_rx_clk\[5\]`), and those nets are timed without wire parasitics. With
the flow's placement estimate of every net's RC instead of the SPEF (`estimate_parasitics
-placement` on the routed result of 849b297, 5 % derate) the worst slacks were +13.4 ps setup at the
slow corner and +10.2 ps hold at the fast corner, so both corners stayed met; the SPEF figures above
are the rows. This estimate was not made again on b8ef0cd.
Scalar per-DQ clock ports would give the tree nets names that the SPEF reader matches (README, Open
points).

The size follows from the logic's six recorded size steps ("Design notes", Logic): 36236 cells
with 5991 flip-flops at the start, 14130 with 2358 after the sixth, 14067 with 2372 once each DQ
framed its words at its own bit latency, and 14345 now that lyspod_top decodes the Vref selects,
against the 8000 of row flow_cells, which stays in `signoff/pending` as out of reach. Detailed
routing takes 80.5 of the 97.2 CPU minutes: its first pass leaves 3282 violations, and four more
passes clear them.
