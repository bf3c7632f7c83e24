# ----------------------------------------------------------------------------
# constraint.sdc             Timing constraints of the sequencer
# ----------------------------------------------------------------------------

current_design sequencer

# clock
set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# port electrical
set inputs  [get_ports {rst_n pd seg[*] fine att}]
set outputs [get_ports {bias_en en[*] fine_en att_en}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# input budgets
# rst_n, pd and the gain bus (seg, fine, att) are asynchronous to clk, so
# their delays only bound the path from the pin to the registers. Taking 2 ns
# of the 5 ns period keeps the skew between the bus bits well under one cycle,
# which the bus acceptance needs.
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# No hold or removal check against clk on the asynchronous inputs. The
# synchronisers take the crossing, and the first cycle after an asynchronous
# release of rst_n leaves every register but the synchronisers' first stages
# at its reset value.
set_false_path -hold -from $inputs

# output budgets
# bias_en, en, fine_en and att_en drive level shifters and the attenuator's
# gates, which no clock samples. The 3 ns output delay makes every output
# settle within 2 ns of the clock edge, so the controls of one step switch
# together.
set_output_delay -clock clk -max 3.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
