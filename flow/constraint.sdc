# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the gain logic
# ------------------------------------------------------------------------------

current_design agrella_gainctl

# 250 MHz (Agrella specification, gain logic; Agrella architecture, "Blocks, ports, first cut").
set period 4.0
create_clock -name clk -period $period [get_ports clk]
# Jitter of the radio's clock and margin: 100 ps on setup and on hold.
set_clock_uncertainty 0.1 [get_clocks clk]

# code, dcoc_on, pd and rst_n come from the receiver's digital side on the same clock: 40 % of
# the period used outside at most, 0.2 ns at least (hold). rst_n is released synchronously by
# that side, so its recovery and removal checks are timed against clk like the code.
set inputs [list [get_ports {code[*]}] [get_ports dcoc_on] [get_ports pd] [get_ports rst_n]]
set_input_delay -clock clk -max [expr 0.4 * $period] $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# g[*] run to the amplifier core's switch drivers, and dcoc_en, dcoc_fast and fast to the servo
# and the gate switches (through 1 kohm on the bench): the analog side samples nothing, so the
# budget only keeps the pins' skew and edges clean: 30 % outside, 0 for hold.
set outputs [list [get_ports {g[*]}] [get_ports dcoc_en] [get_ports dcoc_fast] [get_ports fast]]
set_output_delay -clock clk -max [expr 0.3 * $period] $outputs
set_output_delay -clock clk -min 0.0 $outputs
# 20 fF a pin: the wire to the analog side and its local driver's gates.
set_load 0.02 $outputs

# 5% derate on cells and nets, data and clock: late paths 5% slower, early ones 5% faster.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
