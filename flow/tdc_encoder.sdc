# ============================================================================
# tdc_encoder.sdc    timing constraints of the encoder
# ============================================================================

# STOP to Q of the flip-flop bank at ss_000C_1v70, in ns: the model bench
# measures 0.400 ns at STOP 1.5 LSB past the last code edge, and up to
# 0.493 ns at its probes a few ps from the edge
set stop_to_q 0.5

# ----------------------------------------------------------------------------
# Clock and derate
# ----------------------------------------------------------------------------
# STOP is high for the datasheet's minimum of 5 ns, once every 100 ns.
create_clock -name stop -period 100.0 -waveform {0.0 5.0} [get_ports stop]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Port delays count from STOP at the encoder's pin, where the bank's STOP
# buffer also starts, so they do not follow the encoder's clock tree.

# Thermometer code, launched by the bank on STOP rising and registered on
# STOP falling. The fast bank is bounded by a zero delay for hold.
set_input_delay -clock stop -max $stop_to_q [get_ports {q[*]}]
set_input_delay -clock stop -min 0.0        [get_ports {q[*]}]

# rst_n is asynchronous to STOP. It must change only between conversions,
# from 10 ns after STOP falls to 10 ns before the next STOP rise, so its
# recovery and removal are timed against that window.
set_input_delay -clock stop -clock_fall -max 85.0 [get_ports rst_n]
set_input_delay -clock stop -clock_fall -min 10.0 [get_ports rst_n]

# The user's logic samples code on the next STOP rise, with 10 ns for its
# wiring and setup time.
set_output_delay -clock stop -max 10.0 [get_ports {code[*]}]
set_output_delay -clock stop -min 0.0  [get_ports {code[*]}]
