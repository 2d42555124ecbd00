# layout/: the drawn core (to be built; phase 2)

Nothing is drawn yet; the layout stands in `signoff/pending` (part `layout`, and the rows that must
hold on extracted netlists). The plan, in Magic Tcl with Magic's device generators, one short script:

- `comparator`: the preamp's four input devices (signal and threshold pairs, 14/1.4 each) split into
  unit devices in a common-centroid array with dummies, their source and load resistors matched beside
  them, the StrongARM's one pair in common centroid, the latch above; ports labelled on metal in the
  top cell.
- `discriminator` (rule from the second review, case 3): the specification asks for the discriminator
  laid out and extracted, not the comparator alone. It is drawn from two `comparator` layouts and the kit
  cells (mux2, dfxtp, inverters, clock buffer), with the shared signal inputs, the clock branches to both
  comparators and the mux, DFF and `prev` wiring drawn. It must pass DRC and LVS, and its extracted
  netlist (not the comparator's alone with estimated wiring) is the one the `offset`, `decision` and
  `channel` benches simulate. Coupling from one comparator's outputs or clock into the other's inputs, and
  the wire delay in the 2.5 ns decision path, are then extracted, not estimated.
