#!/usr/bin/env bash
# Block benches and the filter's ac and recovery benches at the crossings
# outside the sign-off corners. Figures land in build/crossings/, one folder
# a run; the crossings note records them. Not part of CI.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

benches="ota_noise ota_drive ota_open_loop clamp_dc bias_noise startup trim_switch comparator ac recovery"
corners="fast_hot_low_supply slow_cold_fast_passives fast_hot_slow_passives"

# One corner a worker, benches in turn
run_corner() {
  local corner=$1 failed=0
  for bench in $benches; do
    signoff sim signoff/crossings.toml "$bench" --corner "$corner" --samples 0 -j 1 \
      --out "$out/$bench.$corner" > "$out/$bench.$corner.txt" 2>&1 || failed=1
  done
  return $failed
}

# Trim range over mismatch at the two sign-off corners at its ends
run_samples() {
  signoff sim signoff/biquad.toml ac --corner "$1" --samples 10 -j 1 \
    --out "$out/ac.$1.samples" > "$out/ac.$1.samples.txt" 2>&1
}

pids=()
for corner in $corners; do
  run_corner "$corner" & pids+=($!)
done
for corner in slow_cold fast_hot; do
  run_samples "$corner" & pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
for file in "$out"/*.txt; do
  echo "== $(basename "$file" .txt)"
  cat "$file"
done
exit $status
