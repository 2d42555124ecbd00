# selftest timing: 5 ns slot clock, 50% duty

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]

set tester_inputs [get_ports {rst_n start shift n_slots* d_slots* latency*}]
set registered_outputs [get_ports {test_en sout done}]

# The tester launches its inputs on the rising edge and they reach us 0.3-1.5 ns later.
set_input_delay -clock clk -max 1.5 $tester_inputs
set_input_delay -clock clk -min 0.3 $tester_inputs

# hit comes from the discriminator's DFF on the falling edge, behind its clock buffer and inverter.
# OpenSTA puts it 0.38 ns after the edge at the fast view and 1.10 ns at the slow one (20 fF load):
# figures for those kit cells' Liberty views alone, not for the transistor discriminator. On the
# extracted discriminator (front end schematic) with a kit inverter on hit, the channel bench's hit
# crosses vdd/2 0.56-1.07 ns after the falling edge (detector pass, tt, ss_hot, ss_cold, ff_cold);
# with the sequencer's flip-flop and 20 fF on hit it was not timed.
set_input_delay -clock clk -clock_fall -max 1.1 [get_ports hit]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports hit]

# inj_level leaves on the falling edge and is gated with the tester's strobe, which is high from
# 0.2 to 2.0 ns after the rising edge. The level must settle 0.3 ns before the rising edge, to
# leave room for the and2 and its wire, and must not move until the strobe has fallen.
set_output_delay -clock clk -max 0.3 [get_ports inj_level]
set_output_delay -clock clk -min -2.0 [get_ports inj_level]

# The tester samples sout and done, and the DAC takes test_en, on the next rising edge with 1.5 ns
# to spare.
set_output_delay -clock clk -max 1.5 $registered_outputs
set_output_delay -clock clk -min 0.0 $registered_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
