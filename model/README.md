# model/: the error and noise model of huedisc (to be built; phase 3)

What is here now is only the project's shared Python (`model/huedisc/`): the test pattern reader and
the channel bench's stimulus and slot comparison. The error model itself is not built yet; it stands
in `signoff/pending` (rows `error_rate`, `error_rate_stretch`, `model_agreement`, and the part `model`).

The model, when built, is a command bench (`model` in signoff/huedisc.toml) that simulates the blocks
at the same corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and reads like its equations:

- the charge-amplifier pulse from the TIA's full `.ac` transimpedance and the gain stage's gain and
  bandwidth at that corner, so its peak for 160 aC is an independent prediction of the transistor pulse
  (`peak_model_mv` against `peak_spice_mv`, `peak_error_pct` <= 10%);
- output noise and its correlation between samples from `.noise` (an estimate, said so: ngspice's
  devices are silent in transient and it has no periodic noise analysis);
- each comparator's offset from a transistor run;
- a seeded random-phase pattern with half the slots occupied, counted by the counting rule of
  architecture.md (window of L and L+1 slots, L following the sampling phase; every unmatched detection
  in an injection run is erroneous; dark counts only with injection off; the last L+1 slots counted).

## Thresholds are placed once, at room temperature, and held (rule from the second review, case 2)

VTH1 and VTH2 are set per die at test at room temperature and held over supply and temperature, like
rf_sel and cf_sel. So the model:

1. sweeps VTH1 (isolated events) and VTH2 (the random half-occupied pattern) to where missed = erroneous
   ONLY at the room-temperature point of each process (trim_proc -1, 0, +1, at 27 C and that process's
   nominal supply), and writes them into the trim table `spice/trim.spice` (a generated table, committed
   with its generator);
2. computes `error_rate_pct` at EVERY corner with those stored thresholds, never re-placing them at a
   corner: at ss_cold and ss_hot one slow die keeps one pair, so a gain that falls with temperature
   (gain ~ (gm/ID)*vcm, gm/ID at fixed current falling up to about 1.4x from -20 to 85 C) shows as missed
   pile-ups hot and erroneous tails cold;
3. prints the gain drift over temperature against a written budget.

A model that re-places the thresholds at each corner would hide that drift; its tests must include a
case where the stored thresholds give a higher error rate than re-placed ones.
