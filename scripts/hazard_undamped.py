#!/usr/bin/env python3
"""The transistors' undamped loop at the calibrated code, read early while small and late once grown."""

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import model  # noqa: E402
import model_decks  # noqa: E402
import simulate  # noqa: E402
import waveform  # noqa: E402

STOP = 4.5e-3


# A bench variant of make hazard. HAZARD_CORE names the core netlist, with or
# without its clamps, and HAZARD_CODES the code of each corner (tt=21,...).
def main():
    env = simulate.signoff_environment()
    core = os.environ.get("HAZARD_CORE")
    codes = dict(item.split("=") for item in os.environ.get("HAZARD_CODES", "").split(",") if "=" in item)
    if not core or not os.path.exists(core):
        raise simulate.SimulationError("HAZARD_CORE does not name a core netlist")
    if env["SIGNOFF_CORNER"] not in codes:
        raise simulate.SimulationError("HAZARD_CODES has no code for %s" % env["SIGNOFF_CORNER"])
    code = int(codes[env["SIGNOFF_CORNER"]])
    folder = env["SIGNOFF_DIR"]
    deck = os.path.join(folder, "undamped.sp")
    with open(deck, "w") as handle:
        handle.write(model_decks.loop_deck(env, core, code, STOP, "undamped.txt"))
    simulate.run(deck, folder, "undamped.log", source_stepping=True)
    columns = simulate.read_table(os.path.join(folder, "undamped.txt"))
    cycles = model.cycles_of(columns["time"], columns["v2"], columns["v(vcm)"])
    early = None
    # A crossing of the kick's own step is not a period of the loop
    for (start, _), (end, amplitude) in zip(cycles, cycles[1:]):
        if start >= model_decks.KICK_AT + 50e-6 and 0.03 <= amplitude <= 0.1:
            early = (1 / (end - start), amplitude)
            break
    if early is None:
        raise waveform.MeasureError("no whole period between 30 and 100 mV")
    late, amplitude = model.oscillation(cycles)
    print("trim_code = %d" % code)
    print("early_khz = %.5f" % (early[0] / 1e3))
    print("early_amplitude_v = %.4f" % early[1])
    print("late_khz = %.5f" % (late / 1e3))
    print("late_amplitude_v = %.4f" % amplitude)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, waveform.MeasureError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
