# ==============================================================================
# ycal.sdc  Clocks and constraints of the calibration logic
# ==============================================================================

current_design ycal

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# ring_clk is taken faster than the fastest calibrated ring (20.8 kHz).
create_clock -name ref_clk  -period 30517.578 [get_ports ref_clk]
create_clock -name ring_clk -period 40000     [get_ports ring_clk]

# Every crossing goes through a two-flop synchroniser or a handshake.
set_clock_groups -asynchronous -group ref_clk -group ring_clk

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------
# cal_en asserts reset asynchronously and is released through synchronisers.
# rx_data, stby and pd enter through two-flop synchronisers, and track and
# held_code hold still while the logic reads them.
set_false_path -from [get_ports cal_en]
set_false_path -from [get_ports {track held_code[*] rx_data stby pd}]

set_output_delay 1000 -clock ref_clk [get_ports {cal_code[*] cal_load cal_done cal_timeout}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
