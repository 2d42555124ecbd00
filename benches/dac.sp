huedisc dac: charge the DAC injects into the real TIA input in one 1.8 ns window, and the charge of its switch edges
* The DAC (build/netlist/dac.spice) into the TIA's `in` as in the channel: bias + tia + gain, the gain
* stage loaded by both comparators' inputs (25 fF each, two on each output, plus 2 fF of met1, as in the
* noise bench), the trim table's selects through 1 kOhm, the channel's wire estimates on in, out, vref
* and trig, dump tied to vref. No bench detector (R7): test_en is high and the DAC's own 0.5 pF cdet is
* on in. A 0 V source Vinj between the DAC's inj and tia.in meters the current into in.
* trig is made as on the chip: a kit and2 of the self-test level (one 5 ns slot, changing on the
* falling clock edges) and the tester's 1.8 ns strobe (every slot), both through kit buffers; test_en
* through a kit buffer; ib_dac 90 nA from the bench, ramped with the supply.
* Settle: the window opens at t_win = 2.4 us after the supply ramp (0 to vdd over 1..21 ns), as the
* channel's first compared slot. Basis (schematic): the DAC's ib loop settles within 0.4 us of the ramp
* at tt and at ss_cold (DAC alone), its keep-alive by about 1.4 us (channel, DAC pass, tt); the TIA's
* bias filters by 2.4 us (benches/channel.sp); the front end's vref (the DC level of in) is printed as
* vref_v at the window (0.737 V at tt). Any drift left on in is removed by the baseline run, identical
* but for trig.
* Figures:
*   charge_ac  charge pulled out of in (the event's polarity) from 1 ns before the window to 35 ns after
*              its end (5 tau_F, tau_F ~7 ns): the integral of the current through Vinj over
*              [t_win - 1 ns, t_win + 36.8 ns], less the same integral with the self-test level held
*              low (baseline: strobe running, trig low), in aC. Row 136-184 aC.
*   edge_ac    charge the switch edges put on in with no current steered: ib_dac = 0 (mirror and
*              keep-alive off), trig 40 ns long so the edges are apart; the rising edge's charge is the
*              integral of the current into in over [t_win - 1 ns, t_win + 35 ns], the falling edge's
*              over [t_win + 39 ns, t_win + 75 ns] (each less the same integral with trig held low);
*              edge_ac is the larger absolute value, in aC (aim <= 10 aC, R5). edge_rise_ac and
*              edge_fall_ac are the two signed values (charge into in positive). With ib_dac = 0 the
*              cascode into inj is off, so this shows what leaks past it, not the edge charge while
*              the current runs: that one shows only in charge_ac.
*   idd_dac_ua  the DAC's own supply current (its vdd is a separate source at the IP supply's
*              level), averaged over the 100 ns before the window, in uA.
*   vref_v     vref at the window, to show the TIA's settled level.
* A meas that fails leaves its vector undefined, and every figure is computed from the meas results, so
* a failed meas stops the deck with an error instead of printing a stale value.
.include spice/trim.spice

.param ib_on=1 lvl_on=1 t_strobe=1.8n
.param t_win=2400n
.csparam twin={t_win}

* Supplies: the IP's (TIA, gain, bias, and the and2 that makes trig on the chip), the DAC's own (same
* level, so its current reads alone), and the bench's for its buffers.
Vdd_ip vdd 0 PWL(0 0 1n 0 21n {vdd})
Vdd_dac vdd_dac 0 PWL(0 0 1n 0 21n {vdd})
Vdd_tb vtb 0 PWL(0 0 1n 0 21n {vdd})
* Bias currents from the bench, ramped with the supply.
Iibias vtb ibias PWL(0 0 1n 0 21n 10u)
Iib_dac vtb ib_dac PWL(0 0 1n 0 21n {90n*ib_on})

xbias ibias vbp vcasp vcasn vbtail vdd 0 bias
* Trim selects from the trim table through 1 kOhm.
Vrf0 rf0_src 0 {vdd*trim_rf_sel0}
Rrf0 rf0_src rf_sel0 1k
Vrf1 rf1_src 0 {vdd*trim_rf_sel1}
Rrf1 rf1_src rf_sel1 1k
Vcf cf_src 0 {vdd*trim_cf_sel}
Rcf cf_src cf_sel 1k
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd 0 tia
* Gain stage with its output common mode from the bench, loaded by both comparators' inputs.
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 1k
xgain out vref outp outn vcm vbtail vdd 0 gain
Ccmp_p outp 0 52f
Ccmp_n outn 0 52f
* The channel's wire estimates (spice/huedisc.spice) on the nets this bench has.
Cw_in in 0 12f
Cw_out out 0 3f
Cw_vref vref 0 6f
Cw_trig trig 0 2f

