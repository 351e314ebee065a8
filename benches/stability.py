#!/usr/bin/env python3
"""Loop gain of each amplifier in place, at both ends of the trim range."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loopgain  # noqa: E402
import simulate  # noqa: E402

CORE = "cells/biquad_core.spice"
AMPLIFIERS = ["xota1", "xota2", "xota3"]
CODES = [0, 63]
# Design values of one resistor unit and one capacitor unit
R_UNIT = 250e3
C_UNIT = 0.28e-12


def probed_core(text, instance):
    """The core with a Tian probe between the amplifier and its output net."""
    lines = text.splitlines()
    out = []
    found = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "biquad_core":
            line = line.replace("biquad_core", "biquad_core_probed", 1)
        if words and words[0] == instance:
            if len(words) != 8 or words[-1] != "ota":
                raise simulate.SimulationError("unexpected amplifier line: %s" % line)
            net = words[3]
            words[3] = "tian_x"
            line = " ".join(words)
            out.append(line)
            out.append("vtian tian_x %s dc 0 ac {tian_u}" % net)
            out.append("itian 0 tian_x dc 0 ac {1-tian_u}")
            found = True
            continue
        if words and words[0].lower() == ".ends":
            line = ".ends biquad_core_probed"
        out.append(line)
    if not found:
        raise simulate.SimulationError("no instance %s in %s" % (instance, CORE))
    return "\n".join(out) + "\n"


def code_sources():
    lines = []
    for bit in range(6):
        lines.append("vt%d t%d 0 dc {vdd*(floor(code/%d) - 2*floor(code/%d))}" % (bit, bit, 2 ** bit, 2 ** (bit + 1)))
    return "\n".join(lines)


def deck(env, core_file, runs):
    body = """Loop gain in place by Tian's method
.include {header}
.include {netlist}
.include {stdcells}
.include {core}
.param code=0 tian_u=1
vdd vdd 0 {{vdd}}
xdut vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd 0 biquad_core_probed
ebuf vsrc 0 vcm 0 1
rsrc vsrc vin 10k
cload vout 0 2p
{codes}

* Start the operating point at rest. The three amplifiers close one loop with
* no capacitor at DC; with the extracted amplifiers at tt the loop broken at
* the inverter needed source stepping without these.
.nodeset v(vout)={{vdd/2}} v(xdut.v2)={{vdd/2}} v(xdut.v3)={{vdd/2}} v(xdut.tian_x)={{vdd/2}}
.nodeset v(xdut.n1)={{vdd/2}} v(xdut.n2)={{vdd/2}} v(xdut.n3)={{vdd/2}}
vin_on in_on 0 dc {{vdd}}
vq_on q_on 0 dc {{vdd}}
vneg_on neg_on 0 dc 0
vcmp_en cmp_en 0 dc 0
vkick kick 0 dc {{vdd}}

* Unit resistor and capacitor for the corner's RC factor
xrunit runit 0 0 rhigh w=1u l=169u
irunit 0 runit dc 1u
xcunit cunit 0 cap_cmim w=13.66u l=13.66u
vcunit cunit 0 dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
op
let runit_ohm = v(runit)/1u
print runit_ohm
{runs}
.endc
.end
""".format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], core=core_file,
           stdcells=simulate.STANDARD_CELLS,
           codes=code_sources(), runs=runs)
    return body


def run_block(code, stem):
    # From ten times f0 up, where the loop through the other two amplifiers
    # has fallen away and the amplifier's own loop remains
    text = []
    for u, tag in [(1, "v"), (0, "i")]:
        text.append("alterparam code=%d" % code)
        text.append("alterparam tian_u=%d" % u)
        text.append("reset")
        text.append("ac dec 40 100k 100meg")
        text.append("let vr = real(v(xdut.tian_x))")
        text.append("let vi = imag(v(xdut.tian_x))")
        text.append("let ir = real(i(v.xdut.vtian))")
        text.append("let ii = imag(i(v.xdut.vtian))")
        text.append("let cr = real(i(vcunit))")
        text.append("let ci = imag(i(vcunit))")
        text.append("wrdata %s_%s.txt vr vi ir ii cr ci" % (stem, tag))
    return "\n".join(text)


def main():
    env = simulate.signoff_environment()
    folder = env["SIGNOFF_DIR"]
    with open(CORE) as handle:
        core_text = handle.read()
    rc_factor = None
    for number, instance in enumerate(AMPLIFIERS, start=1):
        core_file = os.path.join(folder, "core_probe%d.spice" % number)
        with open(core_file, "w") as handle:
            handle.write(probed_core(core_text, instance))
        runs = "\n".join(run_block(code, "ota%d_code%d" % (number, code)) for code in CODES)
        deck_file = os.path.join(folder, "stability%d.sp" % number)
        with open(deck_file, "w") as handle:
            handle.write(deck(env, core_file, runs))
        log = simulate.run(deck_file, folder, "stability%d.log" % number)
        found = simulate.figures(log)
        if "runit_ohm" not in found:
            raise simulate.SimulationError("no unit resistance in stability%d.log" % number)
        r_unit = found["runit_ohm"][0]
        for code in CODES:
            stem = os.path.join(folder, "ota%d_code%d" % (number, code))
            first = simulate.read_table(stem + "_v.txt")
            second = simulate.read_table(stem + "_i.txt")
            freq = first["frequency"]
            v1 = [complex(a, b) for a, b in zip(first["vr"], first["vi"])]
            i1 = [complex(a, b) for a, b in zip(first["ir"], first["ii"])]
            v2 = [complex(a, b) for a, b in zip(second["vr"], second["vi"])]
            i2 = [complex(a, b) for a, b in zip(second["ir"], second["ii"])]
            crossing, margin = loopgain.phase_margin(freq, loopgain.return_ratio(v1, i1, v2, i2))
            if rc_factor is None:
                # Capacitance of the unit from its admittance at the lowest frequency
                c_unit = abs(first["ci"][0]) / (2 * 3.141592653589793 * freq[0])
                rc_factor = (r_unit / R_UNIT) * (c_unit / C_UNIT)
                print("rc_factor = %.4f" % rc_factor)
            print("pm_deg = %.2f" % margin)
            print("pm_ota%d_code%d_deg = %.2f" % (number, code, margin))
            print("crossover_ota%d_code%d_mhz = %.4f" % (number, code, crossing / 1e6))
            if instance != "xota3":
                # The integrator's feedback factor is close to 1 above f0,
                # so its loop crossover stands for the GBW.
                print("gbw_rc_ota%d_code%d_mhz = %.4f" % (number, code, crossing * rc_factor / 1e6))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, loopgain.LoopError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
