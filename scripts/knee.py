#!/usr/bin/env python3
"""Our own check of the clamp knees (100 nA) against the plan's 0.30 V +- 20 mV, at tt."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
KNEE_LOW, KNEE_HIGH = 0.28, 0.32

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

DECK = """Clamp knees with the bias cell, typical corner
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {root}/cells/bias.spice
.include {root}/cells/clamp.spice
.temp 27
.options reltol=1e-4 method=gear

vdd vdd 0 1.2
xbias vcm vbn vgn vgp vdd 0 bias
ebuf cm 0 vcm 0 1
vsum sum cm 0
vx out cm 0
xclamp out sum vgn vgp vdd 0 clamp
.nodeset v(vcm)=0.6

.control
dc vx -0.5 0.5 0.001
let iclamp = i(vsum)
let knee_p = -1
let knee_n = 1
meas dc knee_p when iclamp=100n
meas dc knee_n when iclamp=-100n
echo "knee_pos_v = $&knee_p"
let knee_neg = -knee_n
echo "knee_neg_v = $&knee_neg"
.endc
.end
"""


# ngspice runs directly on the kit's models, without signoff, so that a fault
# which leaves the filter nothing to trim still shows where the knees went.
def main():
    folder = os.path.join(ROOT, "build", "knee")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(osdi=os.path.join(KIT, "osdi")))
    deck = os.path.join(folder, "knee.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(models=os.path.join(KIT, "models"), root=ROOT))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    with open(os.path.join(folder, "knee.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    knees = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition("=")
        if sep and name.strip() in ("knee_pos_v", "knee_neg_v"):
            knees[name.strip()] = float(value)
    if result.returncode != 0 or len(knees) != 2:
        print("knee: ngspice failed or printed no knee, see %s" % os.path.join(folder, "knee.log"), file=sys.stderr)
        return 1
    outside = False
    for name in ("knee_pos_v", "knee_neg_v"):
        value = knees[name]
        inside = KNEE_LOW <= value <= KNEE_HIGH
        outside |= not inside
        print("%s = %.4f (%s %.2f to %.2f V)" % (name, value, "within" if inside else "knee outside", KNEE_LOW, KNEE_HIGH))
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
