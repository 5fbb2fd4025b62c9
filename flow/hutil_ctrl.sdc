# hutil_ctrl: REF and FB, asynchronous to each other. Times in ps, loads in fF.
current_design hutil_ctrl

set ref_period 4000
set fb_period 1600

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set_clock_uncertainty -setup 30 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# register bus: the host's REF flops launch at our pin's edge with no delay guaranteed
set bus_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 1000 $bus_in
set_input_delay -clock ref_clk -min 0 $bus_in
set_output_delay -clock ref_clk -max 1000 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0 [get_ports {reg_rdata[*]}]

# controls of the analog blocks, which settle within a quarter of REF; cal_clk clocks the
# pump's calibration comparator and is one of them
set analog_out [get_ports {band[*] icp_trim[*] icp_cal[*] hold pre fast pfd_rst_n mmd_rst_n en locked cal_fail irq cal_en cal_clk}]
set_output_delay -clock ref_clk -max 1000 $analog_out
set_output_delay -clock ref_clk -min 0 $analog_out

# The MMD samples m three input periods after its reload: 833 ps after FB's edge at 3.6 GHz,
# the fastest input while the modulator moves m (the search holds m at 8).
set_output_delay -clock fb_clk -max [expr {$fb_period - 833}] [get_ports {m[*]}]
set_output_delay -clock fb_clk -min 0 [get_ports {m[*]}]

# Asynchronous inputs: PFD pulses, the pump's comparator and the reset, each taken by a
# synchroniser. Bounded, no hold.
set async_in [get_ports {pfd_up pfd_dn icmp rst_n}]
set_max_delay 1000 -from $async_in
set_false_path -hold -from $async_in

# FB to REF: the Gray count, bounded to one FB period so that one bit moves per sample.
set_max_delay $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
# REF to FB: the channel, loop mode and mmd_rst_n, which change only while mmd_rst_n holds FB low.
set_max_delay $ref_period -from [get_clocks ref_clk] -to [get_clocks fb_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
