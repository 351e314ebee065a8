#!/usr/bin/env bash
# Recovery at tt with the clamps and with a copy of the netlist without them.
# Writes doc/hazard.rst; a record, not a gate.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/hazard
rm -rf "$out"
mkdir -p "$out"

sed '/^xclamp[12] /d' cells/biquad_core.spice > "$out/biquad_core_unclamped.spice"
if grep -q '^xclamp' "$out/biquad_core_unclamped.spice"; then
  echo "hazard: clamps left in the unclamped copy" >&2
  exit 1
fi
sed -e "s#^\.include cells/biquad_core.spice#.include $out/biquad_core_unclamped.spice#" \
    -e "s#^\.include trim_search.inc#.include $PWD/benches/trim_search.inc#" benches/recovery.sp > "$out/recovery_unclamped.sp"
grep -q "$out/biquad_core_unclamped.spice" "$out/recovery_unclamped.sp"
grep -q "$PWD/benches/trim_search.inc" "$out/recovery_unclamped.sp"
sed -e 's#^deck = "benches/recovery.sp"#deck = "'"$out"'/recovery_unclamped.sp"#' signoff/biquad.toml > "$out/hazard.toml"
grep -q "recovery_unclamped.sp" "$out/hazard.toml"

signoff sim signoff/biquad.toml recovery --corner tt --samples 0 | tee "$out/clamped.txt"
signoff sim "$out/hazard.toml" recovery --corner tt --samples 0 | tee "$out/unclamped.txt"
python3 scripts/hazard_record.py "$out/clamped.txt" "$out/unclamped.txt" > doc/hazard.rst
cat doc/hazard.rst
