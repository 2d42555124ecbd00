#!/usr/bin/env bash
# Recorded run (not CI): each block's shortest bench at the crossings of the specification's ranges.
# usage: benches/crossings.sh [JOBS]
#   slow and cold                ss_cold (ss, 1.71 V, -20 C, res and cap high)
#   fast and hot at low supply   ff_cold moved to 85 C and 1.71 V (ff, res and cap low)
#   passives against transistors ss_hot rerun with res and cap low, ff_cold with res and cap high
#                                (benches/rescap.sh)
# Prints each run's rows and figures under a heading; exits non-zero when a run can't be made.
set -euo pipefail
jobs=${1:-4}
benches="startup noise decision dac"
out=build/records/crossings
mkdir -p "$out"

run() {
  local name=$1; shift
  ( s=0; "$@" >"$out/$name.log" 2>&1 || s=$?; echo "$s" >"$out/$name.status" ) &
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
}

for bench in $benches; do
  run "${bench}_slow_cold" signoff sim signoff/huedisc.toml "$bench" --corner ss_cold -j 1 --out "$out/${bench}_slow_cold"
  run "${bench}_fast_hot_low" signoff sim signoff/huedisc.toml "$bench" --corner ff_cold --at temp=85 --at vdd=1.71 -j 1 --out "$out/${bench}_fast_hot_low"
  run "${bench}_ss_passives_low" bash benches/rescap.sh "$bench" low low ss_hot
  run "${bench}_ff_passives_high" bash benches/rescap.sh "$bench" high high ff_cold
done
wait

status=0
for bench in $benches; do
  for case in slow_cold fast_hot_low ss_passives_low ff_passives_high; do
    name=${bench}_$case
    echo "== $bench, $case (exit $(cat "$out/$name.status"))"
    # signoff sim exits non-zero on a missed row, which the record keeps; rescap.sh only on a failed run
    grep -vE '^(Not a sign-off|real|user|sys)' "$out/$name.log" || true
    case "$case" in *passives*) [ "$(cat "$out/$name.status")" = 0 ] || status=1 ;; esac
    case "$case" in slow_cold|fast_hot_low) grep -q 'row ' "$out/$name.log" || status=1 ;; esac
  done
done
exit "$status"
