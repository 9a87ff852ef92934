current_design dimpl_chains

# Each phase is high for 9 ns of a 20 ns period, with 1 ns between one phase falling and the
# other rising. The kit's sg13g2_dlhq_1 is under 1 ns from GATE or D to Q at the slow corner
# with 0.1 pF, so the period holds a latch many times slower than that.
set clk_period 20.0
set phase_high 9.0
set phase_gap 1.0

create_clock -name phi1 -period $clk_period -waveform [list 0 $phase_high] [get_ports {PHI1 PHI3}]
create_clock -name phi2 -period $clk_period \
  -waveform [list [expr {$phase_high + $phase_gap}] [expr {2 * $phase_high + $phase_gap}]] \
  [get_ports {PHI2 PHI4}]

# chain ports as if a phase 2 latch drove the input and a phase 1 latch took the output
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock phi2 [get_ports *_data_in]
set_output_delay $io_delay -clock phi1 [get_ports *_data_out]
