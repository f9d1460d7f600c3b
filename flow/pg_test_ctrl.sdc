current_design pg_test_ctrl

set period 100.0
set io_delay 20.0

create_clock -name tck -period $period [get_ports tck]
set_clock_uncertainty 0.5 [get_clocks tck]

set_input_delay $io_delay -clock tck [get_ports {tdi tld}]
set_output_delay $io_delay -clock tck [get_ports {tm_ptat tm_ref rst}]
set_load 0.02 [all_outputs]

# both resets are asynchronous; the mode register sees them through the synchroniser,
# and the shift count is released with tck held still
set_false_path -from [get_ports {trst_n porn}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
