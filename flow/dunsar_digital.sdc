# dunsar_digital: constraints at the channel's 20 MS/s clock.
# Port delays count from the mean clock arrival at the registers (/opt/signoff/sdc.tcl): '-clock clk'
# before the tree, a reference pin once ::clock_tree_built is 1 (post_cts.tcl, final timing).
source /opt/signoff/sdc.tcl

# clk high 12.5 ns of 50 (track); falling edge samples, rising edge ends the conversion
create_clock -name clk -period 50.0 -waveform {0.0 12.5} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The channel's output register and the system's logic drive the inputs; the comparator pair's
# trim switches, the SAR's cal gates and a system register load the outputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.020 [all_outputs]
set_load 0.050 [get_ports cal]
# biasn and biasp each switch a half-step unit in both comparators: twice a trim bit's load
set_load 0.040 [get_ports {biasn biasp}]
set_max_transition 1.5 [current_design]

set outside [at_mean_arrival clk]

# d, done: the channel's output register takes them on the rising clk and holds them until the
# next: valid from at most 3 ns (transistor flip-flop clock-to-output at ss, 1.62 V, and its wire),
# changing no sooner than 0.2 ns after the rising edge. Captured here on the falling edge.
set_input_delay {*}$outside -max 3.0 [get_ports {d[*] done}]
set_input_delay {*}$outside -min 0.2 [get_ports {d[*] done}]

# recal: a request from the system's logic, launched on the rising clk
set_input_delay {*}$outside -max 10.0 [get_ports recal]
set_input_delay {*}$outside -min 0.5 [get_ports recal]

# rst_n is asynchronous and goes only to the reset synchroniser's two flip-flops: its assertion
# needs no clock, its release is resynchronised there. A bound of one track phase keeps the
# path from the pin short; hold and removal have no meaning for an asynchronous input.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 12.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cal, the bias units, the trims, cal_done change on the rising clk and must settle in track: 2 ns
# before the falling (sampling) edge, so the comparators' trim capacitors and the SAR see them settled.
set_output_delay {*}$outside -clock_fall -max 2.0 [get_ports {cal biasn biasp cal_done trim_a[*] trim_b[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {cal biasn biasp cal_done trim_a[*] trim_b[*]}]

# code, code_valid change on the falling clk; the system takes them on the next rising clk
set_output_delay {*}$outside -max 5.0 [get_ports {code[*] code_valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] code_valid}]
