# layout: the drawn discriminator

`discriminator.tcl` draws the whole discriminator in Magic with the kit's device generators:
two copies of one `comparator` cell, the kit-cell register, the wires between them and a metal
label on every port. `make layout` runs it in `build/layout` and writes `discriminator.gds` there
(GDS and .mag files are never committed); `make plot` draws `doc/discriminator_layout.png`.
`signoff/discriminator.toml` checks the block on its own: DRC in Magic and KLayout, LVS against
`build/netlist/discriminator.spice`, capacitance extraction and the offset row on the extraction.
While drawing, `signoff extract signoff/discriminator.toml discriminator` matches layout and
schematic in a few seconds.

![layout](../doc/discriminator_layout.png)

## Floorplan

The block is about 190 x 150 um (28,900 um2). Comparator 1 sits at the bottom and comparator 2
78 um above it, both the same way up. Vertical met4 trunks run along both sides: on the west side `inp` and `inn`
next to the comparators, then `vss` as a shield, then the four threshold wires; on the east side
`vss`, `vdd`, the comparators' clock `clkc`, `c1`, `c2` and the register's own nets. The kit
cells (tap, `clkbuf_4`, `clkinv_1`, `mux2_1`, `dfxtp_1`, tap) form one row east of the trunks,
halfway between the two comparators' outputs, so that `c1` and `c2` are about equally long.
Each port is labelled on its trunk.

Each comparator is built around one horizontal routing channel with a met3 track for every net.
The n side lies below it and the p side, drawn mirrored, above it. Every device terminal gets a
via and a vertical stub to its net's track: met2 from the n side, met4 from the p side, so that
the two sides never meet. Nets whose spans do not overlap may share a track: the StrongARM's
`xa`, `tail` and `xb` use the tracks of the preamp's `s24`, `s23` and `s22` east of the preamp,
so that their many n-side stubs stay short. From west to east:

| side | devices |
|---|---|
| n | source resistors R21-R24, preamp input array (M21-M24), cascodes M25/M26, bias diodes M37/M38, then the StrongARM core: M5, M0, the pair array (M1/M2), M0, M6 |
| p | bias feed R7, the vcb MIM C1, load resistors R1/R2, then M7, M9, M11, M12, M10, M8 in one nwell |
| below, east | `latch` cell: the skewed inverters M29-M36 and the NAND SR latch M13-M20 in their own short channel |

The StrongARM core is mirrored about the centre of its pair array, so that each `a` net is wired
like its `b` net. The latch has its own cell because its nodes are small: on the comparator's
long channel, `ia` alone carried 11 fF and the decision took twice as long.

The track order from the bottom up is `vss`, `s24`/`xa`, `s23`/`tail`, `s22`/`xb`, `s21`, `thp`,
`csn`, `inp`, `inn`, `csp`, `thn`, `vcb`, `sp`, `sn`, `vcm1`, then `outa`, `clk` and `outb` with
empty tracks between them, and `vdd`. Each signal input lies beside one cascode node (`inp`
beside `csn`, `inn` beside `csp`), so that both inputs carry about the same capacitance to the
cascode nodes (5.6 and 4.4 fF), whose common swing at each decision would otherwise kick the
shared inputs apart. The `sp` track is drawn as long as the `sn` track, whose pin sits at the
far end of the load array. The order of `vcb`, `sp` and `sn` sets much of the systematic offset
through their coupling to the outputs above them (from +3.0 to -1.3 mV at tt over the three
orders tried). The pfets' sources
drop straight onto the nwell tap strip, and a substrate tap strip runs under the n-side
transistors.

## Matching

| devices | drawn as | arrangement |
|---|---|---|
| M21-M24 (14/1.4 each) | two units each, W 7 um in two 3.5 um fingers | X A B C D D C B A X (A = M21 inp, B = M22 inn, C = M23 thp, D = M24 thn; X dummies on vss) |
| M1, M2 (24/0.5 each) | two units each, W 12 um in two 6 um fingers | X A B B A X (A = M1 gate sp, B = M2 gate sn) |
| R21-R24 (4 x 48 um) | two 24 um strips each, in series | A B C D D C B A, each pair joined at its far end by a met2 link |
| R1, R2 (2.85 x 77 um) | four 19.25 um strips each, in series | B A A B A B B A (A = R1 on `sn`, B = R2 on `sp`); each chain is the mirror image of the other |

