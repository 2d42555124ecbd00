TITLE = ['dac: 90 nA mirror of ib steered by trig into inj or dump; dump buffered from inj; 0.5 pF detector model on inj with test_en',
         'mirror ib -> MRC/MRA/MRB, follower MF -> ng, output MOA/MOB/MOC -> c. Pair MSI (inj) / MSD (dump), gates gi and gd swing vl..vdd. Buffer MP1/MP2/MN1/MN2 holds dump at inj']
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
DEVICES = [
    # mirror
    (N, 'MRA', 0.63, 20, 1, 's0', 'ng', 'r1', 'vss', 'reference, upper half: two 0.63/20 in series act as one 0.63/40 (25 um2), Vov 0.20 V at ff_cold to 0.30 V at ss_hot; L = 20 is the longest the kit models'),
    (N, 'MRB', 0.63, 20, 1, 'r1', 'ng', 'vss', 'vss', 'reference, lower half: its own instance, so the kit draws its own mismatch'),
    (NL, 'MRC', 2, 0.5, 1, 'ib', 'ng', 's0', 'vss', 'reference cascode, lvt in weak inversion with its gate on ng: s0 = ng - 0.45 V keeps the stack above Vdsat with no second bias'),
    (N, 'MOA', 0.63, 20, 1, 'm1', 'ng', 'o1', 'vss', 'output, upper half, copy of MRA'),
    (N, 'MOB', 0.63, 20, 1, 'o1', 'ng', 'vss', 'vss', 'output, lower half, copy of MRB'),
    (NL, 'MOC', 2, 0.5, 1, 'c', 'ng', 'm1', 'vss', 'output cascode, copy of MRC: m1 follows s0, so the ratio holds at c = 0.74 V'),
    (NL, 'MF', 8, 0.15, 1, 'vdd', 'ib', 'ng', 'vss', 'gate follower: ib sees its gate only, MF charges the 0.4 pF of long gates'),
    (N, 'ML', 0.42, 0.5, 1, 'ng', 'ng', 'vss', 'vss', 'follower load, 2.6 uA at tt: tracks the mirror gate level, ng pole near 30 MHz'),
    ('cap_mim_m3_1', 'CCOMP', 6.5, 6.5, 'vdd', 'ib', 'mirror loop compensation, 85 fF: crossover 0.56-0.97 MHz at 70-76 deg over the corners, below the pole of the series stack. Tied to vdd, so the supply ramp lifts ib and the loop settles from above (1% of the current 0.65 us after the ramp, tt)'),
    ('cap_mim_m3_1', 'CS0', 2, 2, 's0', 'vss', 'holds s0 during the supply ramp'),
    ('cap_mim_m3_1', 'CM1', 2, 2, 'm1', 'vss', 'the same on m1'),
    # steering pair and dummies
    (N, 'MSI', 0.84, 0.15, 1, 'inj', 'gi', 'c', 'vss', 'inj switch, in triode when on: c sits at V(inj), so it moves only by V(inj) - V(dump)'),
    (P, 'MDI', 0.42, 0.15, 1, 'inj', 'gd', 'dump', 'vdd', 'half-size dummy on inj, driven by gd: its gate never turns it on, so it adds only the overlap on its inj side, which cancels that of MSI (edges -4.2 and -4.5 aC, inj held, buffer input held apart, tt). An NMOS dummy carried its channel too (+-310 aC)'),
    (N, 'MSD', 0.84, 0.15, 1, 'dump', 'gd', 'c', 'vss', 'dump switch, copy of MSI'),
    (P, 'MDD', 0.42, 0.15, 1, 'dump', 'gi', 'dump', 'vdd', 'dump-side twin of MDI: gi and gd carry equal loads'),
    # test_en buffer and gate
    (N, 'MT1N', 0.42, 0.15, 1, 'tenb', 'test_en', 'vss', 'vss', 'test_en inverter'),
    (P, 'MT1P', 0.84, 0.15, 1, 'tenb', 'test_en', 'vdd', 'vdd', 'test_en inverter'),
    (N, 'MT2N', 1, 0.15, 1, 'tenp', 'tenb', 'vss', 'vss', 'tenp buffer for the 8 um cdet switch'),
    (P, 'MT2P', 2, 0.15, 1, 'tenp', 'tenb', 'vdd', 'vdd', 'tenp buffer'),
    (N, 'MNA1', 0.84, 0.5, 1, 'a', 'trig', 'na', 'vss', 'a = NAND(trig, tenp), the one path from trig for both window edges. L = 0.5 delays the pull-down, so the window at the pair is 0.11-0.22 ns shorter than at trig: it takes back the stretch of the kit and2 and the charge of the edges'),
    (N, 'MNA2', 0.84, 0.5, 1, 'na', 'tenp', 'vss', 'vss', 'NAND, test_en leg: with test_en low no window opens and the current stays in dump'),
    (P, 'MPA1', 1.68, 0.15, 1, 'a', 'trig', 'vdd', 'vdd', 'NAND pull-up'),
    (P, 'MPA2', 1.68, 0.15, 1, 'a', 'tenp', 'vdd', 'vdd', 'NAND pull-up'),
    (N, 'MBN', 0.84, 0.15, 1, 'b', 'a', 'vss', 'vss', 'b = NOT a, drives gd'),
    (P, 'MBP', 1.68, 0.15, 1, 'b', 'a', 'vdd', 'vdd', 'b = NOT a'),
    # reduced-swing drivers
    (N, 'MTGN', 0.84, 0.15, 1, 'a', 'vdd', 'ad', 'vss', 'pass gate, always on: delays a by about one inverter, so gi and gd switch together'),
    (P, 'MTGP', 1.68, 0.15, 1, 'a', 'vss', 'ad', 'vdd', 'pass gate'),
    (NL, 'MGIN', 1.68, 0.15, 1, 'gi', 'ad', 'vl', 'vss', 'gi pull-down to vl, lvt: vl is its source, and a standard device with that body effect barely pulled gd down at ss_cold (1.5 ns fall, both switches on)'),
    (P, 'MGIP', 3.36, 0.15, 1, 'gi', 'ad', 'vdd', 'vdd', 'gi pull-up, strong and fast, so the window depends less on where each corner puts the switch threshold in the swing'),
    (NL, 'MGDN', 1.68, 0.15, 1, 'gd', 'b', 'vl', 'vss', 'gd pull-down, as MGIN'),
    (P, 'MGDP', 3.36, 0.15, 1, 'gd', 'b', 'vdd', 'vdd', 'gd pull-up'),
    # low rail
    (PL, 'MPV', 0.84, 2, 1, 'vl', 'pb', 'vdd', 'vdd', 'vl current, 2 uA'),
    (N, 'MVL1', 1, 1, 1, 'vl', 'vl', 'vss', 'vss', 'vl = 0.72 V: the gates swing 1.1 V, not 1.8 V, and the off switch still sees Vgs near 0'),
    ('cap_mim_m3_1', 'CVL', 10, 10, 'vl', 'vss', 'vl decoupling, 0.2 pF'),
    # buffer
    (PL, 'MPB', 4, 2, 1, 'pb', 'pb', 'vdd', 'vdd', 'bias diode, 9 uA at tt from RB'),
    ('res_high_po', 'RB', 0.35, 100, 'pb', 'vss', 'vss', 'bias resistor: the buffer bias needs no reference of its own'),
    (PL, 'MPT', 16, 2, 1, 'tail', 'pb', 'vdd', 'vdd', 'buffer tail, 36 uA at tt: high gm, so the 90 nA that leaves dump in a window moves the pair little'),
    (PL, 'MP1', 32, 2, 1, 'dn', 'inj', 'tail', 'tail', 'buffer input on in, 64 um2 for the offset; body on the tail, so source and well follow in (23 fF on in at 1 MHz, but 155 fF at 100 MHz, where the tail no longer follows)'),
    (PL, 'MP2', 32, 2, 1, 'dump', 'dfb', 'tail', 'tail', 'buffer input on dump, copy of MP1'),
    ('res_high_po', 'RFB', 0.35, 1, 'dump', 'dfb', 'vss', 'feedback tap: MP2 gate on a net of its own, where the stability bench breaks the loop; a short poly piece that carries no DC'),
    (N, 'MN1', 6, 3, 1, 'dn', 'dn', 'vss', 'vss', 'load diode, 18 um2, strong inversion so its mismatch weighs less than the pair'),
    (N, 'MN2', 6, 3, 1, 'dump', 'dn', 'vss', 'vss', 'load, copy of MN1'),
    ('cap_mim_m3_1', 'CDUMP', 28, 28, 'dump', 'vss', 'dump hold and the buffer dominant pole, 1.6 pF (80-90 deg over the corners)'),
    # detector model
    (N, 'MSWC', 8, 0.15, 4, 'inj', 'tenp', 'cd', 'vss', 'cdet switch: Ron 0.28 kOhm, Ron x 0.5 pF = 0.14 ns against the 1.8 ns window'),
    (N, 'MSWP', 0.42, 0.15, 1, 'cd', 'tenb', 'dump', 'vss', 'parks cdet on dump while test_en is low, so it joins in at the level of in'),
    ('cap_mim_m3_1', 'CDET', 15.6, 15.6, 'cd', 'vss', 'cdet, 0.5 pF detector model (15.6 um square MIM)'),
]
