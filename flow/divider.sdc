current_design divider

# fastest clk over the corners, fast_cold at vtune 1.0 V
create_clock -name clk -period 0.57 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the buffer's clock driver (0.5 um NMOS, 1.3 um PMOS), taken as the nearest kit inverter
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]

# the input of sg13g2_inv_1, as the whole-circuit benches load clk_div2
set_load 0.0027 [get_ports clk_div2]

# en clears the flip-flop at once, and it rises while clk is still idle, since the oscillator starts with en
set_false_path -from [get_ports en]
