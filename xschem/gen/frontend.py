"""Front-end cells (bias, tia, gain) as xschem schematics: python3 xschem/gen/frontend.py xschem"""
import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch, fmt

P = dict(
    ru_w=4.0, ru_l=0.35, rb_l=40.0, rb_w=1.0, rvp_l=50.0, n2b_l=2, vr_w=1.0, rvn1_l=150.0, rvn2_l=150.0,
    # TIA
    m1_w=120, m1_nf=16, m1_l=0.25, m2_t='nfet_01v8_lvt', m2_w=144, m2_nf=48, m2_l=0.35, m3_w=192,
    m3_nf=48, m3_l=0.35, m4_w=720, m4_nf=48, m4_l=0.5, seg_l=53.0, cf1=2.0, cf2=1.0, rb1_l=120,
    rb2_l=330, rb3_l=430, nout=5, nvss=5, b1_body='out', sw_w=1.0, ct=14.0,
    # NMOS booster
    qt_w=30.0, q_w=80.0, qm_t='nfet_03v3_nvt', qm_w=7.2, qm_l=0.9, rqm_l=1.5, rqx_l=70.0, rqy_l=130.0,
    cqx=5.0, qf_w=14.0, qfs_w=60.0, cq=6.0,
    # PMOS booster
    pb_w=48.0, pbt=6, pbm_w=24.0, pbm_l=0.5, czp=11.0, pbf_w=16.0, pbf_l=0.5, pbf_n=2, apl_w=4.0,
    anl_w=7.5,
    # gain
    pair_w=96, pair_nf=24, tail_units=24, fol_units=12, cas_w=96, cas_nf=32, sink_w=8, sink_l=0.35,
    sink_nf=2, rl_l=72.0, fol_w=36, fol_nf=18, rvc_l=70.0, cc=30.0, bleed_units=7,
)


