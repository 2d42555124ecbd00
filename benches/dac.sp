huedisc dac: charge the DAC injects into the real TIA input in one 1.8 ns window, and the charge of its switch edges
* The DAC (build/netlist/dac.spice) drives the TIA's `in` as in the channel: bias + tia + gain, the gain
* stage loaded by the discriminator itself, the trim table's selects through 1 kOhm, vcm and the
* thresholds vcm +- VTH/2 through 4.5 kOhm (they reach only the comparators' threshold pins), the channel's wire
* estimates on in, out, vref and trig. The discriminator's clock is held low: its comparators sit in
* reset with their input pairs on the gain outputs, so the gain stage carries the channel's load without
* kickback, which is not what this bench measures. dump is a net of its own, held by the DAC's buffer.
* No bench detector: test_en is high and the DAC's own 0.5 pF cdet is on in. A 0 V source Vinj
* between the DAC's inj and tia.in meters the current into in.
* trig is made as on the chip: a kit and2 of the self-test level and the tester's strobe, both through
* kit buffers; test_en through a kit buffer; ib_dac 90 nA from the bench, ramped with the supply.
* The window opens at t_win after the supply ramp (0 to vdd over 1..21 ns), 2.4 us, well past the
* front end's 800 ns settle. The DAC's own mirror current is within 1% 0.65 us after the ramp and its buffer holds
* dump within 0.1 mV of in after 0.43 us (DAC alone, in held at 0.74 V, tt).
* The switch edges are measured on a second DAC, the fixture xdacf, whose inj is held at vref (the DC
* level of in, through a 300 ns low-pass) by an ideal source: with the TIA on inj the meter also
* carries cdet's charge whenever in moves, which hides the edges. The fixture has its own and2, ib and
* supply, and shares level, strobe and test_en; it is bench equipment, not part of the channel.
* Runs, each written with wrdata to $SIGNOFF_DIR for benches/dac_charge.py, which does the arithmetic:
*   dac_win.txt   one window of t_strobe (1.8 ns), the strobe every 5 ns slot
*   dac_long.txt  one window of t_long, the strobe held high for it
*   dac_base.txt  the self-test level held low (strobe running, trig low)
.include spice/trim.spice

.param ib_on=1 lvl_on=1
.param t_strobe=1.8n t_short=1.8n t_long=21.8n t_slot=5n
.param t_win=2400n
.csparam twin={t_win}
.csparam tlong={t_long}
.param vcm_v=0.9 rsrc=4.5k

* Supplies: the IP's (TIA, gain, bias, discriminator, and the and2 that makes trig on the chip), the
* DAC's own (same level, so its current reads alone), and the bench's for its buffers.
Vdd_ip vdd 0 PWL(0 0 1n 0 21n {vdd})
Vdd_dac vdd_dac 0 PWL(0 0 1n 0 21n {vdd})
Vdd_tb vtb 0 PWL(0 0 1n 0 21n {vdd})
* Bias currents from the bench, ramped with the supply.
Iibias vtb ibias PWL(0 0 1n 0 21n 10u)
Iib_dac vtb ib_dac PWL(0 0 1n 0 21n {90n*ib_on})

* The front end and its load (benches/dac_rig.inc).
.include benches/dac_rig.inc

* The DAC into in through the meter.
Vinj inj in 0
xdac trig test_en ib_dac inj dump vdd_dac 0 dac

* Fixture DAC for the edges: inj held at vref through its own meter.
Vdd_f vdd_f 0 PWL(0 0 1n 0 21n {vdd})
Iib_f vtb ib_f PWL(0 0 1n 0 21n {90n*ib_on})
Rfix vref fixin 300k
Cfix fixin 0 1p
Efix fix 0 fixin 0 1
Vinjf injf fix 0
xtrigf level strobe 0 0 vdd vdd trigf sky130_fd_sc_hd__and2_1
Cw_trigf trigf 0 2f
xdacf trigf test_en ib_f injf dumpf vdd_f 0 dac

* test_en high through a kit buffer.
Vten_src ten_src 0 {vdd}
xbten ten_src 0 0 vtb vtb test_en sky130_fd_sc_hd__buf_2
* Tester strobe: t_strobe wide (50% to 50%) from t_win, every t_slot.
Vstr strobe_src 0 PULSE(0 {vdd} {t_win-0.05n} 0.1n 0.1n {t_strobe-0.1n} {t_slot})
* Self-test level: high from the falling clock edge 2.7 ns before the window to the one after it.
Vlvl level_src 0 PWL(0 0 {t_win-2.75n} 0 {t_win-2.65n} {vdd*lvl_on} {t_win+t_strobe+2.15n} {vdd*lvl_on}
+ {t_win+t_strobe+2.25n} 0)
xbstr strobe_src 0 0 vtb vtb strobe sky130_fd_sc_hd__buf_2
xblvl level_src 0 0 vtb vtb level sky130_fd_sc_hd__buf_2
* trig = level AND strobe: the kit gate the channel uses, on the IP supply.
xtrig level strobe 0 0 vdd vdd trig sky130_fd_sc_hd__and2_1

* Timepoints every 5 ps from 0.3 ns before to 1 ns after each window edge; elsewhere the step is
* 50 ps. Checked at tt against a plain 10 ps run: within 1 aC (a plain 20 ps run read 5 aC high).
Vgrid grid 0 PWL({t_win-0.300n} 0 {t_win-0.295n} 1 {t_win-0.290n} 0 {t_win-0.285n} 1 {t_win-0.280n} 0
+ {t_win-0.275n} 1 {t_win-0.270n} 0 {t_win-0.265n} 1 {t_win-0.260n} 0 {t_win-0.255n} 1 {t_win-0.250n} 0
+ {t_win-0.245n} 1 {t_win-0.240n} 0 {t_win-0.235n} 1 {t_win-0.230n} 0 {t_win-0.225n} 1 {t_win-0.220n} 0
+ {t_win-0.215n} 1 {t_win-0.210n} 0 {t_win-0.205n} 1 {t_win-0.200n} 0 {t_win-0.195n} 1 {t_win-0.190n} 0
+ {t_win-0.185n} 1 {t_win-0.180n} 0 {t_win-0.175n} 1 {t_win-0.170n} 0 {t_win-0.165n} 1 {t_win-0.160n} 0
+ {t_win-0.155n} 1 {t_win-0.150n} 0 {t_win-0.145n} 1 {t_win-0.140n} 0 {t_win-0.135n} 1 {t_win-0.130n} 0
+ {t_win-0.125n} 1 {t_win-0.120n} 0 {t_win-0.115n} 1 {t_win-0.110n} 0 {t_win-0.105n} 1 {t_win-0.100n} 0
+ {t_win-0.095n} 1 {t_win-0.090n} 0 {t_win-0.085n} 1 {t_win-0.080n} 0 {t_win-0.075n} 1 {t_win-0.070n} 0
+ {t_win-0.065n} 1 {t_win-0.060n} 0 {t_win-0.055n} 1 {t_win-0.050n} 0 {t_win-0.045n} 1 {t_win-0.040n} 0
+ {t_win-0.035n} 1 {t_win-0.030n} 0 {t_win-0.025n} 1 {t_win-0.020n} 0 {t_win-0.015n} 1 {t_win-0.010n} 0
+ {t_win-0.005n} 1 {t_win+0.000n} 0 {t_win+0.005n} 1 {t_win+0.010n} 0 {t_win+0.015n} 1 {t_win+0.020n} 0
+ {t_win+0.025n} 1 {t_win+0.030n} 0 {t_win+0.035n} 1 {t_win+0.040n} 0 {t_win+0.045n} 1 {t_win+0.050n} 0
+ {t_win+0.055n} 1 {t_win+0.060n} 0 {t_win+0.065n} 1 {t_win+0.070n} 0 {t_win+0.075n} 1 {t_win+0.080n} 0
+ {t_win+0.085n} 1 {t_win+0.090n} 0 {t_win+0.095n} 1 {t_win+0.100n} 0 {t_win+0.105n} 1 {t_win+0.110n} 0
+ {t_win+0.115n} 1 {t_win+0.120n} 0 {t_win+0.125n} 1 {t_win+0.130n} 0 {t_win+0.135n} 1 {t_win+0.140n} 0
+ {t_win+0.145n} 1 {t_win+0.150n} 0 {t_win+0.155n} 1 {t_win+0.160n} 0 {t_win+0.165n} 1 {t_win+0.170n} 0
+ {t_win+0.175n} 1 {t_win+0.180n} 0 {t_win+0.185n} 1 {t_win+0.190n} 0 {t_win+0.195n} 1 {t_win+0.200n} 0
+ {t_win+0.205n} 1 {t_win+0.210n} 0 {t_win+0.215n} 1 {t_win+0.220n} 0 {t_win+0.225n} 1 {t_win+0.230n} 0
+ {t_win+0.235n} 1 {t_win+0.240n} 0 {t_win+0.245n} 1 {t_win+0.250n} 0 {t_win+0.255n} 1 {t_win+0.260n} 0
+ {t_win+0.265n} 1 {t_win+0.270n} 0 {t_win+0.275n} 1 {t_win+0.280n} 0 {t_win+0.285n} 1 {t_win+0.290n} 0
+ {t_win+0.295n} 1 {t_win+0.300n} 0 {t_win+0.305n} 1 {t_win+0.310n} 0 {t_win+0.315n} 1 {t_win+0.320n} 0
+ {t_win+0.325n} 1 {t_win+0.330n} 0 {t_win+0.335n} 1 {t_win+0.340n} 0 {t_win+0.345n} 1 {t_win+0.350n} 0
+ {t_win+0.355n} 1 {t_win+0.360n} 0 {t_win+0.365n} 1 {t_win+0.370n} 0 {t_win+0.375n} 1 {t_win+0.380n} 0
+ {t_win+0.385n} 1 {t_win+0.390n} 0 {t_win+0.395n} 1 {t_win+0.400n} 0 {t_win+0.405n} 1 {t_win+0.410n} 0
+ {t_win+0.415n} 1 {t_win+0.420n} 0 {t_win+0.425n} 1 {t_win+0.430n} 0 {t_win+0.435n} 1 {t_win+0.440n} 0
+ {t_win+0.445n} 1 {t_win+0.450n} 0 {t_win+0.455n} 1 {t_win+0.460n} 0 {t_win+0.465n} 1 {t_win+0.470n} 0
+ {t_win+0.475n} 1 {t_win+0.480n} 0 {t_win+0.485n} 1 {t_win+0.490n} 0 {t_win+0.495n} 1 {t_win+0.500n} 0
+ {t_win+0.505n} 1 {t_win+0.510n} 0 {t_win+0.515n} 1 {t_win+0.520n} 0 {t_win+0.525n} 1 {t_win+0.530n} 0
+ {t_win+0.535n} 1 {t_win+0.540n} 0 {t_win+0.545n} 1 {t_win+0.550n} 0 {t_win+0.555n} 1 {t_win+0.560n} 0
+ {t_win+0.565n} 1 {t_win+0.570n} 0 {t_win+0.575n} 1 {t_win+0.580n} 0 {t_win+0.585n} 1 {t_win+0.590n} 0
+ {t_win+0.595n} 1 {t_win+0.600n} 0 {t_win+0.605n} 1 {t_win+0.610n} 0 {t_win+0.615n} 1 {t_win+0.620n} 0
+ {t_win+0.625n} 1 {t_win+0.630n} 0 {t_win+0.635n} 1 {t_win+0.640n} 0 {t_win+0.645n} 1 {t_win+0.650n} 0
+ {t_win+0.655n} 1 {t_win+0.660n} 0 {t_win+0.665n} 1 {t_win+0.670n} 0 {t_win+0.675n} 1 {t_win+0.680n} 0
+ {t_win+0.685n} 1 {t_win+0.690n} 0 {t_win+0.695n} 1 {t_win+0.700n} 0 {t_win+0.705n} 1 {t_win+0.710n} 0
+ {t_win+0.715n} 1 {t_win+0.720n} 0 {t_win+0.725n} 1 {t_win+0.730n} 0 {t_win+0.735n} 1 {t_win+0.740n} 0
+ {t_win+0.745n} 1 {t_win+0.750n} 0 {t_win+0.755n} 1 {t_win+0.760n} 0 {t_win+0.765n} 1 {t_win+0.770n} 0
+ {t_win+0.775n} 1 {t_win+0.780n} 0 {t_win+0.785n} 1 {t_win+0.790n} 0 {t_win+0.795n} 1 {t_win+0.800n} 0
+ {t_win+0.805n} 1 {t_win+0.810n} 0 {t_win+0.815n} 1 {t_win+0.820n} 0 {t_win+0.825n} 1 {t_win+0.830n} 0
+ {t_win+0.835n} 1 {t_win+0.840n} 0 {t_win+0.845n} 1 {t_win+0.850n} 0 {t_win+0.855n} 1 {t_win+0.860n} 0
+ {t_win+0.865n} 1 {t_win+0.870n} 0 {t_win+0.875n} 1 {t_win+0.880n} 0 {t_win+0.885n} 1 {t_win+0.890n} 0
+ {t_win+0.895n} 1 {t_win+0.900n} 0 {t_win+0.905n} 1 {t_win+0.910n} 0 {t_win+0.915n} 1 {t_win+0.920n} 0
+ {t_win+0.925n} 1 {t_win+0.930n} 0 {t_win+0.935n} 1 {t_win+0.940n} 0 {t_win+0.945n} 1 {t_win+0.950n} 0
+ {t_win+0.955n} 1 {t_win+0.960n} 0 {t_win+0.965n} 1 {t_win+0.970n} 0 {t_win+0.975n} 1 {t_win+0.980n} 0
+ {t_win+0.985n} 1 {t_win+0.990n} 0 {t_win+0.995n} 1 {t_win+1.000n} 0 {t_win+t_short-0.300n} 0
+ {t_win+t_short-0.295n} 1 {t_win+t_short-0.290n} 0 {t_win+t_short-0.285n} 1 {t_win+t_short-0.280n} 0
+ {t_win+t_short-0.275n} 1 {t_win+t_short-0.270n} 0 {t_win+t_short-0.265n} 1 {t_win+t_short-0.260n} 0
+ {t_win+t_short-0.255n} 1 {t_win+t_short-0.250n} 0 {t_win+t_short-0.245n} 1 {t_win+t_short-0.240n} 0
+ {t_win+t_short-0.235n} 1 {t_win+t_short-0.230n} 0 {t_win+t_short-0.225n} 1 {t_win+t_short-0.220n} 0
+ {t_win+t_short-0.215n} 1 {t_win+t_short-0.210n} 0 {t_win+t_short-0.205n} 1 {t_win+t_short-0.200n} 0
+ {t_win+t_short-0.195n} 1 {t_win+t_short-0.190n} 0 {t_win+t_short-0.185n} 1 {t_win+t_short-0.180n} 0
+ {t_win+t_short-0.175n} 1 {t_win+t_short-0.170n} 0 {t_win+t_short-0.165n} 1 {t_win+t_short-0.160n} 0
+ {t_win+t_short-0.155n} 1 {t_win+t_short-0.150n} 0 {t_win+t_short-0.145n} 1 {t_win+t_short-0.140n} 0
+ {t_win+t_short-0.135n} 1 {t_win+t_short-0.130n} 0 {t_win+t_short-0.125n} 1 {t_win+t_short-0.120n} 0
+ {t_win+t_short-0.115n} 1 {t_win+t_short-0.110n} 0 {t_win+t_short-0.105n} 1 {t_win+t_short-0.100n} 0
+ {t_win+t_short-0.095n} 1 {t_win+t_short-0.090n} 0 {t_win+t_short-0.085n} 1 {t_win+t_short-0.080n} 0
+ {t_win+t_short-0.075n} 1 {t_win+t_short-0.070n} 0 {t_win+t_short-0.065n} 1 {t_win+t_short-0.060n} 0
+ {t_win+t_short-0.055n} 1 {t_win+t_short-0.050n} 0 {t_win+t_short-0.045n} 1 {t_win+t_short-0.040n} 0
+ {t_win+t_short-0.035n} 1 {t_win+t_short-0.030n} 0 {t_win+t_short-0.025n} 1 {t_win+t_short-0.020n} 0
+ {t_win+t_short-0.015n} 1 {t_win+t_short-0.010n} 0 {t_win+t_short-0.005n} 1 {t_win+t_short+0.000n} 0
+ {t_win+t_short+0.005n} 1 {t_win+t_short+0.010n} 0 {t_win+t_short+0.015n} 1 {t_win+t_short+0.020n} 0
+ {t_win+t_short+0.025n} 1 {t_win+t_short+0.030n} 0 {t_win+t_short+0.035n} 1 {t_win+t_short+0.040n} 0
+ {t_win+t_short+0.045n} 1 {t_win+t_short+0.050n} 0 {t_win+t_short+0.055n} 1 {t_win+t_short+0.060n} 0
+ {t_win+t_short+0.065n} 1 {t_win+t_short+0.070n} 0 {t_win+t_short+0.075n} 1 {t_win+t_short+0.080n} 0
+ {t_win+t_short+0.085n} 1 {t_win+t_short+0.090n} 0 {t_win+t_short+0.095n} 1 {t_win+t_short+0.100n} 0
+ {t_win+t_short+0.105n} 1 {t_win+t_short+0.110n} 0 {t_win+t_short+0.115n} 1 {t_win+t_short+0.120n} 0
+ {t_win+t_short+0.125n} 1 {t_win+t_short+0.130n} 0 {t_win+t_short+0.135n} 1 {t_win+t_short+0.140n} 0
+ {t_win+t_short+0.145n} 1 {t_win+t_short+0.150n} 0 {t_win+t_short+0.155n} 1 {t_win+t_short+0.160n} 0
+ {t_win+t_short+0.165n} 1 {t_win+t_short+0.170n} 0 {t_win+t_short+0.175n} 1 {t_win+t_short+0.180n} 0
+ {t_win+t_short+0.185n} 1 {t_win+t_short+0.190n} 0 {t_win+t_short+0.195n} 1 {t_win+t_short+0.200n} 0
+ {t_win+t_short+0.205n} 1 {t_win+t_short+0.210n} 0 {t_win+t_short+0.215n} 1 {t_win+t_short+0.220n} 0
+ {t_win+t_short+0.225n} 1 {t_win+t_short+0.230n} 0 {t_win+t_short+0.235n} 1 {t_win+t_short+0.240n} 0
+ {t_win+t_short+0.245n} 1 {t_win+t_short+0.250n} 0 {t_win+t_short+0.255n} 1 {t_win+t_short+0.260n} 0
+ {t_win+t_short+0.265n} 1 {t_win+t_short+0.270n} 0 {t_win+t_short+0.275n} 1 {t_win+t_short+0.280n} 0
+ {t_win+t_short+0.285n} 1 {t_win+t_short+0.290n} 0 {t_win+t_short+0.295n} 1 {t_win+t_short+0.300n} 0
+ {t_win+t_short+0.305n} 1 {t_win+t_short+0.310n} 0 {t_win+t_short+0.315n} 1 {t_win+t_short+0.320n} 0
+ {t_win+t_short+0.325n} 1 {t_win+t_short+0.330n} 0 {t_win+t_short+0.335n} 1 {t_win+t_short+0.340n} 0
+ {t_win+t_short+0.345n} 1 {t_win+t_short+0.350n} 0 {t_win+t_short+0.355n} 1 {t_win+t_short+0.360n} 0
+ {t_win+t_short+0.365n} 1 {t_win+t_short+0.370n} 0 {t_win+t_short+0.375n} 1 {t_win+t_short+0.380n} 0
+ {t_win+t_short+0.385n} 1 {t_win+t_short+0.390n} 0 {t_win+t_short+0.395n} 1 {t_win+t_short+0.400n} 0
+ {t_win+t_short+0.405n} 1 {t_win+t_short+0.410n} 0 {t_win+t_short+0.415n} 1 {t_win+t_short+0.420n} 0
+ {t_win+t_short+0.425n} 1 {t_win+t_short+0.430n} 0 {t_win+t_short+0.435n} 1 {t_win+t_short+0.440n} 0
+ {t_win+t_short+0.445n} 1 {t_win+t_short+0.450n} 0 {t_win+t_short+0.455n} 1 {t_win+t_short+0.460n} 0
+ {t_win+t_short+0.465n} 1 {t_win+t_short+0.470n} 0 {t_win+t_short+0.475n} 1 {t_win+t_short+0.480n} 0
+ {t_win+t_short+0.485n} 1 {t_win+t_short+0.490n} 0 {t_win+t_short+0.495n} 1 {t_win+t_short+0.500n} 0
+ {t_win+t_short+0.505n} 1 {t_win+t_short+0.510n} 0 {t_win+t_short+0.515n} 1 {t_win+t_short+0.520n} 0
+ {t_win+t_short+0.525n} 1 {t_win+t_short+0.530n} 0 {t_win+t_short+0.535n} 1 {t_win+t_short+0.540n} 0
+ {t_win+t_short+0.545n} 1 {t_win+t_short+0.550n} 0 {t_win+t_short+0.555n} 1 {t_win+t_short+0.560n} 0
+ {t_win+t_short+0.565n} 1 {t_win+t_short+0.570n} 0 {t_win+t_short+0.575n} 1 {t_win+t_short+0.580n} 0
+ {t_win+t_short+0.585n} 1 {t_win+t_short+0.590n} 0 {t_win+t_short+0.595n} 1 {t_win+t_short+0.600n} 0
+ {t_win+t_short+0.605n} 1 {t_win+t_short+0.610n} 0 {t_win+t_short+0.615n} 1 {t_win+t_short+0.620n} 0
+ {t_win+t_short+0.625n} 1 {t_win+t_short+0.630n} 0 {t_win+t_short+0.635n} 1 {t_win+t_short+0.640n} 0
+ {t_win+t_short+0.645n} 1 {t_win+t_short+0.650n} 0 {t_win+t_short+0.655n} 1 {t_win+t_short+0.660n} 0
+ {t_win+t_short+0.665n} 1 {t_win+t_short+0.670n} 0 {t_win+t_short+0.675n} 1 {t_win+t_short+0.680n} 0
+ {t_win+t_short+0.685n} 1 {t_win+t_short+0.690n} 0 {t_win+t_short+0.695n} 1 {t_win+t_short+0.700n} 0
+ {t_win+t_short+0.705n} 1 {t_win+t_short+0.710n} 0 {t_win+t_short+0.715n} 1 {t_win+t_short+0.720n} 0
+ {t_win+t_short+0.725n} 1 {t_win+t_short+0.730n} 0 {t_win+t_short+0.735n} 1 {t_win+t_short+0.740n} 0
+ {t_win+t_short+0.745n} 1 {t_win+t_short+0.750n} 0 {t_win+t_short+0.755n} 1 {t_win+t_short+0.760n} 0
+ {t_win+t_short+0.765n} 1 {t_win+t_short+0.770n} 0 {t_win+t_short+0.775n} 1 {t_win+t_short+0.780n} 0
+ {t_win+t_short+0.785n} 1 {t_win+t_short+0.790n} 0 {t_win+t_short+0.795n} 1 {t_win+t_short+0.800n} 0
+ {t_win+t_short+0.805n} 1 {t_win+t_short+0.810n} 0 {t_win+t_short+0.815n} 1 {t_win+t_short+0.820n} 0
+ {t_win+t_short+0.825n} 1 {t_win+t_short+0.830n} 0 {t_win+t_short+0.835n} 1 {t_win+t_short+0.840n} 0
+ {t_win+t_short+0.845n} 1 {t_win+t_short+0.850n} 0 {t_win+t_short+0.855n} 1 {t_win+t_short+0.860n} 0
+ {t_win+t_short+0.865n} 1 {t_win+t_short+0.870n} 0 {t_win+t_short+0.875n} 1 {t_win+t_short+0.880n} 0
+ {t_win+t_short+0.885n} 1 {t_win+t_short+0.890n} 0 {t_win+t_short+0.895n} 1 {t_win+t_short+0.900n} 0
+ {t_win+t_short+0.905n} 1 {t_win+t_short+0.910n} 0 {t_win+t_short+0.915n} 1 {t_win+t_short+0.920n} 0
+ {t_win+t_short+0.925n} 1 {t_win+t_short+0.930n} 0 {t_win+t_short+0.935n} 1 {t_win+t_short+0.940n} 0
+ {t_win+t_short+0.945n} 1 {t_win+t_short+0.950n} 0 {t_win+t_short+0.955n} 1 {t_win+t_short+0.960n} 0
+ {t_win+t_short+0.965n} 1 {t_win+t_short+0.970n} 0 {t_win+t_short+0.975n} 1 {t_win+t_short+0.980n} 0
+ {t_win+t_short+0.985n} 1 {t_win+t_short+0.990n} 0 {t_win+t_short+0.995n} 1 {t_win+t_short+1.000n} 0
+ {t_win+t_long-0.300n} 0 {t_win+t_long-0.295n} 1 {t_win+t_long-0.290n} 0 {t_win+t_long-0.285n} 1
+ {t_win+t_long-0.280n} 0 {t_win+t_long-0.275n} 1 {t_win+t_long-0.270n} 0 {t_win+t_long-0.265n} 1
+ {t_win+t_long-0.260n} 0 {t_win+t_long-0.255n} 1 {t_win+t_long-0.250n} 0 {t_win+t_long-0.245n} 1
+ {t_win+t_long-0.240n} 0 {t_win+t_long-0.235n} 1 {t_win+t_long-0.230n} 0 {t_win+t_long-0.225n} 1
+ {t_win+t_long-0.220n} 0 {t_win+t_long-0.215n} 1 {t_win+t_long-0.210n} 0 {t_win+t_long-0.205n} 1
+ {t_win+t_long-0.200n} 0 {t_win+t_long-0.195n} 1 {t_win+t_long-0.190n} 0 {t_win+t_long-0.185n} 1
+ {t_win+t_long-0.180n} 0 {t_win+t_long-0.175n} 1 {t_win+t_long-0.170n} 0 {t_win+t_long-0.165n} 1
+ {t_win+t_long-0.160n} 0 {t_win+t_long-0.155n} 1 {t_win+t_long-0.150n} 0 {t_win+t_long-0.145n} 1
+ {t_win+t_long-0.140n} 0 {t_win+t_long-0.135n} 1 {t_win+t_long-0.130n} 0 {t_win+t_long-0.125n} 1
+ {t_win+t_long-0.120n} 0 {t_win+t_long-0.115n} 1 {t_win+t_long-0.110n} 0 {t_win+t_long-0.105n} 1
+ {t_win+t_long-0.100n} 0 {t_win+t_long-0.095n} 1 {t_win+t_long-0.090n} 0 {t_win+t_long-0.085n} 1
+ {t_win+t_long-0.080n} 0 {t_win+t_long-0.075n} 1 {t_win+t_long-0.070n} 0 {t_win+t_long-0.065n} 1
+ {t_win+t_long-0.060n} 0 {t_win+t_long-0.055n} 1 {t_win+t_long-0.050n} 0 {t_win+t_long-0.045n} 1
+ {t_win+t_long-0.040n} 0 {t_win+t_long-0.035n} 1 {t_win+t_long-0.030n} 0 {t_win+t_long-0.025n} 1
+ {t_win+t_long-0.020n} 0 {t_win+t_long-0.015n} 1 {t_win+t_long-0.010n} 0 {t_win+t_long-0.005n} 1
+ {t_win+t_long+0.000n} 0 {t_win+t_long+0.005n} 1 {t_win+t_long+0.010n} 0 {t_win+t_long+0.015n} 1
+ {t_win+t_long+0.020n} 0 {t_win+t_long+0.025n} 1 {t_win+t_long+0.030n} 0 {t_win+t_long+0.035n} 1
+ {t_win+t_long+0.040n} 0 {t_win+t_long+0.045n} 1 {t_win+t_long+0.050n} 0 {t_win+t_long+0.055n} 1
+ {t_win+t_long+0.060n} 0 {t_win+t_long+0.065n} 1 {t_win+t_long+0.070n} 0 {t_win+t_long+0.075n} 1
+ {t_win+t_long+0.080n} 0 {t_win+t_long+0.085n} 1 {t_win+t_long+0.090n} 0 {t_win+t_long+0.095n} 1
+ {t_win+t_long+0.100n} 0 {t_win+t_long+0.105n} 1 {t_win+t_long+0.110n} 0 {t_win+t_long+0.115n} 1
+ {t_win+t_long+0.120n} 0 {t_win+t_long+0.125n} 1 {t_win+t_long+0.130n} 0 {t_win+t_long+0.135n} 1
+ {t_win+t_long+0.140n} 0 {t_win+t_long+0.145n} 1 {t_win+t_long+0.150n} 0 {t_win+t_long+0.155n} 1
+ {t_win+t_long+0.160n} 0 {t_win+t_long+0.165n} 1 {t_win+t_long+0.170n} 0 {t_win+t_long+0.175n} 1
+ {t_win+t_long+0.180n} 0 {t_win+t_long+0.185n} 1 {t_win+t_long+0.190n} 0 {t_win+t_long+0.195n} 1
+ {t_win+t_long+0.200n} 0 {t_win+t_long+0.205n} 1 {t_win+t_long+0.210n} 0 {t_win+t_long+0.215n} 1
+ {t_win+t_long+0.220n} 0 {t_win+t_long+0.225n} 1 {t_win+t_long+0.230n} 0 {t_win+t_long+0.235n} 1
+ {t_win+t_long+0.240n} 0 {t_win+t_long+0.245n} 1 {t_win+t_long+0.250n} 0 {t_win+t_long+0.255n} 1
+ {t_win+t_long+0.260n} 0 {t_win+t_long+0.265n} 1 {t_win+t_long+0.270n} 0 {t_win+t_long+0.275n} 1
+ {t_win+t_long+0.280n} 0 {t_win+t_long+0.285n} 1 {t_win+t_long+0.290n} 0 {t_win+t_long+0.295n} 1
+ {t_win+t_long+0.300n} 0 {t_win+t_long+0.305n} 1 {t_win+t_long+0.310n} 0 {t_win+t_long+0.315n} 1
+ {t_win+t_long+0.320n} 0 {t_win+t_long+0.325n} 1 {t_win+t_long+0.330n} 0 {t_win+t_long+0.335n} 1
+ {t_win+t_long+0.340n} 0 {t_win+t_long+0.345n} 1 {t_win+t_long+0.350n} 0 {t_win+t_long+0.355n} 1
+ {t_win+t_long+0.360n} 0 {t_win+t_long+0.365n} 1 {t_win+t_long+0.370n} 0 {t_win+t_long+0.375n} 1
+ {t_win+t_long+0.380n} 0 {t_win+t_long+0.385n} 1 {t_win+t_long+0.390n} 0 {t_win+t_long+0.395n} 1
+ {t_win+t_long+0.400n} 0 {t_win+t_long+0.405n} 1 {t_win+t_long+0.410n} 0 {t_win+t_long+0.415n} 1
+ {t_win+t_long+0.420n} 0 {t_win+t_long+0.425n} 1 {t_win+t_long+0.430n} 0 {t_win+t_long+0.435n} 1
+ {t_win+t_long+0.440n} 0 {t_win+t_long+0.445n} 1 {t_win+t_long+0.450n} 0 {t_win+t_long+0.455n} 1
+ {t_win+t_long+0.460n} 0 {t_win+t_long+0.465n} 1 {t_win+t_long+0.470n} 0 {t_win+t_long+0.475n} 1
+ {t_win+t_long+0.480n} 0 {t_win+t_long+0.485n} 1 {t_win+t_long+0.490n} 0 {t_win+t_long+0.495n} 1
+ {t_win+t_long+0.500n} 0 {t_win+t_long+0.505n} 1 {t_win+t_long+0.510n} 0 {t_win+t_long+0.515n} 1
+ {t_win+t_long+0.520n} 0 {t_win+t_long+0.525n} 1 {t_win+t_long+0.530n} 0 {t_win+t_long+0.535n} 1
+ {t_win+t_long+0.540n} 0 {t_win+t_long+0.545n} 1 {t_win+t_long+0.550n} 0 {t_win+t_long+0.555n} 1
+ {t_win+t_long+0.560n} 0 {t_win+t_long+0.565n} 1 {t_win+t_long+0.570n} 0 {t_win+t_long+0.575n} 1
+ {t_win+t_long+0.580n} 0 {t_win+t_long+0.585n} 1 {t_win+t_long+0.590n} 0 {t_win+t_long+0.595n} 1
+ {t_win+t_long+0.600n} 0 {t_win+t_long+0.605n} 1 {t_win+t_long+0.610n} 0 {t_win+t_long+0.615n} 1
+ {t_win+t_long+0.620n} 0 {t_win+t_long+0.625n} 1 {t_win+t_long+0.630n} 0 {t_win+t_long+0.635n} 1
+ {t_win+t_long+0.640n} 0 {t_win+t_long+0.645n} 1 {t_win+t_long+0.650n} 0 {t_win+t_long+0.655n} 1
+ {t_win+t_long+0.660n} 0 {t_win+t_long+0.665n} 1 {t_win+t_long+0.670n} 0 {t_win+t_long+0.675n} 1
+ {t_win+t_long+0.680n} 0 {t_win+t_long+0.685n} 1 {t_win+t_long+0.690n} 0 {t_win+t_long+0.695n} 1
+ {t_win+t_long+0.700n} 0 {t_win+t_long+0.705n} 1 {t_win+t_long+0.710n} 0 {t_win+t_long+0.715n} 1
+ {t_win+t_long+0.720n} 0 {t_win+t_long+0.725n} 1 {t_win+t_long+0.730n} 0 {t_win+t_long+0.735n} 1
+ {t_win+t_long+0.740n} 0 {t_win+t_long+0.745n} 1 {t_win+t_long+0.750n} 0 {t_win+t_long+0.755n} 1
+ {t_win+t_long+0.760n} 0 {t_win+t_long+0.765n} 1 {t_win+t_long+0.770n} 0 {t_win+t_long+0.775n} 1
+ {t_win+t_long+0.780n} 0 {t_win+t_long+0.785n} 1 {t_win+t_long+0.790n} 0 {t_win+t_long+0.795n} 1
+ {t_win+t_long+0.800n} 0 {t_win+t_long+0.805n} 1 {t_win+t_long+0.810n} 0 {t_win+t_long+0.815n} 1
+ {t_win+t_long+0.820n} 0 {t_win+t_long+0.825n} 1 {t_win+t_long+0.830n} 0 {t_win+t_long+0.835n} 1
+ {t_win+t_long+0.840n} 0 {t_win+t_long+0.845n} 1 {t_win+t_long+0.850n} 0 {t_win+t_long+0.855n} 1
+ {t_win+t_long+0.860n} 0 {t_win+t_long+0.865n} 1 {t_win+t_long+0.870n} 0 {t_win+t_long+0.875n} 1
+ {t_win+t_long+0.880n} 0 {t_win+t_long+0.885n} 1 {t_win+t_long+0.890n} 0 {t_win+t_long+0.895n} 1
+ {t_win+t_long+0.900n} 0 {t_win+t_long+0.905n} 1 {t_win+t_long+0.910n} 0 {t_win+t_long+0.915n} 1
+ {t_win+t_long+0.920n} 0 {t_win+t_long+0.925n} 1 {t_win+t_long+0.930n} 0 {t_win+t_long+0.935n} 1
+ {t_win+t_long+0.940n} 0 {t_win+t_long+0.945n} 1 {t_win+t_long+0.950n} 0 {t_win+t_long+0.955n} 1
+ {t_win+t_long+0.960n} 0 {t_win+t_long+0.965n} 1 {t_win+t_long+0.970n} 0 {t_win+t_long+0.975n} 1
+ {t_win+t_long+0.980n} 0 {t_win+t_long+0.985n} 1 {t_win+t_long+0.990n} 0 {t_win+t_long+0.995n} 1
+ {t_win+t_long+1.000n} 0)
Rgrid grid 0 1k

.control
set wr_singlescale
set wr_vecnames
* record from 100 ns before the window (the DAC's state at rest) to 40 ns past the long window
let tstartv = twin - 100n
let tstopv = twin + tlong + 40n
set tstart = "$&tstartv"
set tstop = "$&tstopv"
save i(vinj) v(in) v(dump) v(trig) v(xdac.gi) v(xdac.gd) v(xdac.ng) i(vdd_dac) i(vinjf) v(trigf) v(xdacf.gi) v(xdacf.gd)

* 1: one window
tran 50p $tstop $tstart
wrdata dac_win.txt i(vinj) v(in) v(dump) v(trig) v(xdac.gi) v(xdac.gd) v(xdac.ng) i(vdd_dac) i(vinjf) v(trigf) v(xdacf.gi) v(xdacf.gd)

* 2: one long window
alterparam t_strobe=21.8n
alterparam t_slot=200n
reset
tran 50p $tstop $tstart
wrdata dac_long.txt i(vinj) v(in) v(dump) v(trig) v(xdac.gi) v(xdac.gd) v(xdac.ng) i(vdd_dac) i(vinjf) v(trigf) v(xdacf.gi) v(xdacf.gd)

* 3: baseline, self-test level low (strobe running)
alterparam t_strobe=1.8n
alterparam t_slot=5n
alterparam lvl_on=0
reset
tran 50p $tstop $tstart
wrdata dac_base.txt i(vinj) v(in) v(dump) v(trig) v(xdac.gi) v(xdac.gd) v(xdac.ng) i(vdd_dac) i(vinjf) v(trigf) v(xdacf.gi) v(xdacf.gd)
echo dac_runs_done
.endc
.end
