#!/usr/bin/env bash
# Recorded run (not CI): a bench deck at some corners, rerun on another resistor and capacitor model of
# the kit (a combination that signoff's corners can't express, design review R9).
# usage: benches/rescap.sh BENCH RESCAP CORNER[,CORNER...]     e.g. pulse res_low__cap_high ss_hot,ff_cold
# For each corner, signoff writes the deck with that corner's header; the header's two rescap includes
# are swapped for RESCAP and the deck is run again with ngspice in its own folder. Prints the figures
# of both runs; exits non-zero when a run fails or prints no figures.
set -euo pipefail
bench=$1 rescap=$2 corners=$3
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/rescap
[ -f "$kit/$rescap.spice" ] || { echo "rescap.sh: no model $kit/$rescap.spice"; exit 1; }
IFS=, read -ra list <<<"$corners"
for corner in "${list[@]}"; do
  out=build/records/rescap_${bench}_${corner}
  # signoff sim exits non-zero when a row is missed at this corner; the deck it wrote is what counts here
  signoff sim signoff/huedisc.toml "$bench" --corner "$corner" -j 1 --out "$out" || true
  dir=$out/spec/$bench/$corner
  [ -f "$dir/run.sp" ] || { echo "rescap.sh: signoff wrote no deck in $dir"; exit 1; }
  grep -q '/rescap/res_[a-z]*__cap_[a-z]*\.spice' "$dir/run.sp" || { echo "rescap.sh: no rescap include in $dir/run.sp"; exit 1; }
  sed -e "s#/rescap/res_[a-z]*__cap_[a-z]*\.spice#/rescap/$rescap.spice#" \
      -e "s#/rescap/res_[a-z]*__cap_[a-z]*__lin\.spice#/rescap/${rescap}__lin.spice#" \
      -e "1s/\$/, rerun on $rescap/" "$dir/run.sp" >"$dir/rescap.sp"
  # the same ngspice settings as signoff's runs (their logs show hs a compatibility, one thread)
  printf 'set ngbehavior=hsa\nset num_threads=1\n' >"$dir/.spiceinit"
  (cd "$dir" && ngspice -b rescap.sp >rescap.log 2>&1) || { echo "rescap.sh: ngspice failed, see $dir/rescap.log"; exit 1; }
  figures=$(grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' "$dir/rescap.log" || true)
  [ -n "$figures" ] || { echo "rescap.sh: no figures in $dir/rescap.log"; exit 1; }
  echo "== $bench, $corner on $rescap (schematic):"
  echo "$figures"
done
