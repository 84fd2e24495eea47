source /opt/signoff/sdc.tcl

set word_period    2000
set fast_period    1000
set sampler_period 250
set dq_count       8

# CLOCKS
# The 1 GHz clock rises with every word clock edge and once between them, so the two are one clock family.
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_fast -period $fast_period [get_ports clk_fast]

# rx_clkb rises half a strobe period after rx_clk, so the two are one clock family per DQ.
for {set k 0} {$k < $dq_count} {incr k} {
    create_clock -name rx_clk_$k -period $sampler_period -waveform [list 0 [expr {$sampler_period / 2}]] \
        [get_ports "rx_clk\[$k\]"]
    create_clock -name rx_clkb_$k -period $sampler_period -waveform [list [expr {$sampler_period / 2}] $sampler_period] \
        [get_ports "rx_clkb\[$k\]"]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# DERATE
# Cells run 5 % slow on late paths and 5 % fast on early ones, so that the flow repairs against the derated
# timing that the final report gives.
set_timing_derate -cell_delay -early 0.95
set_timing_derate -cell_delay -late 1.05

# CROSSINGS
# The word clock and each DQ's sampler clocks are asynchronous. Every crossing keeps a bound on its data path
# and has no hold check:
# - word clock to sampler clocks: arm_n (released while the sampler clocks are still) and the burst's framing
#   plan (changed only under arm_n), one word period;
# - sampler clocks to the 1 GHz clock: the FIFO's Johnson write pointer into its two-flop synchroniser, one
#   sampler period, so that it changes one bit at a time at the first stage;
# - sampler clocks to the word clock: the FIFO memory, read at the earliest one 1 GHz period after its write
#   pointer reached the synchroniser, and the deserialiser's word order, which stands still while it is read,
#   one 1 GHz period.
for {set k 0} {$k < $dq_count} {incr k} {
    set sampler_clocks [get_clocks [list rx_clk_$k rx_clkb_$k]]
    set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk_word] -to $sampler_clocks
    set_false_path -hold -from [get_clocks clk_word] -to $sampler_clocks
    set_max_delay -ignore_clock_latency $sampler_period -from $sampler_clocks -to [get_clocks clk_fast]
    set_false_path -hold -from $sampler_clocks -to [get_clocks clk_fast]
    set_max_delay -ignore_clock_latency $fast_period -from $sampler_clocks -to [get_clocks clk_word]
    set_false_path -hold -from $sampler_clocks -to [get_clocks clk_word]
    set_false_path -from [get_clocks clk_fast] -to $sampler_clocks
}

# Gate training reads each FIFO's third word after its burst, while the sampler clocks are still and with
# the write side held in re-arm, so the paths from it into the training's registers and the record ring
# have a whole word period.
set third_word_readers [get_cells {core.gate_train.* core.records.*}]
for {set k 0} {$k < $dq_count} {incr k} {
    set_max_delay -ignore_clock_latency $word_period -from [get_clocks [list rx_clk_$k rx_clkb_$k]] \
        -to $third_word_readers
}

# ELECTRICAL
set word_inputs [get_ports {rst_n reg_addr[*] reg_write reg_wdata[*]}]
set sampler_inputs [get_ports {rx_q_even[*] rx_q_odd[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L [concat $word_inputs $sampler_inputs [get_ports zq_q]]
set_load 2 [all_outputs]

# REGISTER PORT
# The host's flops sit on the same word clock, so a fifth of the period is left to it on each side. The
# combinational read from reg_addr to reg_rdata then has the remaining 1200 ps.
set outside [at_mean_arrival clk_word]
set_input_delay {*}$outside -max 400 $word_inputs
set_input_delay {*}$outside -min 0 $word_inputs
set_output_delay {*}$outside -max 400 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min 0 [get_ports {reg_rdata[*]}]

# ANALOG CONTROL
# Codes (the Vref selects decoded from theirs), enables, the ZQ controls and zq_clk come from registers on
# the word clock and reach analog blocks that settle over many word clocks. They are timed with the same
# fifth of the period.
set analog_outputs [get_ports {rx_en odt_en cal vref_fine[*] vref_coarse[*] dly_code[*] trim_even[*] trim_odd[*] zqpd[*] zqpu[*]
    zq_active zq_phase zq_code[*] zq_swap zq_clk}]
set_output_delay {*}$outside -max 400 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# TRANSMIT
# The half-words leave ser16to8's flops on the 1 GHz clock for the serialiser, which takes them half a period
# later. The burst flags go out with the word clock like the analog controls.
set half_outputs [get_ports {tx_half[*] gate_half[*] first_half}]
set fast_outside [at_mean_arrival clk_fast]
set_output_delay {*}$fast_outside -max 500 $half_outputs
set_output_delay {*}$fast_outside -min 0 $half_outputs
set_output_delay {*}$outside -max 400 [get_ports {tx_burst burst_next}]
set_output_delay {*}$outside -min 0 [get_ports {tx_burst burst_next}]

# ZQ COMPARATOR
# zq_q changes on zq_clk and enters the two-flop synchroniser in lyspod_zq, so it is bounded to one word period
# instead of being timed against a clock.
set_max_delay -ignore_clock_latency $word_period -from [get_ports zq_q]
set_false_path -hold -from [get_ports zq_q]

# SAMPLERS
# A decision is launched by its own sampler clock and taken by the deserialiser on the other one half a strobe
# period later. The samplers fire on the sampler clock as it reaches the logic's port, not on the logic's clock
# tree, so these budgets count from the port's edge: 50 ps of the 125 ps is left to the sampler to resolve and
# reach the logic (the lane's flip-flop takes the sampler's decision 38 ps after the clock edge at ss_hot, from
# its capture slack of 76 ps and setup of 11 ps).
for {set k 0} {$k < $dq_count} {incr k} {
    set_input_delay -clock rx_clk_$k -max 50 [get_ports "rx_q_even\[$k\]"]
    set_input_delay -clock rx_clk_$k -min 0 [get_ports "rx_q_even\[$k\]"]
    set_input_delay -clock rx_clkb_$k -max 50 [get_ports "rx_q_odd\[$k\]"]
    set_input_delay -clock rx_clkb_$k -min 0 [get_ports "rx_q_odd\[$k\]"]
}
