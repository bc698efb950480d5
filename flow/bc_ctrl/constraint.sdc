current_design bc_ctrl

set period 4000

# reference clock from bc_refbuf
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty 20 [get_clocks ref_clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 10 [all_outputs]

# register bus from the fabric on ref_clk
# reg_rdata is a combinational read of reg_addr, so the fabric gets 30 % of the cycle at each end
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -max 1200 -clock ref_clk $bus_inputs
set_input_delay -min 0 -clock ref_clk $bus_inputs
set_output_delay -max 1200 -clock ref_clk [get_ports {reg_rdata[*]}]
set_output_delay -min 0 -clock ref_clk [get_ports {reg_rdata[*]}]

# error bits settle within 1 ns of a reference edge and hold until the next; the vctrl range flags
# move slowly and enter through the same two flops
set error_inputs [get_ports {err_up err_dn inj_early vctrl_high vctrl_low}]
set_input_delay -max 1000 -clock ref_clk $error_inputs
set_input_delay -min 0 -clock ref_clk $error_inputs

# codes and mode bits must settle 1 ns before the next refp edge and hold 20 ps after it
set analog_outputs [get_ports {band[*] trim[*] n16 inj_en cp_en lf_preset hold pfd_rst div_rst_n clk_en}]
set_output_delay -max 1000 -clock ref_clk $analog_outputs
set_output_delay -min -20 -clock ref_clk $analog_outputs

# rst_n is asynchronous and enters through bc_reset_sync, so only its release within a cycle is bounded
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
