# plumram_bist timing constraints

current_design plumram_bist

# Clocks: CLK at the macro's pin (virtual here) clocks the user's flops and the core's; GCLK is
# CLK through the control's nand2_1 and inv_2 (0.073 ns fast, 0.171 ns slow, OpenSTA, 15 fF)
create_clock -name CLK -period 10
create_clock -name GCLK -period 10 [get_ports GCLK]
set_clock_latency -source -early 0.07 [get_clocks GCLK]
set_clock_latency -source -late 0.18 [get_clocks GCLK]
set_clock_uncertainty -setup 0.2 [get_clocks {CLK GCLK}]
set_clock_uncertainty -hold 0.05 [get_clocks {CLK GCLK}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports GCLK]

# Derates: 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set user_in  [get_ports {TM TSTART WADIS CEN WEN A[*] D[*]}]
set core_in  [get_ports {Q[*]}]
set core_out [get_ports {CEN_C WEN_C ADIS_C A_C[*] D_C[*]}]
set user_out [get_ports {TDONE TFAIL TADDR[*]}]

# Drivers and loads: kit cells outside, a few fF of pin and wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $user_in $core_in]
set_load 0.010 [concat $core_out $user_out]

# From the user's flops on CLK: clock-to-Q and the chip's wiring within 2 ns; a kit flop's
# clock-to-Q is at least 0.106 ns (dfrbpq_1, fast corner)
set_input_delay -max 2.0 -clock CLK $user_in
set_input_delay -min 0.1 -clock CLK $user_in

# From the core's sense amplifiers: Q valid within t_access (5 ns at most from CLK); it changes
# no sooner than the fastest read access (about 1.6 ns), taken as 1 ns
set_input_delay -max 5.0 -clock CLK $core_in
set_input_delay -min 1.0 -clock CLK $core_in

# To the core's input flops: the pin contract's setup (CEN 0.3 ns, the largest) and hold
# (0.15 ns, every pin) to CLK at the pins
set_output_delay -max 0.3 -clock CLK $core_out
set_output_delay -min -0.15 -clock CLK $core_out

# To the user's flops on CLK: their setup (0.19 ns at slow) and the chip's wiring within 2 ns;
# a kit flop's hold is negative (-0.02 ns fast), taken as 0
set_output_delay -max 2.0 -clock CLK $user_out
set_output_delay -min 0.0 -clock CLK $user_out
