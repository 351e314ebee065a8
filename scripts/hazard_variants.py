#!/usr/bin/env python3
"""Bench variants for the transistor checks of the hazard map, written outside the project."""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DIODE = re.compile(r"^xnvbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0\.34p ad=0\.34p ps=2\.68u pd=2\.68u")


class VariantError(Exception):
    pass


def read(name):
    with open(os.path.join(ROOT, name)) as handle:
        return handle.read()


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def unclamped_core(out):
    lines = read("cells/biquad_core.spice").splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(("xclamp1 ", "xclamp2 "))]
    if len(lines) - len(kept) != 2:
        raise VariantError("expected two clamp instances in the core")
    path = os.path.join(out, "biquad_core_unclamped.spice")
    write(path, "".join(kept))
    return path


# The amplifiers mirror the vbn diode, so a diode k times wider runs them at 1/k of their bias
def divided_bias(out, divider):
    text = read("cells/bias.spice")
    lines = text.splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if DIODE.match(line)]
    if len(matches) != 1:
        raise VariantError("the vbn diode of the bias cell is not the one this variant widens")
    if divider == 1:
        path = os.path.join(out, "bias_div1.spice")
        write(path, text)
        return path
    width = divider
    lines[matches[0]] = ("xnvbn vbn vbn vss vss sg13_lv_nmos w=%gu l=2u ng=1 as=%gp ad=%gp ps=%gu pd=%gu"
                         " ; %g times wider, amplifiers at 1/%g of their bias\n"
                         % (width, 0.34 * width, 0.34 * width, 2 * (width + 0.34), 2 * (width + 0.34), divider, divider))
    path = os.path.join(out, "bias_div%g.spice" % divider)
    write(path, "".join(lines))
    return path


def configuration(out, name, core, bias):
    config = read("signoff/biquad.toml")
    deck = read("benches/hazard_lock.sp")
    if ".include cells/biquad_core.spice\n" not in deck:
        raise VariantError("the lock-check deck does not include the core as expected")
    deck = deck.replace(".include cells/biquad_core.spice\n", ".include %s\n" % core)
    deck = deck.replace(".include trim_code.inc", ".include %s" % os.path.join(ROOT, "benches", "trim_code.inc"))
    deck_path = os.path.join(out, "hazard_lock_%s.sp" % name)
    write(deck_path, deck)

    block = '[[cell]]\nname = "bias"\nlayout = "build/gds/bias.gds"\n'
    if block not in config:
        raise VariantError("the configuration's bias cell is not laid out as this variant expects")
    config = config.replace(block, '[[cell]]\nname = "bias"\nschematic = "%s"\n' % bias)
    config = config.split("\n[[fault]]")[0]
    config += '\n[[bench]]\nname = "hazard_lock"\ndeck = "%s"\nminutes = 60\n' % deck_path
    path = os.path.join(out, "hazard_%s.toml" % name)
    write(path, config)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("dividers", nargs="+", type=float)
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    cores = {"clamped": os.path.join(ROOT, "cells", "biquad_core.spice"), "unclamped": unclamped_core(out)}
    for divider in args.dividers:
        bias = divided_bias(out, divider)
        for kind, core in cores.items():
            print(configuration(out, "%s_div%g" % (kind, divider), core, bias))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (VariantError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
