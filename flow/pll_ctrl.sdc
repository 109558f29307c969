# pll_ctrl: clocks, ports, crossings and derates, for the stock flow and for flow/timing.tcl.
# Units: ns and pF (the kit's sky130_fd_sc_hd Liberty).

# ---- clocks (the architecture, pll_ctrl) ----
# reference, 25 MHz
create_clock -name ref_clk -period 40 [get_ports ref_clk]
# divided ring clock: the ring's maximum over the smallest ratio that the divider takes (N = 16).
# The drawn ring's maximum is 2.56 GHz (band 7, Vctrl = Vdd, ff, 1.89 V, -40 C, its extraction);
# with the divider's 10% margin over it, 2.82 GHz / 16 = 176 MHz: constrained at 5.6 ns
create_clock -name fb_clk -period 5.6 [get_ports fb_clk]
# APB clock, up to 50 MHz
create_clock -name pclk -period 20 [get_ports pclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drive, load and slew ----
# each input driven by a buf_4 (the SoC's or the analog top's driver), each output into 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# ---- APB (pclk domain): the bus master's clock-to-output and setup ----
set apb_in [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max 8 $apb_in
set_input_delay -clock pclk -min 1 $apb_in
set_output_delay -clock pclk -max 8 $apb_out
set_output_delay -clock pclk -min 0 $apb_out

# ---- analog controls and the lock pin (ref domain, gated by the fb domain's ref_lost) ----
# The analog blocks take them as levels, and so does the SoC the lock pin; cp_en, pfd_rst, sel_pll
# and lock are also forced by ref_lost from the fb domain. Each output settles within half a
# reference period of its launching edge, whichever domain launches it.
set analog_out [get_ports {bias_en band[*] cp_code[*] cp_en pfd_rst n_div[*] vp_en vp_tap[*] \
                             sel_pll sel_ref lock}]
# bound on the analog controls and the lock pin, from either launching domain
set_max_delay 20 -to $analog_out

# ---- asynchronous inputs: the reset and the straps ----
# rst_n clears the three reset synchronisers (ref, fb, pclk) at once (asynchronous assert) and is released by each
# domain's own two flops; the straps are tied pins read once on the first cycle out of reset.
# Each keeps a bound of half a reference period (20 ns) and no hold check.
set async_in [get_ports {rst_n strap_en strap_n[*] strap_bypass}]
set_input_delay -clock ref_clk 0 $async_in
# bound on the asynchronous inputs (reset and straps): no path from them may take longer
set_max_delay -ignore_clock_latency 20 -from $async_in
# no hold check on the asynchronous inputs: their timing is held by the synchronisers
set_false_path -hold -from $async_in

# ---- crossings (rtl/README's list, (a) to (f)) ----
# Every crossing ends on a two-flop synchroniser, or on a register that takes a word held steady
# while a toggle passes two flops (d, e). Each direction keeps a bound of the faster clock's
# period, so that a Gray count's bits arrive within one period of each other and a held word has
# settled before its toggle is seen; hold is not checked across domains.
# (a) fb count, (c) ref_lost as request toggle: fb into ref
set_max_delay -ignore_clock_latency 5.6 -from [get_clocks fb_clk] -to [get_clocks ref_clk]
# (b) heartbeat, (f) lock_clear: ref into fb
set_max_delay -ignore_clock_latency 5.6 -from [get_clocks ref_clk] -to [get_clocks fb_clk]
# (c) ref_lost as a level: fb into pclk
set_max_delay -ignore_clock_latency 5.6 -from [get_clocks fb_clk] -to [get_clocks pclk]
# (d) CTRL word and its request toggle: pclk into ref
set_max_delay -ignore_clock_latency 20 -from [get_clocks pclk] -to [get_clocks ref_clk]
# (e) status word and the acknowledge toggle: ref into pclk
set_max_delay -ignore_clock_latency 20 -from [get_clocks ref_clk] -to [get_clocks pclk]
# no hold check across the three asynchronous domains (each crossing above is synchronised)
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks pclk]
