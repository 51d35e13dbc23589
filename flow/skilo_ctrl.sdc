# skilo_ctrl constraints, read by the flow and by scripts/flow.tcl's timing sessions

# Clocks
# fdiv is timed at 7.9 ns because the modulator's shortest clock, at ratio 12 and
# 1492 MHz, is 8.04 ns long.
create_clock -name ref_clk -period 10.417 [get_ports ref_clk]
create_clock -name fdiv -period 7.9 [get_ports fdiv]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every output drives a kit buffer's input (1.7 fF) and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref_clk fdiv}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n sclk sen sdi preset vlo vhi}]
set_load 0.010 [all_outputs]

# Inputs
# rst_n and preset come from logic on the chip's own ref tree, so once this
# block's tree is built they count from its registers' clock (started's clock
# pin) instead of from the port.
set inputs [get_ports {rst_n sclk sen sdi preset vlo vhi}]
set outside [list -clock ref_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    lappend outside -reference_pin [get_pins {started*/CLK}]
}
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# The serial port and the window comparators are asynchronous to ref and enter
# through two-flop synchronisers (sclk_sync, sen_sync, sdi_sync, vlo_sync,
# vhi_sync), so only their setup is kept.
set_false_path -hold -from [get_ports {sclk sen sdi vlo vhi}]

# Control outputs
# Each of en, rstb, hold, clrb, t, b and icp passes a buf_2 on its way to its block:
# 0.30 ns into 10 fF in the slow Liberty (ss, 100 C, 1.60 V). lock and sdo leave the
# IP and get the same allowance.
set_output_delay -clock ref_clk -max 0.30 [get_ports {en rstb hold clrb t[*] b[*] icp[*] lock sdo}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {en rstb hold clrb t[*] b[*] icp[*] lock sdo}]

# Divider modulus
# The mmd's counters take m and a on the prescaler edge that raises the next fdiv.
# At ss_m40 that edge comes 0.25 ns before the fdiv rise (load_ns 7.789 of an
# 8.038 ns ratio-12 period, 8.038 - 7.789 = 0.25; 0.19 ns at tt; mmd bench, runs
# mmd_ss and mmd_tt). fdiv reaches this block through a clkbuf_4 (0.35 ns into
# 30 fF, slow Liberty) and m and a go back through a buf_2 (0.30 ns), so they
# must leave 0.35 + 0.25 + 0.30 = 0.90 ns before the next fdiv edge here. The
# counter stage's own setup is not measured and gets 0.20 ns, which makes 1.10 ns.
set_output_delay -clock fdiv -max 1.10 [get_ports {m[*] a[*]}]
set_output_delay -clock fdiv -min 0.0 [get_ports {m[*] a[*]}]

# Crossings between ref and fdiv
# The divider side takes the word, the mode bits, the count gate and the modulate
# bit through two-flop synchronisers; the word and mode are static while it runs.
set_false_path -from [get_clocks ref_clk] -to [get_cells {frac_meta* nint_meta* mode_meta* gate_sync[0]*}]

# modulate_sync takes the modulate bit through two flops too, and rstb presets it
# and first_edge while fdiv is stopped: the divider's first edge comes 1.3 ns
# after rstb rises.
set_false_path -from [get_clocks ref_clk] -to [get_cells {modulate_sync* first_edge*}]

# rst_n releases the divider side while rstb still holds fdiv stopped.
set_false_path -from [get_ports rst_n] -to [get_clocks fdiv]

# The acknowledge enters ref through ack_sync. The count itself is held once the
# acknowledge has risen, two ref cycles before measured takes it.
set_false_path -from [get_clocks fdiv] -to [get_cells {ack_sync[0]*}]
set_false_path -from [get_cells count_fdiv*] -to [get_cells measured*]

# Search decisions
# keep_bit and out_of_pull, the comparisons of count_product with the target, are
# read only in DECIDE. The sequencer enters DECIDE one cycle after measured is
# loaded, and never in the cycle after a write of nint or frac (the write sends it
# to SETTLE, ALIGN_RESET or IDLE), so these paths have two ref cycles. A read of
# nint or frac comes a whole serial frame after its write. The logic bench's
# monitor fails every DECIDE, and every read of nint or frac, whose source changed
# on the edge before.
set_multicycle_path -setup 2 -from [get_cells -regexp {(nint|frac)\[[0-9]+\].*}]
set_multicycle_path -hold 1 -from [get_cells -regexp {(nint|frac)\[[0-9]+\].*}]

# Each nint and frac flop reloads itself through an enable mux, and a write lands
# on the next edge, so that path keeps its one cycle.
set_multicycle_path -setup 1 -from [get_cells -regexp {(nint|frac)\[[0-9]+\].*}] -to [get_cells -regexp {(nint|frac)\[[0-9]+\].*}]
set_multicycle_path -hold 0 -from [get_cells -regexp {(nint|frac)\[[0-9]+\].*}] -to [get_cells -regexp {(nint|frac)\[[0-9]+\].*}]
set_multicycle_path -setup 2 -from [get_cells measured*] -through [list [get_cells count_product*] [get_nets count_product*]]
set_multicycle_path -hold 1 -from [get_cells measured*] -through [list [get_cells count_product*] [get_nets count_product*]]
