# pll_ctrl constraints

current_design pll_ctrl

# clocks
set ref_period 3200
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The fb clock is constrained at 1/16 of the fastest ring in the range rows (10.32 GHz, ff, top band),
# because the band search counts fb across the whole range.
set fb_period 1500
create_clock -name fb -period $fb_period [get_ports fb]

set_input_transition 40 [get_ports {ref_clk fb}]

# timing derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host bus on ref_clk
set bus_delay [expr {0.3 * $ref_period}]
set bus_inputs [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs
set_input_delay $bus_delay -clock ref_clk $bus_inputs
set_output_delay $bus_delay -clock ref_clk [get_ports {reg_rdata[*]}]

# The detector raises inwin within a quarter period of the rising reference edge, and the logic
# samples it on the falling edge.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports inwin]
set_input_delay [expr {0.25 * $ref_period}] -clock ref_clk [get_ports inwin]

# controls to the core and lock to the fabric
set core_delay [expr {0.2 * $ref_period}]
set_output_delay $core_delay -clock ref_clk [get_ports {en wake pen oen pd c[*] ic[*] rs[*] hold pre[*] rstn}]
set_output_delay $bus_delay -clock ref_clk [get_ports lock]
set_load 2 [all_outputs]

# rst_n asserts at once and is released through reset_sync.
set_false_path -from [get_ports rst_n]

# crossings between ref_clk and fb
# The fb count and the watchdog's mark cross as Gray codes, so their skew is kept within one fb period
# rather than left unconstrained. missing crosses through a two-flop synchroniser.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk] $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# The fb counter's reset and the watchdog's clear are released without regard to fb edges, which
# the counter's Gray start and the watchdog's own synchroniser allow.
set_false_path -from [get_clocks ref_clk] -to [all_registers -clock fb -async_pins]

# The watchdog sets hold and clears pen, lock and its STATUS bit without a reference edge. Its paths to
# those ports get one fb period beyond their output delay.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_ports {pen hold}] \
    [expr {$fb_period + $core_delay}]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_ports {lock reg_rdata[0]}] \
    [expr {$fb_period + $bus_delay}]
