# reudsm_decim: one clock, 25 MHz (40 ns), shared with the modulator.
current_design reudsm_decim

set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# din is the modulator's dout, which changes after the rising edge within the quantizer's 3 ns row (clkgen's delay
# on top); 10 ns bounds it. The minimum of 0 lets it change right at the edge, so the flow repairs hold at the port.
# rst and mode come from the same clock domain, under the same budget (a change of mode clears the filter).
set_input_delay -max 10.0 -clock clk [get_ports {din rst mode}]
set_input_delay -min 0.0 -clock clk [get_ports {din rst mode}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {din rst mode}]

# The words go to a register in the same domain: a quarter of the period outside, 10 fF a pin.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]
