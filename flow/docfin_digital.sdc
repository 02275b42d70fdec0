current_design docfin_digital

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# COMPARATOR BITS
# Every latch changes 0.55 to 1.3 ns behind its strobing CLK edge (transistor records at slow, tt
# and fast) and holds for a period. Stages 0 and 2 strobe after CLK falls, stages 1 and 3 after it rises.
set stage0_2 [get_ports {c[0] c[1] c[2] c[3] c[4] c[5] c[9] c[10] c[11]}]
set stage1_3 [get_ports {c[6] c[7] c[8] c[12] c[13] c[14]}]
set_input_delay -clock clk -clock_fall -max 1.8 $stage0_2
set_input_delay -clock clk -clock_fall -min 0.4 $stage0_2
set_input_delay -clock clk -max 1.8 $stage1_3
set_input_delay -clock clk -min 0.4 $stage1_3
set_input_transition 0.3 [get_ports c*]

# Reset is released well away from a CLK edge.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
