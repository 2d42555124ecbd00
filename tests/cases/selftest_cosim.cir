selftest_cosim in ngspice's d_cosim (Icarus): test_en, the first level and done against the clock
* clk rises through 0.9 V at 0.05 ns + k * 5 ns; start rises at 42.05 ns, so the 45.05 ns edge takes it
Vclk clk 0 PULSE(0 1.8 0 0.1n 0.1n 2.4n 5n)
Vrst rst_n 0 PWL(0 0 20n 0 20.1n 1.8)
Vstart start 0 PWL(0 0 42n 0 42.1n 1.8 60n 1.8 60.1n 0)
Vhit hit 0 0
Vshift shift 0 0
aadc [clk rst_n start hit shift] [dclk drst dstart dhit dshift] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
adut [dshift dhit dstart drst dclk] [ddone dsout dlevel dtest_en] dut
.model dut d_cosim simulation="ivlng" sim_args=["selftest_cosim"] delay=10p
adac [dtest_en dlevel dsout ddone] [test_en level sout done] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
.tran 0.1n 5.6u
.control
run
meas tran t_test_en when v(test_en)=0.9 rise=1
meas tran t_level when v(level)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
.endc
.end
