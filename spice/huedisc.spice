* huedisc: one readout channel. The leaf cells (bias tia gain comparator dac) are xschem schematics,
* netlisted by `make netlists`; signoff supplies them and the kit's standard cells to every deck.
* Ports: in      TIA input (the detector's pad; the DAC injects here too)
*        ibias   10 uA into the bias tree          ib_dac  90 nA into the DAC mirror
*        clk     5 ns slot clock (samples on the rising edge, hit changes on the falling edge)
*        inj_level  the self-test sequencer's level: high over the slot of each injected event
*        strobe  the tester's 1.8 ns window, every slot: trig = inj_level AND strobe, so each event
*                injects 90 nA x 1.8 ns however long the level lasts (two adjacent events: two windows)
*        test_en production test: connects the DAC's 0.5 pF detector model to `in`
*        rf_sel0 rf_sel1 cf_sel  trim of RF and CF (from the trim table)
*        vcm     common mode of the gain stage's output and of the thresholds
*        vth1p vth1n vth2p vth2n  thresholds, vcm +- VTH/2
*        hit c1 c2   the channel's output, and the two comparators' latched decisions
.subckt huedisc in ibias ib_dac clk inj_level strobe test_en rf_sel0 rf_sel1 cf_sel vcm
+ vth1p vth1n vth2p vth2n hit c1 c2 vdd vss
xbias ibias vbp vcasp vcasn vbtail vdd vss bias
xtia in out vref vbp vcasp vcasn rf_sel0 rf_sel1 cf_sel vdd vss tia
xgain out vref outp outn vcm vbtail vdd vss gain
xdisc clk outp outn vth1p vth1n vth2p vth2n hit c1 c2 vdd vss discriminator
* trig: one kit AND gate; its output edges both follow the strobe while the level is steady.
xtrig inj_level strobe vss vss vdd vdd trig sky130_fd_sc_hd__and2_1
* dump: the DAC's own buffer holds it at the level of `in`; no other block connects to it.
xdac trig test_en ib_dac in dump vdd vss dac
* Estimated wire loads between the blocks (removed when the level above is drawn):
* Cw_in: 60 um of met2 from the pad/DAC to the TIA gate at ~0.12 fF/um, plus the pad's own ~5 fF
Cw_in in vss 12f
* Cw_out: 30 um of met1 from the TIA to the gain stage at ~0.1 fF/um
Cw_out out vss 3f
* Cw_vref: 30 um of met1 from the replica to the gain stage at ~0.1 fF/um
Cw_vref vref vss 3f
* Cw_outp, Cw_outn: 80 um of met1 from the gain stage to both comparators at ~0.1 fF/um
Cw_outp outp vss 8f
Cw_outn outn vss 8f
* Cw_trig: 20 um of met1 from the AND gate to the DAC's driver
Cw_trig trig vss 2f
.ends huedisc
