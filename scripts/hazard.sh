#!/usr/bin/env bash
# Runs behind doc/hazard.rst: the model at each corner, its map of the
# oscillatory mode and its long records, and the transistor runs that check
# them. A record, not a gate; it takes about an hour on 8 cores.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/hazard
workers=${HAZARD_WORKERS:-6}
rm -rf "$out"
mkdir -p "$out"

# Fitted parameters of the model at each corner
signoff sim signoff/biquad.toml model --corner tt,slow_cold,fast_hot -j 3 --out "$out/model" | tee "$out/model.txt"
parameters=()
for corner in tt slow_cold fast_hot; do
  file="$out/model/spec/model/$corner/model_parameters.txt"
  [ -s "$file" ] || { echo "hazard: no fitted parameters at $corner" >&2; exit 1; }
  parameters+=("$corner=$file")
done

# Model: whole calibrations with the logic, the undamped loop, and the map
python3 scripts/model_records.py --parameters "${parameters[@]}" --out "$out/records" \
  --result "$out/records.json" --workers "$workers" | tee "$out/records.txt"
# The map runs beside the transistor runs below
python3 scripts/hazard_map.py --parameters "${parameters[@]}" --out "$out/map" \
  --result "$out/map.json" --workers "$workers" > "$out/map.txt" 2>&1 &
map=$!

# Transistors: recovery at tt with and without the clamps, in copies of the
# bench that also write the output's waveform for the datasheet
python3 scripts/hazard_variants.py "$out/variants" 1 4 10 > "$out/variants.txt"
for kind in clamped unclamped; do
  core=$PWD/cells/biquad_core.spice
  [ "$kind" = unclamped ] && core=$PWD/$out/variants/biquad_core_unclamped.spice
  sed -e "s#^\.include cells/biquad_core.spice#.include $core#" \
      -e "s#^\.include trim_search.inc#.include $PWD/benches/trim_search.inc#" \
      -e 's#^\.endc#let vdev = v(vout) - rest\nset wr_vecnames\nset wr_singlescale\nwrdata recovery.txt vdev\n.endc#' \
      benches/recovery.sp > "$out/recovery_$kind.sp"
  grep -q "^.include $core" "$out/recovery_$kind.sp"
  grep -q "^wrdata recovery.txt vdev" "$out/recovery_$kind.sp"
  sed -e 's#^deck = "benches/recovery.sp"#deck = "'"$PWD/$out"'/recovery_'"$kind"'.sp"#' signoff/biquad.toml > "$out/recovery_$kind.toml"
  grep -q "recovery_$kind.sp" "$out/recovery_$kind.toml"
  signoff sim "$out/recovery_$kind.toml" recovery --corner tt --samples 0 --out "$out/recovery_$kind" | tee "$out/$kind.txt"
done
python3 scripts/hazard_record.py "$out/clamped.txt" "$out/unclamped.txt" > "$out/recovery.rst"

# A transistor run that fails is recorded in failed.txt, and the others go on
# Transistors: the map's lock check at three bias scales, tt and slow_cold, at
# the code each calibrated to. A 10 mV preload (a fraction 1/60 of the way to
# the rails at 1.2 V) tells a linear instability from the nonlinear mode.
for config in $(cat "$out/variants.txt"); do
  name=$(basename "$config" .toml)
  for pair in tt:21 slow_cold:1; do
    corner=${pair%%:*}
    signoff sim "$config" hazard_lock --corner "$corner" --samples 0 --at preload=1,0.0167 --at code=${pair#*:} \
      -j 2 --out "$out/${name}_$corner" | tee "$out/${name}_$corner.txt" ||
      echo "hazard: a run of $name at $corner failed, see $out/${name}_$corner.txt" | tee -a "$out/failed.txt"
  done
done

# Transistors: the undamped loop at the code each corner calibrated to (CI run
# of commit b89e7c1), with and without the clamps
for kind in clamped unclamped; do
  core=$PWD/cells/biquad_core.spice
  [ "$kind" = unclamped ] && core=$PWD/$out/variants/biquad_core_unclamped.spice
  { cat signoff/biquad.toml | sed '/^\[\[fault\]\]/,$d'
    printf '\n[[bench]]\nname = "undamped"\ncommand = "python3 scripts/hazard_undamped.py"\n'
    printf 'cell = ["ota", "clamp", "bias", "trim_array", "comparator"]\nminutes = 30\n'; } > "$out/undamped_$kind.toml"
  HAZARD_CORE=$core HAZARD_CODES=tt=21,slow_cold=1,fast_hot=60 \
    signoff sim "$out/undamped_$kind.toml" undamped --corner tt,slow_cold,fast_hot -j 3 \
    --out "$out/undamped_$kind" | tee "$out/undamped_$kind.txt" ||
    echo "hazard: a run of the undamped loop $kind failed, see $out/undamped_$kind.txt" | tee -a "$out/failed.txt"
done

# Plots
wait $map || { echo "hazard: the map failed, see $out/map.txt" >&2; exit 1; }
cat "$out/map.txt"
python3 scripts/plots.py hazard-map doc/images/hazard_map.png "$out/map.json"
bash scripts/hazard_calibration.sh "$out"
echo "hazard: results in $out"
