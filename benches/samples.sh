#!/usr/bin/env bash
# Recorded run (not CI): a bench deck over N fixed-seed mismatch samples at one corner, for a row
# whose locked form has no samples (design review R11: the DAC's charge over 30 samples).
# usage: benches/samples.sh BENCH CORNER N FIGURE [JOBS]   e.g. dac tt 30 charge_ac 4
# (JOBS samples run at once, one ngspice thread each; default 1)
# signoff writes the deck with the corner's header; each sample turns the kit's mismatch on
# (MC_MM_SWITCH=1) with seed 1..N and runs in its own folder, followed by the bench's post script if
# it has one. Prints FIGURE for each sample and its minimum and maximum; exits non-zero when a run
# fails or prints no FIGURE. CONFIG names another configuration (default signoff/huedisc.toml).
set -euo pipefail
bench=$1 corner=$2 n=$3 figure=$4 jobs=${5:-1}
config=${CONFIG:-signoff/huedisc.toml}
out=build/records/samples_${bench}_${corner}
root=$PWD
# the bench's post script, if the configuration names one
post=
if [ -f "$config" ]; then
  post=$(python3 -c 'import sys, tomllib
c = tomllib.load(open(sys.argv[1], "rb"))
print(next((b.get("post", "") for b in c.get("bench", []) if b["name"] == sys.argv[2]), ""))' "$config" "$bench")
fi
# signoff sim exits non-zero when a row is missed at this corner; the deck it wrote is what counts here
signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$out" || true
dir=$out/spec/$bench/$corner
[ -f "$dir/run.sp" ] || { echo "samples.sh: signoff wrote no deck in $dir"; exit 1; }
grep -q '^\.param MC_MM_SWITCH=0' "$dir/run.sp" || { echo "samples.sh: no mismatch switch in $dir/run.sp"; exit 1; }
grep -q '^\.option seed=' "$dir/run.sp" || { echo "samples.sh: no seed option in $dir/run.sp"; exit 1; }
for seed in $(seq 1 "$n"); do
  s=$dir/sample_$seed
  mkdir -p "$s"
  cp "$dir"/*.spice "$s"/ 2>/dev/null || true
  sed -e 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' -e "s/^\.option seed=.*/.option seed=$seed/" "$dir/run.sp" >"$s/run.sp"
  printf 'set ngbehavior=hsa\nset num_threads=1\n' >"$s/.spiceinit"
  (cd "$s" && ngspice -b run.sp >run.log 2>&1 && { [ -z "$post" ] || (cd "$root" && SIGNOFF_DIR=$s SIGNOFF_CORNER=$corner $post >"$s/post.log" 2>&1); }; echo $? >status) &
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
done
wait
values=()
for seed in $(seq 1 "$n"); do
  s=$dir/sample_$seed
  [ "$(cat "$s/status" 2>/dev/null)" = 0 ] || { echo "samples.sh: ngspice or the post script failed, see $s/run.log and $s/post.log"; exit 1; }
  logs=("$s/run.log"); [ -f "$s/post.log" ] && logs+=("$s/post.log")
  value=$(sed -n -E "s/^$figure = ([-+0-9.eE]+)\$/\1/p" "${logs[@]}" | tail -1)
  [ -n "$value" ] || { echo "samples.sh: no $figure in $s/run.log"; exit 1; }
  echo "seed $seed: $figure = $value"
  values+=("$value")
done
printf '%s\n' "${values[@]}" | sort -g | sed -n '1s/^/min = /p;$s/^/max = /p'
