# plumram_bist_ctrl timing constraints

current_design plumram_bist_ctrl

# Clocks: CLK at the macro's pin (virtual here) clocks the user's flops and the core's; GCLK is
# CLK through the control's nand2_1 and inv_2 (0.073 ns fast, 0.171 ns slow, OpenSTA, 15 fF) and
# the test mux's lgcp_1 (about 0.05 ns fast, 0.15 ns slow, kit Liberty)
create_clock -name CLK -period 10
create_clock -name GCLK -period 10 [get_ports GCLK]
set_clock_latency -source -early 0.12 [get_clocks GCLK]
set_clock_latency -source -late 0.33 [get_clocks GCLK]
set_clock_uncertainty -setup 0.2 [get_clocks {CLK GCLK}]
set_clock_uncertainty -hold 0.05 [get_clocks {CLK GCLK}]
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports GCLK]

# Derates: 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set user_in  [get_ports {TSTART WADIS}]
set core_in  [get_ports {Q[*]}]
set mux_out  [get_ports {CEN_T WEN_T ADIS_T A_T[*] D_T}]
set user_out [get_ports {TDONE_T TFAIL_T TADDR_T[*]}]

# Drivers and loads: kit cells outside; the isolation gate's input (about 3 fF), D_T's 16 mux
# inputs, and a few fF of wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $user_in $core_in]
set_load 0.010 [concat $mux_out $user_out]
set_load 0.060 [get_ports D_T]

# RST_N (VDDT_OK) is asynchronous to GCLK: it only resets, and its release reaches the state
# flops through the two-flop synchronizer inside
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports RST_N]
set_input_delay 0 -clock CLK [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# From the user's flops on CLK: clock-to-Q and the chip's wiring within 2 ns; a kit flop's
# clock-to-Q is at least 0.106 ns (dfrbpq_1, fast corner)
set_input_delay -max 2.0 -clock CLK $user_in
set_input_delay -min 0.1 -clock CLK $user_in

# From the core's sense amplifiers: Q valid within t_access (5 ns at most from CLK); it changes
# no sooner than the fastest read access (about 1.6 ns), taken as 1 ns
set_input_delay -max 5.0 -clock CLK $core_in
set_input_delay -min 1.0 -clock CLK $core_in

# To the core's input flops through the isolation and2/or2 and one mux2 (0.6 ns slow, 0.1 ns
# fast at most/least, kit Liberty): the pin contract's setup (CEN 0.3 ns, the largest) and hold
# (0.15 ns, every pin) to CLK at the pins
set_output_delay -max 0.9 -clock CLK $mux_out
set_output_delay -min -0.05 -clock CLK $mux_out

# To the user's flops on CLK through the isolation and2: their setup (0.19 ns at slow) and the
# chip's wiring within 2 ns; a kit flop's hold is negative (-0.02 ns fast), taken as 0
set_output_delay -max 2.3 -clock CLK $user_out
set_output_delay -min 0.0 -clock CLK $user_out
