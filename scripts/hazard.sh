#!/usr/bin/env bash
# Runs behind doc/hazard.rst. A record, not a gate; about an hour on 8 cores,
# most of it the whole calibration without clamps, which starts first.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/hazard
workers=${HAZARD_WORKERS:-$(nproc)}
rm -rf "$out"
mkdir -p "$out/calibration"

# Whole calibration at tt without the clamps. It stopped with 'timestep too
# small' on trapezoidal integration, with or without KLU; gear with
# rshunt=1e12 finishes it, on one thread in about 50 minutes.
python3 scripts/hazard_map.py unclamped-core --out "$out/calibration"
sed -e "s#\"cells/biquad_core.spice\"#\"$PWD/$out/calibration/biquad_core_unclamped.spice\"#" \
    -e "s#sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))#sys.path.insert(0, os.path.join(os.getcwd(), \"benches\"))#" \
    benches/calibration.py > "$out/calibration/calibration_unclamped.py"
grep -q "biquad_core_unclamped.spice" "$out/calibration/calibration_unclamped.py"
sed -e "s#^command = \"python3 benches/calibration.py\"#command = \"python3 $PWD/$out/calibration/calibration_unclamped.py\"#" \
    signoff/biquad.toml > "$out/calibration/unclamped.toml"
grep -q "calibration_unclamped.py" "$out/calibration/unclamped.toml"
CALIBRATION_OPTIONS=".options reltol=1e-3 xtrtol=7 rshunt=1e12" \
  signoff sim "$out/calibration/unclamped.toml" calibration --corner tt -j 1 --out "$out/calibration/run" \
  > "$out/calibration.txt" 2>&1 &
calibration=$!
workers=$((workers > 1 ? workers - 1 : 1))

# Fitted parameters of the model at each corner
signoff sim signoff/biquad.toml model --corner tt,slow_cold,fast_hot -j 3 --out "$out/model" | tee "$out/model.txt"
parameters=()
for corner in tt slow_cold fast_hot; do
  file="$out/model/spec/model/$corner/model_parameters.txt"
  [ -s "$file" ] || { echo "hazard: no fitted parameters at $corner" >&2; exit 1; }
  parameters+=("$corner=$file")
done

# Transistors: the map. A run that fails is recorded in the map, and the rest go on.
status=0
python3 scripts/hazard_map.py transistors --out "$out/transistors" --result "$out/transistors.json" \
  --workers "$workers" || status=1

# Model: whole calibrations with the logic and the undamped loop, then the map, whose
# amplifiers' way takes its bias scale from the transistor map's sink currents
python3 scripts/hazard_map.py records --parameters "${parameters[@]}" --out "$out/records" \
  --result "$out/records.json" --workers "$workers"
python3 scripts/hazard_map.py model --parameters "${parameters[@]}" --transistors "$out/transistors.json" \
  --out "$out/map" --result "$out/map.json" --workers "$workers"
core=$PWD/$out/transistors/variants/biquad_core_unclamped.spice

# Transistors: recovery at tt with and without the clamps, in copies of the
# bench that also write the output's waveform for the datasheet
for kind in clamped unclamped; do
  netlist=$PWD/cells/biquad_core.spice
  [ "$kind" = unclamped ] && netlist=$core
  sed -e "s#^\.include cells/biquad_core.spice#.include $netlist#" \
      -e "s#^\.include trim_search.inc#.include $PWD/benches/trim_search.inc#" \
      -e 's#^\.endc#let vdev = v(vout) - rest\nset wr_vecnames\nset wr_singlescale\nwrdata recovery.txt vdev\n.endc#' \
      benches/recovery.sp > "$out/recovery_$kind.sp"
  grep -q "^.include $netlist" "$out/recovery_$kind.sp"
  grep -q "^wrdata recovery.txt vdev" "$out/recovery_$kind.sp"
  sed -e 's#^deck = "benches/recovery.sp"#deck = "'"$PWD/$out"'/recovery_'"$kind"'.sp"#' signoff/biquad.toml > "$out/recovery_$kind.toml"
  grep -q "recovery_$kind.sp" "$out/recovery_$kind.toml"
  signoff sim "$out/recovery_$kind.toml" recovery --corner tt --samples 0 --out "$out/recovery_$kind" | tee "$out/$kind.txt"
done

# Transistors: the undamped loop at the code each corner calibrated to, with and without the clamps
for kind in clamped unclamped; do
  netlist=$PWD/cells/biquad_core.spice
  [ "$kind" = unclamped ] && netlist=$core
  { sed '/^\[\[fault\]\]/,$d' signoff/biquad.toml
    printf '\n[[bench]]\nname = "undamped"\ncommand = "python3 scripts/hazard_map.py undamped-bench"\n'
    printf 'cell = ["ota", "clamp", "bias", "trim_array", "comparator"]\nminutes = 30\n'; } > "$out/undamped_$kind.toml"
  HAZARD_CORE=$netlist signoff sim "$out/undamped_$kind.toml" undamped --corner tt,slow_cold,fast_hot -j 3 \
    --out "$out/undamped_$kind" > "$out/undamped_$kind.txt" 2>&1 ||
    echo "hazard: a run of the undamped loop $kind failed, see $out/undamped_$kind.txt" | tee -a "$out/failed.txt"
done

wait $calibration ||
  echo "hazard: the calibration without clamps failed, see $out/calibration.txt" | tee -a "$out/failed.txt"

# Record tables and plots
python3 scripts/hazard_record.py "$out" > "$out/record.rst"
python3 scripts/plots.py hazard-map doc/images/hazard_map.png "$out/map.json" "$out/transistors.json"
python3 scripts/plots.py hazard-cycle doc/images/hazard_cycle.png "$out/transistors.json"
echo "hazard: record tables in $out/record.rst"
exit $status
