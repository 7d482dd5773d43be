# times in ps, loads in fF
current_design fwdclk_logic

set ref_period 4000
set fp_period 500
set fdiv_high 500

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# in lock FDIV rises with REF; it is high for one FP cycle, and FP runs at most at 2 GHz
create_clock -name fdiv -period $ref_period -waveform [list 0 $fdiv_high] [get_ports fdiv]
create_clock -name fp -period $fp_period [get_ports fp]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# the reference marker leaves on REF's falling edge and is sampled by FDIV, which in lock may sit anywhere
# within the 400 ps lock window of REF's rising edge: timed as a half-cycle path with that offset
set_clock_uncertainty -setup 400 -fall_from [get_clocks ref_clk] -rise_to [get_clocks fdiv]
set_clock_uncertainty -hold 400 -fall_from [get_clocks ref_clk] -rise_to [get_clocks fdiv]

# rising-edge crossings between REF and FDIV, and every crossing with FP, land on two-flop synchronisers
# with no phase relation outside lock: each keeps a bound of a quarter REF period or one FP period
set_max_delay 1000 -ignore_clock_latency -rise_from [get_clocks ref_clk] -to [get_clocks fdiv]
set_false_path -hold -rise_from [get_clocks ref_clk] -to [get_clocks fdiv]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_max_delay $fp_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fp]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fp]
set_max_delay $fp_period -ignore_clock_latency -from [get_clocks fp] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fp] -to [get_clocks ref_clk]

# the FP counts are summed on REF only after the closed window has come back through the echo
# synchroniser, a reference period or more after their last change
set_max_delay $ref_period -ignore_clock_latency -from [get_cells {fcount.rising.low* fcount.rising.high* fcount.falling.low* fcount.falling.high*}] -to [get_clocks ref_clk]

# RST_N reaches the FDIV and FP registers unsynchronised; the ring is held off while it is low, so no
# edge comes near its release, and it keeps the reference domain's bound
set_max_delay 1000 -from [get_ports rst_n] -to [get_clocks {fdiv fp}]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks {fdiv fp}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, reset and the detector's held flags
set register_inputs [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set flag_inputs [get_ports {wide holdup holddn}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $register_inputs $flag_inputs]
set_input_delay -clock ref_clk -max 800 $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs

# WIDE, HOLDUP and HOLDDN are set and cleared by the detector at either clock, and pass synchronisers
set_max_delay 1000 -from $flag_inputs
set_false_path -hold -from $flag_inputs

# the swallow counters load NB and NA on the FP edge that ends the FDIV pulse, so the code must be
# whole by FDIV's falling edge: timed from FDIV rising, not false-pathed
set count_outputs [get_ports {nb[*] na[*]}]
set_output_delay -clock fdiv -clock_fall -max 40 $count_outputs
set_output_delay -clock fdiv -clock_fall -min 0 $count_outputs

# every other output drives quasi-static controls of the analog core beside the block
set slow_outputs [get_ports {en band[*] trim[*] force_vctrl sel[*] dump wclr out_en bypass lock status_*}]
set_output_delay -clock ref_clk -max 400 $slow_outputs
set_output_delay -clock ref_clk -min 0 $slow_outputs
set_output_delay -clock fdiv -max 400 -add_delay [get_ports {wclr out_en lock}]
set_output_delay -clock fdiv -min 0 -add_delay [get_ports {wclr out_en lock}]

set_load 2 [all_outputs]