def bias(p, path):
    s = Sch('bias: constant-gm reference for the TIA core and the gain stage, the references of the two TIA boosters',
            ['Stability bench loop break (constant-gm loop, positive feedback): gate of MRNB | net nb'],
            [('i', 'ibias'), ('o', 'vbp'), ('o', 'vcasp'), ('o', 'vcasn'), ('o', 'vbtail'), ('io', 'vdd'), ('io', 'vss')])
    u, l = p['ru_w'], p['ru_l']
    s.mos('MRA', 'pfet_01v8_lvt', u, l, 1, 'vbtail', 'vbtail', 'vdd', 'vdd',
          'constant-gm unit diode 4/0.35 lvt; the gain tail, follower sources, CMFB tail and vc, vcasn currents are copies of it, so gm follows 1/RB')
    s.mos('MRB', 'pfet_01v8_lvt', 4 * u, l, 4, 'nb', 'vbtail', 'rs', 'rs',
          'four units over RB (K = 4): gm(MRA) = k/RB; body on its source like the gain pair')
    s.res('RB', p['rb_w'], p['rb_l'], 'vdd', 'rs', 'vss',
          'RB, res_high_po W=1 like the gain load RL, so the gain gm*RL is a resistor ratio; Iref 12 uA at tt')
    s.mos('MRNA', 'nfet_01v8', 2, 2, 1, 'nb', 'nb', 'vss', 'vss', 'reference NMOS diode; L=2 for matching and ro')
    s.mos('MRNB', 'nfet_01v8', 2, 2, 1, 'vbtail', 'nb', 'vss', 'vss', 'closes the loop 1:1; long L keeps the loop gain under 0.8')
    s.mos('MS1', 'nfet_01v8', 0.42, 0.5, 1, 'vbtail', 'su', 'vss', 'vss', 'start-up: pulls vbtail down while the reference carries no current')
    s.mos('MS2', 'pfet_01v8', 0.42, 10, 1, 'su', 'vss', 'vdd', 'vdd', 'start-up pull-up, about 1 uA')
    s.mos('MS3', 'nfet_01v8', 1, 2, 1, 'su', 'nb', 'vss', 'vss', 'start-up release: a copy of Iref overpowers MS2 and turns MS1 off')
    for k in range(4):
        s.mos('MN1%s' % 'ABCD'[k], 'nfet_01v8', 2, 2, 1, 'vbp', 'nb', 'vss', 'vss', 'Iref into the vbp diode, unit %d of 4' % (k + 1))
    s.mos('MP1', 'pfet_01v8', p['m4_w'] / p['m4_nf'], p['m4_l'], 1, 'vbp', 'vbp', 'vdd', 'vdd',
          'vbp diode: one finger of the TIA load M4 (48 fingers), so the core carries 48 x 4 x Iref (2.1 mA at tt)')
    s.mos('MN0', 'nfet_01v8', 2, 1, 1, 'ibias', 'ibias', 'vss', 'vss', 'diode for the bench 10 uA')
    s.mos('MN2', 'nfet_01v8', 2, 1, 1, 'vcasp', 'ibias', 'vss', 'vss', 'copy of ibias into RVP')
    s.mos('MN2B', 'nfet_01v8', 2, p['n2b_l'], 1, 'vcasp', 'nb', 'vss', 'vss', 'copy of Iref into RVP, so the drop below vdd rises with the constant-gm current, as the Vdsat of M4 does')
    s.res('RVP', 1, p['rvp_l'], 'vdd', 'vcasp', 'vss', 'vdd - vcasp = (10 uA + Iref) x RVP, 0.35-0.41 V over the corners (noise bench .op, schematic): the level the PMOS booster holds p1 below vdd, which leaves M4 and M3 each 100 mV or more over Vdsat at every corner and at ff, 85 C, 1.71 V')
    s.mos('MVN', 'pfet_01v8_lvt', u, l, 1, 'vgr', 'vbtail', 'vdd', 'vdd', 'one reference unit into the Vgs replica MVR')
    s.mos('MVR', 'nfet_01v8_lvt', p['vr_w'], 0.25, 1, 'vgr', 'vgr', 'vss', 'vss', 'Vgs replica of M1: lvt, L = 0.25, near the current density of M1, so vgr sits at the level of in (0.73-0.75 V) at every corner')
    s.res('RVN1', 0.35, p['rvn1_l'], 'vgr', 'vcasn', 'vss', 'divider from vgr, upper half')
    s.res('RVN2', 0.35, p['rvn2_l'], 'vcasn', 'vss', 'vss', 'divider, lower half: vcasn = Vgs(M1)/2, 0.36-0.38 V at every corner. M1 and M2 share out = Vgs(M1), so each keeps its half whatever the temperature (Iref x R rose to 0.43 V at ff, 85 C and left M2 in triode)')
    s.write(path)


