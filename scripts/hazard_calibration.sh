#!/usr/bin/env bash
# A whole calibration from power-up at tt on the extracted core without its
# clamps, for doc/hazard.rst. Called by scripts/hazard.sh with its folder.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:?usage: hazard_calibration.sh FOLDER}

mkdir -p "$out/calibration"

# Without the clamps the run stopped with 'timestep too small' on trapezoidal
# integration, with or without KLU. The configuration's gear with rshunt=1e12
# finishes it.
sed -e "s#\"cells/biquad_core.spice\"#\"$PWD/$out/variants/biquad_core_unclamped.spice\"#" \
    -e "s#sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))#sys.path.insert(0, os.path.join(os.getcwd(), \"benches\"))#" \
    benches/calibration.py > "$out/calibration/calibration_unclamped.py"
grep -q "biquad_core_unclamped.spice" "$out/calibration/calibration_unclamped.py"
sed -e "s#^command = \"python3 benches/calibration.py\"#command = \"python3 $PWD/$out/calibration/calibration_unclamped.py\"#" \
    signoff/biquad.toml > "$out/calibration/unclamped.toml"
grep -q "calibration_unclamped.py" "$out/calibration/unclamped.toml"
CALIBRATION_OPTIONS=".options reltol=1e-3 xtrtol=7 rshunt=1e12" \
  signoff sim "$out/calibration/unclamped.toml" calibration --corner tt -j 1 --out "$out/calibration/run" | tee "$out/calibration.txt"

