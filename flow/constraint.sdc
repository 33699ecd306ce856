# ============================================================================
# constraint.sdc   digital top clock and port budgets
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 200.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1   -pin Y [get_ports d1]
set_driving_cell -lib_cell sky130_fd_sc_hd__xor2_1   -pin X [get_ports d0]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# CHOP drives about 200 um of wire (40 fF, as in the channel deck) and the
# inv_1 and nand2_1 of the array's chop decode.
set_load 0.045 [get_ports chop]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, so the flow sources this file again after clock tree synthesis.
set outside [at_mean_arrival clk]

# D1 and D0 leave the channel's dfrtp_1 pair, clocked from CLK through a
# clkbuf_4, by way of the decode gates. That path takes 1.53 ns at ss, -40 C,
# 1.60 V and 0.39 ns at ff, -40 C, 1.95 V, counted from CLK. The clkbuf_4 can
# run ahead of this tree, so the early budget is taken as zero.
set_input_delay {*}$outside -max 2.0 [get_ports {d1 d0}]
set_input_delay {*}$outside -min 0.0 [get_ports {d1 d0}]

# Reset release comes from a host register on the same clock.
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# The host samples word and valid with a dfrtp_1 on the same clock. The late
# budget covers its setup time (0.52 ns at ss, -40 C) and the wire to it, and
# the early one lets its tree lag this one by 0.1 ns.
set_output_delay {*}$outside -max 1.0  [get_ports {word[*] valid}]
set_output_delay {*}$outside -min -0.1 [get_ports {word[*] valid}]

# The array swaps its units as soon as CHOP changes, with no register of its
# own, so CHOP must arrive within the first 20 ns of the period. The early
# budget of zero only keeps it from changing ahead of the edge.
set_output_delay {*}$outside -max [expr {$clk_period - 20.0}] [get_ports chop]
set_output_delay {*}$outside -min 0.0                         [get_ports chop]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
