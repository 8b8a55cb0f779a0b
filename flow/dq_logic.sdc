# Constraints of the data slice's logic (dq_logic_top, Width 16) on asap7: times in ps, loads in fF.
# Read by the flow at synthesis, sourced again after the clock tree (flow/post_cts.tcl), so that
# the port budgets count from the tree's mean clock arrival at the registers.

current_design dq_logic_top

# ------------------------------------------------------------------ clocks, as they run
# clk_i: the controller's word clock, 500 MHz.
create_clock -name clk_i -period 2000 [get_ports clk_i]
# clk_tx_i: the 2 GHz transmit clock (prbs7_gen, serialiser).
create_clock -name clk_tx_i -period 500 [get_ports clk_tx_i]
# clk_rx_i: clk2 from rx_demux, 2 GHz while the strobe runs (the deserialiser alone; word_align and
# prbs7_chk run on clk_i, on the deserialiser's bank of a burst's words).
create_clock -name clk_rx_i -period 500 [get_ports clk_rx_i]

# Jitter and the tree's residual uncertainty, a budget for every clock.
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5 % on-chip variation, early and late, on cells and nets; it stays in force through repair and
# the final timing.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------ drivers and loads
set clock_ports [get_ports {clk_i clk_tx_i clk_rx_i}]
set ctl_inputs  [get_ports {rst_ni reg_addr_i[*] reg_wr_i reg_wdata_i[*] zq_cmp_i wr_req_i rd_req_i}]
set ctl_outputs [get_ports {reg_rdata_o[*] zq_cmp_en_o zq_sel_pd_o zq_pu_o[*] zq_pd_o[*] pu_o[*] pd_o[*]
                            tpu_o[*] slew_o[*] tx_en_o rx_en_o vref_o[*] delay_o[*] trained_o fail_o
                            step_o[*] burst_ack_o}]
set tx_inputs   [get_ports {tx_word_i[*]}]
set tx_outputs  [get_ports {tx_word_ready_o d_o[*]}]
set rx_inputs   [get_ports {q_i[*]}]
set rx_outputs  [get_ports {rx_word_o[*] rx_valid_o rx_word_idx_o[*]}]

# The driver: the kit's BUFx4, of the first threshold flavour by name among those loaded.
set driver [lindex [lsort [lmap cell [get_lib_cells */BUFx4_ASAP7_75t_*] {get_property $cell name}]] 0]
set_driving_cell -lib_cell $driver -pin Y [concat $clock_ports $ctl_inputs $tx_inputs $rx_inputs]
set_load 3 [concat $ctl_outputs $tx_outputs $rx_outputs]

# ------------------------------------------------------------------ port budgets
# Each port's delay counts from the mean clock arrival at its domain's registers
# ('-clock CLK' before the tree, '-clock CLK -reference_pin PIN' after it).
source /opt/signoff/sdc.tcl

# Controller side (2000 ps): 30 % of the period outside, each way (the register read is
# combinational from reg_addr_i to reg_rdata_o and keeps 40 % inside); inputs hold 50 ps.
set at_ctl [at_mean_arrival clk_i]
set_input_delay  {*}$at_ctl -max 600 $ctl_inputs
set_input_delay  {*}$at_ctl -min 50  $ctl_inputs
set_output_delay {*}$at_ctl -max 600 $ctl_outputs
set_output_delay {*}$at_ctl -min 0   $ctl_outputs

# Transmit side (500 ps): tx_mux4 takes d_o, and the controller tx_word_i, on the same clock;
# 40 % of the period outside, each way.
set at_tx [at_mean_arrival clk_tx_i]
set_input_delay  {*}$at_tx -max 200 $tx_inputs
set_input_delay  {*}$at_tx -min 50  $tx_inputs
set_output_delay {*}$at_tx -max 200 $tx_outputs
set_output_delay {*}$at_tx -min 0   $tx_outputs

# Receive side (500 ps): rx_demux holds q0..q3 steady around clk2's rising edge and changes them
# about half a period after it: they settle at most 250 ps and change at least 100 ps after the edge.
set at_rx [at_mean_arrival clk_rx_i]
set_input_delay  {*}$at_rx -max 250 $rx_inputs
set_input_delay  {*}$at_rx -min 100 $rx_inputs
set_output_delay {*}$at_rx -max 200 $rx_outputs
set_output_delay {*}$at_rx -min 0   $rx_outputs

# ------------------------------------------------------------------ crossings
# Controller to receive side: rx_en_q (with rst_ni) resets the receive side's reset synchroniser
# (rst_rx_sync_q), whose release passes two flops of clk_rx_i; the alignment in use (align_use: the
# sequencer's, the trained or the register's alignment, and the framing compares' static values
# from it) is static while the receive side runs. Both are bounded to one controller period, and
# carry no hold check.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks clk_i] -to [get_clocks clk_rx_i]
set_false_path -hold -from [get_clocks clk_i] -to [get_clocks clk_rx_i]

# Receive side to controller: rx_done (a register of clk_rx_i) passes two flops in the sequencer
# (done_sync_q); the deserialiser's bank is static once rx_done is set, and the sequencer's scan
# reads it (through the scan's word multiplexer into word_align and prbs7_chk) only after the two
# flops. Bounded to one controller period, no hold check.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks clk_rx_i] -to [get_clocks clk_i]
set_false_path -hold -from [get_clocks clk_rx_i] -to [get_clocks clk_i]

# Controller and transmit side: one source. clk_i is clk_tx_i divided by four where both are made,
# their rising edges together at the ports (both clocks above start at 0), so the paths between
# them are timed as synchronous paths, with no exception: tx_en_q (a register of clk_i) into the
# transmit start's flop on clk_tx_i's falling edge (tx_start_q: half a clk_tx_i period from the clk_i
# edge that launches it, setup and hold both checked), and tx_prbs_q (CTRL.tx_prbs, static through
# a burst) into the serialiser at the next rising edge of clk_tx_i. Before, these paths were
# bounded to one controller period with no hold check, as between unrelated clocks, and the start
# passed a synchroniser whose first stage's release could meet a clk_tx_i edge: a write burst's
# first word moved by one clk_tx_i cycle (4 UI) with the phase between the clocks
# (the failures page, "The logic's repairs of commit 6707842").
# The reset input alone stays asynchronous to clk_tx_i: rst_ni clears the transmit side's flops
# at once, and its release reaches them while their data inputs are held at 0 (tx_en_q stays low
# for the controller's synchroniser's two clk_i edges and its own after rst_ni rises), so no flop
# of clk_tx_i can change at it. Bounded to one controller period, before tx_en_q can first rise,
# with no removal check, as before this change (timed as a synchronous path, its 600 ps input
# budget against the falling edge of clk_tx_i left a recovery check 441 ps short at ss: the flow
# bench's run of commit 6707842).
set_max_delay 2000 -ignore_clock_latency -from [get_ports rst_ni] -to [get_clocks clk_tx_i]
set_false_path -hold -from [get_ports rst_ni] -to [get_clocks clk_tx_i]