* The DAC into in through the meter; dump on vref as in the channel.
Vinj inj in 0
xdac trig test_en ib_dac inj vref vdd_dac 0 dac

* test_en high through a kit buffer.
Vten_src ten_src 0 {vdd}
xbten ten_src 0 0 vtb vtb test_en sky130_fd_sc_hd__buf_2
* Tester strobe: t_strobe wide (50% to 50%) from t_win, every 5 ns slot.
Vstr strobe_src 0 PULSE(0 {vdd} {t_win-0.05n} 0.1n 0.1n {t_strobe-0.1n} 5n)
* Self-test level: high from the falling clock edge 2.7 ns before the window to the one after it.
Vlvl level_src 0 PWL(0 0 {t_win-2.75n} 0 {t_win-2.65n} {vdd*lvl_on} {t_win+t_strobe+2.15n} {vdd*lvl_on}
+ {t_win+t_strobe+2.25n} 0)
xbstr strobe_src 0 0 vtb vtb strobe sky130_fd_sc_hd__buf_2
xblvl level_src 0 0 vtb vtb level sky130_fd_sc_hd__buf_2
* trig = level AND strobe: the kit gate the channel uses, on the IP supply.
xtrig level strobe 0 0 vdd vdd trig sky130_fd_sc_hd__and2_1

.control
let t1v = twin - 1n
let t2v = twin + 36.8n
let t3v = twin + 39n
let t4v = twin + 75n
let t5v = twin - 100n
let t6v = twin - 2n
set t1 = "$&t1v"
set t2 = "$&t2v"
set t3 = "$&t3v"
set t4 = "$&t4v"
set t5 = "$&t5v"
set t6 = "$&t6v"
* run lengths: 40 ns past the window for the charge, 80 ns for the 40 ns edge test
let tsv1 = twin + 40n
let tsv2 = twin + 80n
set ts1 = "$&tsv1"
set ts2 = "$&tsv2"

* 1: one window
save i(vinj) i(vdd_dac) v(vref)
tran 10p $ts1
meas tran q_win integ i(vinj) from=$t1 to=$t2
meas tran i_dac avg i(vdd_dac) from=$t5 to=$t6
meas tran v_ref avg v(vref) from=$t5 to=$t6
set q_win_s = "$&q_win"
set i_dac_s = "$&i_dac"
set v_ref_s = "$&v_ref"

* 2: baseline, self-test level low (strobe running)
alterparam lvl_on=0
reset
save i(vinj)
tran 10p $ts1
meas tran q_base integ i(vinj) from=$t1 to=$t2
set q_base_s = "$&q_base"

* 3: edges alone: ib_dac = 0, a 40 ns window
alterparam lvl_on=1
alterparam ib_on=0
alterparam t_strobe=40n
reset
save i(vinj)
tran 10p $ts2
meas tran q_er integ i(vinj) from=$t1 to=$t2
meas tran q_ef integ i(vinj) from=$t3 to=$t4
set q_er_s = "$&q_er"
set q_ef_s = "$&q_ef"

* 4: its baseline, trig held low
alterparam lvl_on=0
reset
save i(vinj)
tran 10p $ts2
meas tran q_er0 integ i(vinj) from=$t1 to=$t2
meas tran q_ef0 integ i(vinj) from=$t3 to=$t4

let charge_ac = -1e18 * ($q_win_s - $q_base_s)
let edge_rise_ac = 1e18 * ($q_er_s - q_er0)
let edge_fall_ac = 1e18 * ($q_ef_s - q_ef0)
let edge_ac = abs(edge_rise_ac)
if abs(edge_fall_ac) > edge_ac
  let edge_ac = abs(edge_fall_ac)
end
let idd_dac_ua = -1e6 * $i_dac_s
let vref_v = $v_ref_s
print charge_ac
print edge_ac
print edge_rise_ac
print edge_fall_ac
print idd_dac_ua
print vref_v
.endc
.end
