#!/usr/bin/env bash
# Recorded run (not CI): a bench deck at some corners, rerun with another resistor and capacitor corner
# of the kit (a combination that signoff's corners can't express, design review R9).
# usage: benches/rescap.sh BENCH RES CAP CORNER[,CORNER...]   RES, CAP: low or high
#        e.g. benches/rescap.sh pulse low high ss_hot,ff_cold
# For each corner, signoff writes the deck with that corner's header; the header's resistor and
# capacitor parameter includes (combined/continuous/parameters_res_*, parameters_cap_*) and its two
# rescap includes are swapped for RES and CAP, and the deck is run again with ngspice in its own
# folder. The trim table's trim_rc reads the die's resistor class from the kit's sheet resistance, so
# the rerun's die takes the selects and thresholds of its passives. Prints the figures of the rerun;
# exits non-zero when an include is missing, a deck holding the trim table has a trim_rc that does not
# follow the kit's resistor parameter, a run fails or prints no figures.
set -euo pipefail
bench=$1 res=$2 cap=$3 corners=$4
case "$res$cap" in lowlow|lowhigh|highlow|highhigh) ;; *) echo "rescap.sh: RES and CAP are low or high"; exit 1 ;; esac
IFS=, read -ra list <<<"$corners"
# the trim table's resistor class, read from the kit's sheet resistance of the RF poly
kit_rc='\.param trim_rc = {sw_sky130_fd_pr__res_high_po_rs '
for corner in "${list[@]}"; do
  out=build/records/rescap_${bench}_${corner}
  # signoff sim exits non-zero when a row is missed at this corner; the deck it wrote is what counts here
  signoff sim signoff/huedisc.toml "$bench" --corner "$corner" -j 1 --out "$out" || true
  dir=$out/spec/$bench/$corner
  swap=(-e "s#/parameters_res_[a-z]*\.spice#/parameters_res_$res.spice#"
        -e "s#/parameters_cap_[a-z]*\.spice#/parameters_cap_$cap.spice#"
        -e "s#/rescap/res_[a-z]*__cap_[a-z]*\.spice#/rescap/res_${res}__cap_${cap}.spice#"
        -e "s#/rescap/res_[a-z]*__cap_[a-z]*__lin\.spice#/rescap/res_${res}__cap_${cap}__lin.spice#")
  command=
  [ -f signoff/huedisc.toml ] && command=$(python3 -c 'import sys, tomllib; b = [b for b in tomllib.load(open("signoff/huedisc.toml", "rb"))["bench"] if b["name"] == sys.argv[1]]; print(b[0].get("command", "") if b else "")' "$bench")
  if [ -n "$command" ]; then
    # a command bench: its header swapped, the command run again
    [ -f "$dir/header.spice" ] && [ -f "$dir/cells.spice" ] || { echo "rescap.sh: signoff wrote no header in $dir"; exit 1; }
    grep -q "^$kit_rc" spice/trim.spice || { echo "rescap.sh: the trim table's trim_rc does not follow the kit"; exit 1; }
    rerun=$dir/rescap
    rm -rf "$rerun" && mkdir -p "$rerun"
    sed "${swap[@]}" "$dir/header.spice" >"$rerun/header.spice"
    vdd=$(sed -n -E 's/^\.param vdd=([0-9.]+).*/\1/p' "$dir/header.spice" | head -1)
    SIGNOFF_HEADER=$rerun/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$rerun SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner \
      $command >"$rerun/rescap.log" 2>&1 || { echo "rescap.sh: $command failed, see $rerun/rescap.log"; exit 1; }
    figures=$(sed -n -E 's/^([a-z_0-9]+)[[:space:]]*=[[:space:]]*([-+0-9.eE]+)[[:space:]]*$/\1 = \2/p' "$rerun/rescap.log")
    [ -n "$figures" ] || { echo "rescap.sh: no figures in $rerun/rescap.log"; exit 1; }
    echo "== $bench, $corner with res $res, cap $cap (schematic):"
    echo "$figures"
    continue
  fi
  [ -f "$dir/run.sp" ] || { echo "rescap.sh: signoff wrote no deck in $dir"; exit 1; }
  for pattern in '/parameters_res_[a-z]*\.spice' '/parameters_cap_[a-z]*\.spice' \
                 '/rescap/res_[a-z]*__cap_[a-z]*\.spice' '/rescap/res_[a-z]*__cap_[a-z]*__lin\.spice'; do
    grep -q "$pattern" "$dir/run.sp" || { echo "rescap.sh: no include matching $pattern in $dir/run.sp"; exit 1; }
  done
  if grep -q '^\.param trim_vth1' "$dir/run.sp"; then
    grep -q "^$kit_rc" "$dir/run.sp" || { echo "rescap.sh: the trim table's trim_rc in $dir/run.sp does not follow the kit"; exit 1; }
  fi
  sed "${swap[@]}" -e "1s/\$/, rerun on res $res, cap $cap/" "$dir/run.sp" >"$dir/rescap.sp"
  # the same ngspice settings as signoff's runs (their logs show hs a compatibility, one thread)
  printf 'set ngbehavior=hsa\nset num_threads=1\n' >"$dir/.spiceinit"
  (cd "$dir" && ngspice -b rescap.sp >rescap.log 2>&1) || { echo "rescap.sh: ngspice failed, see $dir/rescap.log"; exit 1; }
  # the bench's post script, if it has one, on the rerun's files
  # (the configuration signoff sim just read; a stand-in signoff in the tests has none)
  post=
  if [ -f signoff/huedisc.toml ]; then
    post=$(python3 -c 'import sys, tomllib; b = [b for b in tomllib.load(open("signoff/huedisc.toml", "rb"))["bench"] if b["name"] == sys.argv[1]]; print(b[0].get("post", "") if b else "")' "$bench")
  fi
  if [ -n "$post" ]; then
    vdd=$(sed -n -E 's/^\.param vdd=([0-9.]+).*/\1/p' "$dir/run.sp" | head -1)
    SIGNOFF_DIR=$dir SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner $post >>"$dir/rescap.log" 2>&1 || { echo "rescap.sh: $post failed, see $dir/rescap.log"; exit 1; }
  fi
  # name = value lines, as the post scripts and echo print them and as .meas pads them
  figures=$(sed -n -E 's/^([a-z_0-9]+)[[:space:]]+=[[:space:]]+([-+0-9.eE]+)[[:space:]]*$/\1 = \2/p' "$dir/rescap.log")
  [ -n "$figures" ] || { echo "rescap.sh: no figures in $dir/rescap.log"; exit 1; }
  echo "== $bench, $corner with res $res, cap $cap (schematic):"
  echo "$figures"
done
