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

The block is about 190 x 150 um (29,000 um2). Comparator 1 sits at the bottom and comparator 2
78 um above it, both the same way up. Vertical met4 trunks run along both sides: on the west side `inp` and `inn`
next to the comparators, then `vss` as a shield, then the four threshold wires; on the east side
`vss`, `vdd`, the comparators' clock `clkc`, `c1`, `c2` and the register's own nets. The kit
cells (tap, `clkbuf_4`, `clkinv_1`, `mux2_1`, `dfxtp_1`, tap) form one row east of the trunks,
halfway between the two comparators' outputs, so that `c1` and `c2` are about equally long.
Each port is labelled on its trunk.

Each comparator is built around one horizontal routing channel with a met3 track for every net.
The n side lies below it and the p side, drawn mirrored, above it. Every device terminal gets a
via and a vertical stub to its net's track: met2 from the n side, met4 from the p side, so that
the two sides never meet. From west to east:

| side | devices |
|---|---|
| n | source resistors R21-R24, preamp input array (M21-M24), cascodes M25/M26, bias diodes M37/M38, then the StrongARM core: M5, M0, the pair array (M1/M2), M0, M6 |
| p | bias feed R7, the vcb MIM C1, load resistors R1/R2, then M7, M9, M11, M12, M10, M8 in one nwell |
| below, east | `latch` cell: the skewed inverters M29-M36 and the NAND SR latch M13-M20 in their own short channel |

The StrongARM core is mirrored about the centre of its pair array, so that each `a` net is wired
like its `b` net. The latch has its own cell because its nodes are small: on the comparator's
long channel, `ia` alone carried 11 fF and the decision took twice as long. The pfets' sources
drop straight onto the nwell tap strip, and a substrate tap strip runs under the n-side
transistors.

## Matching

| devices | drawn as | arrangement |
|---|---|---|
| M21-M24 (14/1.4 each) | two units each, W 7 um in two 3.5 um fingers | X A B C D D C B A X (A = M21 inp, B = M22 inn, C = M23 thp, D = M24 thn; X dummies on vss) |
| M1, M2 (12/0.5 each) | two units each, W 6 um in two 3 um fingers | X A B B A X (A = M1 gate sp, B = M2 gate sn) |
| R21-R24 (4 x 48 um) | two 24 um strips each, in series | A B C D D C B A, each pair joined at its far end by a met2 link |
| R1, R2 (2.85 x 77 um) | four 19.25 um strips each, in series | A B B A A B B A |

Each unit has its own diffusion, so the extraction keeps every unit as a device of its own. In
the pair array the gate vias face each other in pairs (`sp` beside `sn`), which leaves `sp` and
`sn` with about the same coupling to `tail` (1.1 and 1.2 fF).

## Wiring on the extraction

The schematic carries no wire loads any more; the extraction replaces them. Totals per net from
`signoff extract` (comparator 1):

| net | extracted, fF |
|---|---|
| `outa`, `outb` | 21.2, 21.3 |
| `xa`, `xb` | 14.5, 13.5 |
| `sp`, `sn` | 14.4, 14.0 |
| `tail` | 15.4 |
| `ia`, `ib` | 5.6, 6.0 |
| `inp`, `inn` (both comparators) | 48, 53 |
| `c1` | 19.4 |
| `clkc` | 48 |

The skewed inverters' pfets (M30, M32) are 0.84 um wide. At 0.42 um, their rise into the 5.5 fF
of wire on `ia` took 0.6 ns, and the decision at ss_cold was 1.62 ns.

## Results

Figures on the extracted netlist (C only) through `signoff`, without mismatch unless a sample
count is given:

| figure | bench, corner | result | limit |
|---|---|---|---|
| DRC (Magic full rules, KLayout deck) | | clean | 0 |
| LVS | | matched | |
| offset sigma, comparator 1 | `offset`, tt, 30 samples | 2.61 mV | 3.5 mV |
| offset sigma, comparator 2 (same runs) | `offset`, tt, 30 samples | 3.50 mV | |
| offset, comparators 1 and 2 | `offset`, tt | +1.3, +1.4 mV | |
| decision time, 10 mV | `decision`, ss_cold | 1.41 ns | 1.5 ns |
| decision time, 10 mV | `decision`, tt / ss_hot / ff_cold | 1.11 / 1.56 / 0.83 ns | |
| kick at the shared inputs | `decision`, ss_cold / tt / ss_hot / ff_cold | 1.1 / 1.6 / 1.0 / 2.6 mV | |

The schematic gives 0.02 mV of offset without mismatch and 0.93 ns at ss_cold, so the
systematic offset and the slower decision both come from the wiring. The systematic offset
rests on fF differences between the StrongARM's `a` and `b` nodes, because the preamp's gain
of about 1.2 hardly divides them down. With it above 1 mV, the decision bench's 1 mV steps no
longer flip comparator 1.
