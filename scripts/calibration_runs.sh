#!/usr/bin/env bash
# Calibration runs outside CI, each in its own folder under build/calibration_runs
#   ramp      1 ms supply ramp at fast_hot
#   settings  the deck's simulator settings against the configuration's, every corner
set -uo pipefail
out=build/calibration_runs
mkdir -p "$out"

run() {
  local name=$1 corner=$2
  shift 2
  signoff sim signoff/biquad.toml calibration --corner "$corner" "$@" --out "$out/$name" > "$out/$name.log" 2>&1
  echo "$name: exit $?"
}

case "${1:-}" in
  ramp)
    run ramp_fast_hot fast_hot --at tramp=1m
    ;;
  settings)
    for corner in tt slow_cold fast_hot; do
      run "deck_$corner" "$corner" &
      CALIBRATION_OPTIONS="" run "configuration_$corner" "$corner" &
    done
    wait
    python3 scripts/calibration_compare.py "$out"
    ;;
  *)
    echo "usage: $0 ramp|settings" >&2
    exit 2
    ;;
esac
