current_design addro_search

set refclk_period 20.0
set div8_period 2.5
set tester_budget [expr {0.3 * $refclk_period}]

# CLOCKS
# DIV8 is timed at the fastest ring (3.2 GHz at code 0, fast_cold) divided by 8.
create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name div8 -period $div8_period [get_ports div8]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks come from different sources and meet only through two-flop synchronisers.
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks div8]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# A CODE bit drives one switch gate in each of the three banks (about 15 fF on the MSB) through short wires.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports {code[*]}]
set_load 0.01 [get_ports trim_done]

# TESTER PINS
# TRIM, TEST_FORCE and EN are quasi-static, but they are given REFCLK-timed budgets, so a tester that moves them
# on a REFCLK edge is covered too. TRIM_DONE is strobed on REFCLK.
set tester_inputs [get_ports {trim[*] test_force en}]
set_input_delay -max $tester_budget -clock refclk $tester_inputs
set_input_delay -min 0.0 -clock refclk $tester_inputs
set_output_delay -max $tester_budget -clock refclk [get_ports trim_done]
set_output_delay -min 0.0 -clock refclk [get_ports trim_done]

# CODE
# The trim bank's switches take CODE unclocked, and the budget keeps it settled well inside one REFCLK period.
set_output_delay -max $tester_budget -clock refclk [get_ports {code[*]}]
set_output_delay -min 0.0 -clock refclk [get_ports {code[*]}]

# RESET
# EN clears the reset synchroniser at once, and its release there is asynchronous by design, so its recovery and
# removal checks are false. Its paths to the outputs stay timed.
set_false_path -from [get_ports en] -to [all_registers -async_pins]
