# DLL controller constraints

current_design dll_ctrl

# Clock
# ck_div runs at 312.5 to 500 MHz, so the 4.0 GHz input rate sets the period.
create_clock -name ck_div -period 2000 [get_ports ck_div]
set_clock_uncertainty -setup 50 [get_clocks ck_div]
set_clock_uncertainty -hold 20 [get_clocks ck_div]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port groups
set async_ports    [get_ports {rst_n sleep}]
set detector_ports [get_ports {pd[*]}]
set register_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set code_ports     [get_ports {coarse[*] fine[*] line_en cal}]
set status_ports   [get_ports {locked reg_rdata[*]}]

# Drive and load
# The codes fan out to the switches of ten delay cells across the line.
set input_buffer [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $input_buffer -pin Y [all_inputs]
set_load 20 $code_ports
set_load 5 $status_ports

# Detector inputs
# The transistor flops launch pd four input cycles (1000 ps at 4.0 GHz)
# before the ck_div edge that reads it and hold it for four cycles after.
# 250 ps of that lead go to their sampling clock and clock to output delay.
set_input_delay -clock ck_div -max 1250 $detector_ports
set_input_delay -clock ck_div -min 500 $detector_ports

# Register port
# The register master runs on ck_div and takes half the period.
set_input_delay -clock ck_div -max 1000 $register_ports
set_input_delay -clock ck_div -min 0 $register_ports

# Asynchronous inputs
# rst_n and sleep have no timing relation to ck_div. Their delays only keep
# the ports constrained, and the paths into the synchroniser flops are false.
set_input_delay -clock ck_div -max 1000 $async_ports
set_input_delay -clock ck_div -min 0 $async_ports
set_false_path -from [get_ports rst_n] -to [get_cells reset_pipe*]
set_false_path -from [get_ports sleep] -to [get_cells {sleep_catch* sleep_pipe?0?*}]

# Outputs
# Codes and status must settle within half an update.
set_output_delay -clock ck_div -max 1000 [concat $code_ports $status_ports]
set_output_delay -clock ck_div -min 0 [concat $code_ports $status_ports]