def tia(p, path):
    s = Sch('tia: cascoded common-source charge amplifier, RF as 13 poly segments, CF MIM, replica for vref',
            ['rf_sel1:rf_sel0 = 0..3 gives 10, 11, 12, 13 segments of RF; cf_sel adds CF2 (x1.32 on tau_F). The trim table orders the 8 settings by tau_F.',
             'Stability bench loop breaks: drains of M2, M3 | net out; drains of M2R, M3R | net vref; gate of M2 | net vg2; gate of M3 | net vg3'],
            [('i', 'in'), ('o', 'out'), ('o', 'vref'), ('i', 'vbp'), ('i', 'vcasp'), ('i', 'vcasn'),
             ('i', 'rf_sel0'), ('i', 'rf_sel1'), ('i', 'cf_sel'), ('io', 'vdd'), ('io', 'vss')])
    s.mos('M1', 'nfet_01v8_lvt', p['m1_w'], p['m1_l'], p['m1_nf'], 'n1', 'in', 'vss', 'vss', 'input device 120/0.25 lvt at 2.1 mA: gm 20 mS for the rise (R20); Cgg 0.16 pF against the 0.5 pF detector; 7.5 um fingers, one of them is M1R')
    s.mos('M2', p['m2_t'], p['m2_w'], p['m2_l'], p['m2_nf'], 'out', 'vg2', 'n1', 'vss', 'NMOS cascode 144/0.35 lvt, gate from the NMOS booster: its Vgs must stay under the booster pair plus MQF, or the booster rails at ff, 85 C, 1.71 V (96/0.5 did); 3 um fingers keep its junction on out small')
    s.mos('M3', 'pfet_01v8_lvt', p['m3_w'], p['m3_l'], p['m3_nf'], 'out', 'vg3', 'p1', 'vdd', 'PMOS cascode 192/0.35 lvt, gate from the PMOS booster: wider than 128/0.35, whose 0.51 V Vdsat at ff, 85 C, 1.71 V left M4 no room; L = 0.35 for less capacitance on out')
    s.mos('M4', 'pfet_01v8', p['m4_w'], p['m4_l'], p['m4_nf'], 'p1', 'vbpf', 'vdd', 'vdd', 'PMOS load 720/0.5: 48 fingers of the vbp diode MP1, so the core carries 48 x 4 x Iref (2.1 mA at tt, 2.8 mA at ff, 85 C); wide and short for a Vdsat under 0.35 V at 1.71 V and 85 C (480/1 went into triode there), the booster restores ro')
    s.mos('MQT', 'pfet_01v8', p['qt_w'], p['m4_l'], 1, 'qt', 'vbpf', 'vdd', 'vdd', 'NMOS booster tail, two M4 fingers (89 uA at tt)')
    s.mos('MQA', 'pfet_01v8_lvt', p['q_w'], 0.5, 1, 'z', 'n1', 'qt', 'vdd', 'NMOS booster pair 80/0.5 lvt in weak inversion: holds n1 at vcasnf, so M1 and M2 multiply their output resistance by the booster gain; wide for low noise, which reaches out through the gds of M1. Body on vdd: the body effect lifts qt about 0.1 V above the mirror')
    s.mos('MQB', 'pfet_01v8_lvt', p['q_w'], 0.5, 1, 'qb', 'vcasnf', 'qt', 'vdd', 'NMOS booster pair, reference vcasnf, body on vdd like MQA')
    s.mos('MQM1', p['qm_t'], p['qm_w'], p['qm_l'], 1, 'qb', 'qg', 'qs1', 'vss', 'booster mirror diode, native 7.2/0.9: its Vgs near 0.2 V, multiplied by RQX and RQY, puts qb at 0.47-0.55 V, so MQB keeps 150 mV or more over Vdsat at ff, 85 C, 1.71 V (the 4/1 lvt diode left it in triode there)')
    s.mos('MQM2', p['qm_t'], p['qm_w'], p['qm_l'], 1, 'z', 'qg', 'qs2', 'vss', 'booster mirror output, native like MQM1')
    s.res('RQX', 0.35, p['rqx_l'], 'qb', 'qg', 'vss', 'Vgs multiplier of the mirror diode, upper leg')
    s.res('RQY', 0.35, p['rqy_l'], 'qg', 'vss', 'vss', 'Vgs multiplier, lower leg: qb = Vgs(MQM1) x (1 + RQX/RQY)')
    s.mim('CQX', p['cqx'], p['cqx'], 'qb', 'qg', 'bypass across RQX, so the mirror gate follows qb at the booster crossover')
    s.res('RQM1', 0.35, p['rqm_l'], 'qs1', 'vss', 'vss', 'mirror degeneration: it keeps the mirror share of the ENC down, which reaches out through the gds of M1')
    s.res('RQM2', 0.35, p['rqm_l'], 'qs2', 'vss', 'vss', 'mirror degeneration, matched to RQM1')
    s.mos('MQF', 'pfet_01v8_lvt', p['qf_w'], 0.35, 1, 'vss', 'z', 'vg2', 'vg2', 'level shift from z up to the gate of M2 (about 0.7 V), lvt with its body on its source, 14 um wide for a larger shift: the booster needs Vgs(M2) < Vsg(MQA) + Vsg(MQF) at 85 C')
    s.mos('MQFS', 'pfet_01v8', p['qfs_w'], p['m4_l'], 1, 'vg2', 'vbpf', 'vdd', 'vdd', 'level shift bias, four M4 fingers (about 180 uA): keeps its output pole on the gate of M2 far above the booster crossover')
    s.mim('CQ', p['cq'], p['cq'], 'z', 'vss', 'NMOS booster compensation about 80 fF: booster crossover near 200 MHz, 56 deg at ss_cold without the detector (40 fF left 44 deg)')
    s.mos('MBA', 'nfet_01v8_lvt', p['pb_w'], 0.5, 1, 'bd', 'vcaspf', 'bt', 'vss', 'PMOS booster pair 48/0.5 lvt, reference vcaspf: holds p1 at vcasp, a level below vdd that follows the core current, where the bare Vsg of a single-device booster ran from 0.30 V (ff, 85 C) to 0.59 V (ss_cold)')
    s.mos('MBB', 'nfet_01v8_lvt', p['pb_w'], 0.5, 1, 'zb', 'p1', 'bt', 'vss', 'PMOS booster pair, senses p1')
    s.mos('MBT', 'nfet_01v8', p['apl_w'] * p['pbt'], 1, 1, 'bt', 'nbst', 'vss', 'vss', 'PMOS booster tail, six units of the booster bias (152 uA at tt)')
    s.mos('MBM1', 'pfet_01v8_lvt', p['pbm_w'], p['pbm_l'], 1, 'bd', 'bd', 'vdd', 'vdd', 'PMOS booster mirror diode 24/0.5 lvt')
    s.mos('MBM2', 'pfet_01v8_lvt', p['pbm_w'], p['pbm_l'], 1, 'zb', 'bd', 'vdd', 'vdd', 'PMOS booster mirror output')
    s.mim('CBZ', p['czp'], p['czp'], 'zb', 'vdd', 'PMOS booster compensation: crossover below the TIA loop, 53-58 deg over the corners and at ff, 85 C, 1.71 V (stability bench, schematic)')
    s.mos('MBF', 'nfet_01v8_lvt', p['pbf_w'], p['pbf_l'], 1, 'vdd', 'zb', 'vg3', 'vss', 'source follower from zb down to the gate of M3: keeps zb high enough for the mirror')
    s.mos('MBFS', 'nfet_01v8', p['apl_w'] * p['pbf_n'], 1, 1, 'vg3', 'nbst', 'vss', 'vss', 'follower bias, two units of the booster bias (50 uA at tt)')
    s.mos('MBSP', 'pfet_01v8', p['anl_w'], p['m4_l'], 1, 'nbst', 'vbpf', 'vdd', 'vdd', 'booster bias: half an M4 finger from vbpf')
    s.mos('MBSN', 'nfet_01v8', p['apl_w'], 1, 1, 'nbst', 'nbst', 'vss', 'vss', 'booster bias diode; MBT and MBFS copy it')
    seg = p['seg_l']
    names = ['RFF%d' % k for k in range(1, p['nout'] + 1)] + ['RFA1', 'RFA2', 'RFB1'] + ['RFF%d' % k for k in range(p['nout'] + 1, p['nout'] + p['nvss'] + 1)]
    bodies = ['out'] * p['nout'] + ['out', 'vss', p['b1_body']] + ['vss'] * p['nvss']
    nets = ['out'] + ['rf%d' % k for k in range(1, len(names))] + ['in']
    chain = [(n, nets[k], nets[k + 1], b) for k, (n, b) in enumerate(zip(names, bodies))]
    for name, a, b, body in chain:
        s.res(name, 0.35, seg, a, b, body, 'RF segment %s/0.35 um; body %s' % (fmt(seg), 'out: n-well shield driven by out' if body == 'out' else 'vss: p-substrate'))
    s.mos('MSW1', 'nfet_01v8', p['sw_w'], 0.15, 1, nets[p['nout']], 'rfb1', nets[p['nout'] + 2], 'vss', 'shorts A1-A2 (2 segments) while rf_sel1 is low; 1 um wide: 2 um switches put enough junction in the middle of RF to make the first tau_F step 1.17x')
    s.mos('MSW0', 'nfet_01v8', p['sw_w'], 0.15, 1, nets[p['nout'] + 2], 'rfb0', nets[p['nout'] + 3], 'vss', 'shorts B1 (1 segment) while rf_sel0 is low')
    s.mos('MIP1', 'pfet_01v8', 1, 0.15, 1, 'rfb1', 'rf_sel1', 'vdd', 'vdd', 'select inverter')
    s.mos('MIN1', 'nfet_01v8', 0.5, 0.15, 1, 'rfb1', 'rf_sel1', 'vss', 'vss', 'select inverter')
    s.mos('MIP0', 'pfet_01v8', 1, 0.15, 1, 'rfb0', 'rf_sel0', 'vdd', 'vdd', 'select inverter')
    s.mos('MIN0', 'nfet_01v8', 0.5, 0.15, 1, 'rfb0', 'rf_sel0', 'vss', 'vss', 'select inverter')
    s.mim('CF1', p['cf1'], p['cf1'], 'out', 'in', 'CF 2 um square MIM: with the RF capacitance and the switch junctions CF_eff is 8.2 fF at tt, the peak budget with G near 13')
    s.mim('CF2', p['cf2'], p['cf2'], 'out', 'cfx', 'CF2 1 um square, added when cf_sel is high: CF_eff x1.32, one step of 1.02-1.07 between RF codes 3 and 0 of the trim table')
    s.mos('MSWC', 'nfet_01v8', 1, 0.15, 1, 'cfx', 'cf_sel', 'in', 'vss', 'cf_sel switch, small: its junction is in series with CF2 when off')
    s.res('RB1', 0.35, p['rb1_l'], 'vbp', 'vbpf', 'vss', 'vbp filter 120 kOhm: with CB1 and the gate of M4 a pole near 0.5 us keeps bias-tree noise off the load (R1)')
    s.mim('CB1', 14, 14, 'vbpf', 'vdd', 'vbp filter 0.4 pF to vdd beside the gate of M4')
    s.res('RB2', 0.35, p['rb2_l'], 'vcasp', 'vcaspf', 'vss', 'vcasp filter 330 kOhm: vcaspf is the reference of the PMOS booster and carries no current')
    s.mim('CB2', 14, 14, 'vcaspf', 'vdd', 'vcasp filter 0.4 pF to vdd')
    s.res('RB3', 0.35, p['rb3_l'], 'vcasn', 'vcasnf', 'vss', 'vcasn filter 430 kOhm: the reference of the NMOS booster, whose noise reaches out through n1')
    s.mim('CB3', 14, 14, 'vcasnf', 'vss', 'vcasn filter 0.4 pF to vss')
    # start-up bypass of the filters
    s.mos('MTU', 'pfet_01v8', 1.26, 2, 1, 'tmr', 'vbp', 'vdd', 'vdd', 'start-up timer: a 1.26/2 copy of M4 charges CT once vbp is up')
    s.mim('CT', p['ct'], p['ct'], 'tmr', 'vss', 'timer 0.4 pF: byp falls 0.21-0.42 us after the supply ramp, once the bias tree and in have settled (front end from a 20 ns ramp, every corner)')
    s.mos('MTIP', 'pfet_01v8', 0.42, 0.15, 1, 'byp', 'tmr', 'vdd', 'vdd', 'timer inverter: byp is high while CT charges')
    s.mos('MTIN', 'nfet_01v8', 0.42, 0.15, 1, 'byp', 'tmr', 'vss', 'vss', 'timer inverter: byp is high while CT charges')
    s.mos('MBY1', 'nfet_01v8', 0.42, 0.15, 1, 'vbpf', 'byp', 'vbp', 'vss', 'start-up bypass of RB1 while byp is high, so the filtered gates follow the bias tree at once')
    s.mos('MBY2', 'nfet_01v8', 0.42, 0.15, 1, 'vcaspf', 'byp', 'vcasp', 'vss', 'bypass of RB2')
    s.mos('MBY3', 'nfet_01v8', 0.42, 0.15, 1, 'vcasnf', 'byp', 'vcasn', 'vss',
          'bypass of RB3')
    s.mos('MBYF', 'nfet_01v8', 0.5, 0.15, 1, 'out', 'byp', 'in', 'vss', 'start-up short across RF: in reaches its level at once instead of charging 0.75 pF through RF (0.4-0.7 us); minimum size for its off capacitance')
    # replica
    k = p['m1_nf']
    s.mos('M1R', 'nfet_01v8_lvt', p['m1_w'] / p['m1_nf'], p['m1_l'], 1, 'n1r', 'vref', 'vss', 'vss', 'replica input device, one finger of M1 (1/16): vref = DC level of in')
    s.mos('M2R', p['m2_t'], p['m2_w'] / k, p['m2_l'], p['m2_nf'] // k, 'vref', 'vg2', 'n1r', 'vss', 'replica cascode, 1/16 of M2, on the boosted gate so n1r = n1')
    s.mos('M3R', 'pfet_01v8_lvt', p['m3_w'] / k, p['m3_l'], p['m3_nf'] // k, 'vref', 'vg3', 'p1r', 'vdd', 'replica PMOS cascode, 1/16 of M3, on the boosted gate so p1r = p1')
    s.mos('M4R', 'pfet_01v8', p['m4_w'] / k, p['m4_l'], p['m4_nf'] // k, 'p1r', 'vbpf', 'vdd', 'vdd', 'replica load, 3 fingers of M4 (1/16): 0.13 mA')
    s.mim('CREF', 15, 15, 'vref', 'vss', 'vref 0.45 pF: dominant pole of the replica loop')
    s.wire('Cw_out', '30f', 'out', 'vss', 'Cw_out: 100 um of met1 to RF, CF and the gain stage (10 fF), vias (5 fF), n-well under the out-side RF segments (15 fF)')
    s.wire('Cw_in', '10f', 'in', 'vss', 'Cw_in: 100 um of met1 at 0.1 fF/um to the pad and DAC')
    s.write(path)


def gain(p, path):
    s = Sch('gain: PMOS-lvt pair on a constant-gm tail, poly loads, PMOS followers, CMFB on the sinks',
            ['Stability bench loop break: gates of MSP, MSN | net cmfb'],
            [('i', 'inp'), ('i', 'inn'), ('o', 'outp'), ('o', 'outn'), ('i', 'vcm'), ('i', 'vbtail'), ('io', 'vdd'), ('io', 'vss')])
    u, l = P['ru_w'], P['ru_l']
    s.mos('MT', 'pfet_01v8_lvt', u * p['tail_units'], l, p['tail_units'], 'tail', 'vbtail', 'vdd', 'vdd', 'tail: 24 reference units (0.29 mA at tt, 0.49 mA at ff, 85 C), gm of the pair follows 1/RB; 36 units left the pair in triode at ff, 85 C, 1.71 V')
    s.mos('MPA', 'pfet_01v8_lvt', p['pair_w'], l, p['pair_nf'], 'xn', 'inp', 'tail', 'vdd', 'input device (inp) 96/0.35 lvt at 0.15 mA: gm 1.6 mS near weak inversion, so its Vdsat stays small where the constant-gm tail current is highest; body on vdd, which raises the tail node by the body effect and gives the pair and cascode 0.1 V more at ff, 85 C, 1.71 V; 4 um fingers: 4 fF less on out than 2 um and 3-4% more gain; an event lowers dn, so outp-outn goes positive')
    s.mos('MCN', 'pfet_01v8_lvt', p['cas_w'], l, p['cas_nf'], 'dn', 'vc', 'xn', 'xn', 'cascode 96/0.35 lvt, 3 um fingers: removes the Miller multiplication of Cgd on out; it carries less than half of the pair half past the bleeder, so the pair width keeps its Vdsat under the pair at ff, 85 C, 1.71 V (144 wide before the bleeders); L=0.5 doubled its gm/gds but its gate capacitance on xn slowed the chain and cost noise; body on its source, since on vdd it added 14 fF on dn')
    s.mos('MPB', 'pfet_01v8_lvt', p['pair_w'], l, p['pair_nf'], 'xp', 'inn', 'tail', 'vdd', 'input device (inn), separate instance for mismatch, body on vdd')
    s.mos('MCP', 'pfet_01v8_lvt', p['cas_w'], l, p['cas_nf'], 'dp', 'vc', 'xp', 'xp', 'cascode, matched to MCN')
    s.res('RVC', 1, p['rvc_l'], 'vc', 'vss', 'vss', 'RVC 70/1: vc = Iref x RVC, 0.33-0.53 V over the corners; it rises with Iref x R at 85 C as dn does, and sets xn midway between the pair and the cascode limits at ff, 85 C, 1.71 V (pair 132 mV, cascode 106 mV there)')
    s.mos('MVCB', 'pfet_01v8_lvt', u, l, 1, 'vc', 'vbtail', 'vdd', 'vdd', 'one reference unit into RVC')
    b = p['bleed_units']
    s.mos('MKN', 'nfet_01v8', 2 * b, 2, b, 'xn', 'vbl', 'vss', 'vss', 'bleeder 14/2, 7 fingers of the MBLD diode: takes 0.51-0.54 of the pair half at the cascode source, so the sink and RL carry the rest and the sinks stay in saturation under a pile-up at a low dn; L=2 for its output resistance at xn, where it adds no capacitance to dn')
    s.mos('MKP', 'nfet_01v8', 2 * b, 2, b, 'xp', 'vbl', 'vss', 'vss', 'bleeder, matched to MKN')
    s.mos('MBLR', 'pfet_01v8_lvt', u, l, 1, 'vbs', 'vbtail', 'vdd', 'vdd', 'one reference unit for the bleeders, so their current follows the pair tail')
    s.mos('MBLS', 'pfet_01v8_lvt', u, l, 1, 'vbl', 'vbl', 'vbs', 'vbs', 'lvt diode in series: holds MBLR near a tail unit Vsd; straight into MBLD the unit ran 20-44% high by channel-length modulation')
    s.mos('MBLD', 'nfet_01v8', 2, 2, 1, 'vbl', 'vbl', 'vss', 'vss', 'bleeder diode 2/2, the unit of MKN and MKP')
    s.res('RLP', 1, p['rl_l'], 'dp', 'vss', 'vss', 'load RL 72/1 (24 kOhm), res_high_po W=1 like RB: G = gm x RL is a resistor ratio; with the bleeders and sinks 8/0.35 the cold gain is 0.92 of the hot at ss (0.914 on the 144/0.35 cascode and 24/1 sinks), and the chain is 0.64-1.01 ns (noise bench)')
    s.res('RLN', 1, p['rl_l'], 'dn', 'vss', 'vss', 'load RL 72/1 (24 kOhm), res_high_po W=1 like RB: G = gm x RL is a resistor ratio; with the bleeders and sinks 8/0.35 the cold gain is 0.92 of the hot at ss (0.914 on the 144/0.35 cascode and 24/1 sinks), and the chain is 0.64-1.01 ns (noise bench)')
    s.mos('MSP', 'nfet_01v8', p['sink_w'], p['sink_l'], p['sink_nf'], 'dp', 'cmfb', 'vss', 'vss', 'DC sink beside RL, gate from the CMFB, 8/0.35 in two fingers (the W/L of 24/1): it carries 26-90 uA past the bleeder, so its Vdsat is small at a low dn (0.27 V at ss, -20 C) and a pile-up no longer puts it in triode; its output resistance falls hot with RL, which holds the gain over temperature; a third of the 24/1 drain junction on dn')
    s.mos('MSN', 'nfet_01v8', p['sink_w'], p['sink_l'], p['sink_nf'], 'dn', 'cmfb', 'vss', 'vss', 'DC sink beside RL, gate from the CMFB, 8/0.35 in two fingers (the W/L of 24/1): it carries 26-90 uA past the bleeder, so its Vdsat is small at a low dn (0.27 V at ss, -20 C) and a pile-up no longer puts it in triode; its output resistance falls hot with RL, which holds the gain over temperature; a third of the 24/1 drain junction on dn')
    s.mos('MFP', 'pfet_01v8_lvt', p['fol_w'], 0.35, p['fol_nf'], 'vss', 'dp', 'outp', 'outp', 'PMOS source follower 36/0.35 lvt, body on its source: narrower than the pair for a larger Vgs, which lowers dn (0.47 V at ff, 85 C, 1.71 V) and leaves the pair and cascode room there; narrower still puts the sinks under 100 mV at ss, -20 C')
    s.mos('MFN', 'pfet_01v8_lvt', p['fol_w'], 0.35, p['fol_nf'], 'vss', 'dn', 'outn', 'outn', 'PMOS source follower 36/0.35 lvt, body on its source: narrower than the pair for a larger Vgs, which lowers dn (0.47 V at ff, 85 C, 1.71 V) and leaves the pair and cascode room there; narrower still puts the sinks under 100 mV at ss, -20 C')
    s.mos('MBP', 'pfet_01v8_lvt', u * p['fol_units'], l, p['fol_units'], 'outp', 'vbtail', 'vdd', 'vdd', 'follower bias, 12 reference units (0.15-0.2 mA over the corners)')
    s.mos('MBN', 'pfet_01v8_lvt', u * p['fol_units'], l, p['fol_units'], 'outn', 'vbtail', 'vdd', 'vdd', 'follower bias, 12 reference units (0.15-0.2 mA over the corners)')
    s.res('RSP', 0.35, 100, 'outp', 'cm', 'vss', 'CM sense 100 kOhm at the follower outputs')
    s.res('RSN', 0.35, 100, 'outn', 'cm', 'vss', 'CM sense 100 kOhm at the follower outputs')
    s.mos('MCT', 'pfet_01v8_lvt', u, l, 1, 'ctail', 'vbtail', 'vdd', 'vdd', 'CMFB amplifier tail, one reference unit: the CMFB never sets the pair tail')
    s.mos('MCA', 'pfet_01v8_lvt', 4, 0.5, 1, 'ea', 'cm', 'ctail', 'ctail', 'CMFB pair, sensed CM')
    s.mos('MCB', 'pfet_01v8_lvt', 4, 0.5, 1, 'cmfb', 'vcm', 'ctail', 'ctail', 'CMFB pair, reference vcm')
    s.mos('MCM1', 'nfet_01v8', 1, 1, 1, 'ea', 'ea', 'vss', 'vss', 'CMFB mirror diode')
    s.mos('MCM2', 'nfet_01v8', 1, 1, 1, 'cmfb', 'ea', 'vss', 'vss', 'CMFB mirror output')
    s.mim('CC', p['cc'], p['cc'], 'cmfb', 'vss', 'CMFB compensation about 1.9 pF at the gates of the sinks: dominant pole of the CM loop, crossover 37-73 MHz with 60 deg or more; 0.2 pF left 28 deg at tt')
    s.wire('Cw_outp', '15f', 'outp', 'vss', 'Cw: 100 um of met1 to both comparators at 0.1 fF/um, vias')
    s.wire('Cw_outn', '15f', 'outn', 'vss', 'Cw: 100 um of met1 to both comparators at 0.1 fF/um, vias')
    s.write(path)


def main(outdir, **over):
    p = dict(P)
    p.update(over)
    os.makedirs(outdir, exist_ok=True)
    bias(p, os.path.join(outdir, 'bias.sch'))
    tia(p, os.path.join(outdir, 'tia.sch'))
    gain(p, os.path.join(outdir, 'gain.sch'))


if __name__ == '__main__':
    kw = {}
    for a in sys.argv[2:]:
        k, v = a.split('=')
        kw[k] = v if v[0].isalpha() else (float(v) if '.' in v else int(v))
    main(sys.argv[1], **kw)
