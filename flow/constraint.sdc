# Foyl logic: clocks, port budgets and derates for the OpenROAD flow.
current_design foyl_logic

# Reference from the board, 40 MHz.
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]
# APB, 100 MHz.
create_clock -name pclk -period 10.0 [get_ports pclk]
# The tap (ring / 2) clocks the slip detector and psdiv's release, whose results count from the
# tap-lock step on, where the loop holds the tap at 40 MHz x (8 + S): 320 to 400 MHz.
create_clock -name tap_clk -period 2.5 [get_ports tap_o]
# fb is psdiv's output, tap or I clock / (8 + S). In the band search the ring may run at its top
# band: 1966 MHz at most (ff -40 C, vctrl 1.2 V; docs/design/ring.md), so fb <= 983 / 8 = 123 MHz
# (8.1 ns); its Gray counter must count right there, and 6 ns gives it a third more.
create_clock -name fb_clk -period 6.0 [get_ports fb]

# The four clocks come from unrelated sources (board, APB, ring); every crossing goes through
# foyl_sync, foyl_bus_sync or a Gray word (docs/design/logic.md, Clock domains).
set_clock_groups -asynchronous -group ref_clk -group pclk -group tap_clk -group fb_clk

# 5 % on every cell and net, early and late, on top of each corner's Liberty.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB: 20 % of the period each side.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max 2.0 -clock pclk $apb_in
set_input_delay -min 0.1 -clock pclk $apb_in
set_output_delay -max 2.0 -clock pclk [get_ports {prdata[*] pready pslverr}]
set_output_delay -min 0.0 -clock pclk [get_ports {prdata[*] pready pslverr}]

# late and miss reach two-flop synchronisers on ref; q1 q0 on the tap's: bounded, not timed whole.
set_input_delay -max 5.0 -clock ref_clk [get_ports {late miss}]
set_input_delay -min 0.1 -clock ref_clk [get_ports {late miss}]
set_input_delay -max 0.2 -clock tap_clk [get_ports {q0 q1}]
set_input_delay -min 0.05 -clock tap_clk [get_ports {q0 q1}]

# rst_n asserts every reset synchroniser at once and is released through them in each domain.
set_false_path -from [get_ports rst_n]

# The analog's controls and lock are ref-domain flops (gated by pclk's lor): 20 % of the ref period.
set ana_out [get_ports {pd en_cp preset i0 i1 b0 b1 b2 t0 t1 t2 t3 sel_tap s0 s1 rst_div byp en_o lock}]
set_output_delay -max 5.0 -clock ref_clk $ana_out
set_output_delay -min 0.0 -clock ref_clk $ana_out