Each unit has its own diffusion, so the extraction keeps every unit as a device of its own. In
the pair array the gate vias face each other in pairs (`sp` beside `sn`), which leaves `sp` and
`sn` with about the same coupling to `tail` (1.7 and 1.6 fF).

The load strips are chained so that R2 (`sp`, strips 0, 3, 5, 6 from the west) is the mirror
image of R1 (`sn`, strips 7, 4, 2, 1): `sp` enters strip 6, a far link joins 6 to 5, a near link
5 to 3, a far link 3 to 0, and strip 0 ends on `vdd`. The two far links of a level never
overlap, so each chain's middle nodes carry the same wire (within 0.03 fF). Their near links
overlap and sit on two levels 0.45 um apart.

## Wiring on the extraction

The schematic carries no wire loads any more; the extraction replaces them. Totals per net from
`signoff extract` (comparator 1; comparator 2 is the same cell and carries the same):

| net | extracted, fF |
|---|---|
| `outa`, `outb` | 19.1, 19.6 |
| `xa`, `xb` | 12.9, 11.3 |
| `sp`, `sn` | 17.5, 16.8 |
| `tail` | 21.4 |
| `ia`, `ib` | 5.6, 6.0 |
| `inp`, `inn` (both comparators) | 53.0, 53.3 |
| `c1` | 20.2 |
| `clkc` | 44.7 |

The skewed inverters' pfets (M30, M32) are 0.84 um wide. At 0.42 um, their rise into the 5.5 fF
of wire on `ia` took 0.6 ns, and the decision at ss_cold was 1.62 ns. The NAND latch and the
second inverters' nfets are 2 um wide because `q` drives 20 fF of wire to the register row: at
1 um, the edge of `q` alone took 0.37 ns of the decision at ss_hot.

## Results

Figures on the extracted netlist (C only) through `signoff`, without mismatch unless a sample
count is given:

| figure | bench, corner | result | limit |
|---|---|---|---|
| DRC (Magic full rules, KLayout deck) | | clean | 0 |
| LVS | | matched | |
| offset sigma, comparator 1 | `offset`, tt, 30 samples | 2.95 mV | 3.5 mV |
| offset sigma, comparator 2 (same runs) | `offset`, tt, 30 samples | 1.85 mV | 3.5 mV |
| offset, comparators 1 and 2 | `offset`, tt | -0.36, -0.35 mV | |
| offset, comparator 1 | `offset`, ss_hot / ss_cold / ff_cold | +0.07 / -0.92 / -0.50 mV | |
| decision time, 10 mV | `decision`, ss_cold | 1.27 ns | 1.5 ns |
| decision time, 10 mV | `decision`, tt / ss_hot / ff_cold | 1.04 / 1.45 / 0.76 ns | |
| decision time, 1 mV | `decision`, tt / ss_hot / ss_cold / ff_cold | 1.29 / 1.78 / 2.05 / 1.19 ns | |
| kick at the shared inputs | `decision`, ss_cold / tt / ss_hot / ff_cold | 0.30 / 0.41 / 0.24 / 0.71 mV | |
| kick at the shared inputs | `pulse`, ff_cold | 0.64 mV | 2 mV (aim) |

The schematic gives no offset without mismatch, so the systematic offset comes from the wiring.
It rests on femtofarad differences between the StrongARM's `a` and `b` nodes, because the
preamp's gain of about 1.2 hardly divides them down: 0.4 fF more on `xa` moves it by +1.8 mV,
and 0.3 fF between the middle nodes of the load strings by about 1 mV. With it within 1 mV at
every corner, the decision bench's 1 mV steps flip comparator 1 both ways, though at ss_cold
(-0.92 mV) only just.

Both comparators are the same cell, so they have the same offset sigma. From the offset's
sensitivity to each device group, it is about 2.7 mV: the preamp input devices give 1.7 mV, the
StrongARM pair 1.3, the loads 1.2, M5/M6 0.9 and the source resistors 0.7. With the pair at
12/0.5 in 3 um fingers it was about 3.1 mV (the pair 2.0), about 8% above the schematic's,
because the kit's mismatch model penalises narrow fingers and every resistor strip adds the
mismatch of its heads. A sigma from 30 samples scatters by about 13% around the true one, and
any change that renumbers the extracted devices draws the samples anew: the 12/0.5 pair gave
2.61 and 3.53 mV in the first drawn version and 3.79 and 3.54 mV after the rewiring.
