#!/usr/bin/env python3
"""Map of the oscillatory mode, on the transistors and on the real-number model."""

import argparse
import concurrent.futures
import glob
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_decks  # noqa: E402
import model_sim  # noqa: E402
import simulate  # noqa: E402
import waveform  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
# Codes that the calibration found on the extracted core (sign-off run of commit b89e7c1)
CODES = {"tt": 21, "slow_cold": 1, "fast_hot": 60}
DIVIDERS = [1, 2, 3, 4, 6, 8, 12]
WAYS = ["whole", "amplifiers"]
TRIGGERS = {"opposite_rails": {"preload": 1.0, "burst": 0.0, "nudge": 0.0},
            "burst": {"preload": 0.0, "burst": 0.5, "nudge": 0.0}}
# A 5 us input pulse from rest that leaves about 30 mV on the first capacitor
SMALL = {"preload": 0.0, "burst": 0.0, "nudge": 0.56}
SMALL_V = 0.03

RECORD_S = 8e-3
BIAS_OFF_UA = 0.01
LOCK_V = 20e-3
MODEL_STEP_S = 20e-9

RESISTOR = re.compile(r"^xrcell vdd degen vss rhigh w=0\.5u l=210u ")
DIODE = re.compile(r"^xnvbn vbn vbn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0\.34p ad=0\.34p ps=2\.68u pd=2\.68u")
DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$")


class MapError(Exception):
    pass


def read(name):
    with open(os.path.join(ROOT, name)) as handle:
        return handle.read()


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Netlist copies: bench variants written into the map's folder, never the product's

def divided_bias(out, way, divider):
    """The bias cell with its whole bias divided through the constant-gm resistor, or with only the
    amplifiers' share divided through a wider vbn diode."""
    lines = read("cells/bias.spice").splitlines(keepends=True)
    pattern = RESISTOR if way == "whole" else DIODE
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise MapError("the bias cell's %s is not the line this variant changes"
                       % ("constant-gm resistor" if way == "whole" else "vbn diode"))
    if way == "whole":
        lines[found[0]] = "xrcell vdd degen vss rhigh w=0.5u l=%gu ; %g times longer\n" % (210 * divider, divider)
    else:
        width = divider
        lines[found[0]] = ("xnvbn vbn vbn vss vss sg13_lv_nmos w=%gu l=2u ng=1 as=%gp ad=%gp ps=%gu pd=%gu"
                           " ; %g times wider\n" % (width, 0.34 * width, 0.34 * width, 2 * (width + 0.34),
                                                    2 * (width + 0.34), divider))
    return write(os.path.join(out, "bias_%s%g.spice" % (way, divider)), "".join(lines))


def named_amplifier(out):
    """The extracted amplifier with its output legs named xsource1.. and xsink1.., and the control
    lines that save their currents and sum them for the lock check. A 0 V source in series with the
    legs stopped the operating point at slow_cold, so the currents come from the devices."""
    extracted = os.path.join(ROOT, "build", "extracted", "ota.spice")
    subprocess.run(["signoff", "extract", "signoff/biquad.toml", "ota"], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    with open(extracted) as handle:
        lines = handle.read().splitlines(keepends=True)
    legs = {"source": [], "sink": []}
    widths = {"source": 0.0, "sink": 0.0}
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, device, rest = match.groups()
        if gate == "y" and device == "sg13_lv_pmos" and "out" in (drain, source):
            leg = "source"
        elif gate == "vbn" and device == "sg13_lv_nmos" and "out" in (drain, source):
            leg = "sink"
        else:
            continue
        widths[leg] += float(re.search(r"\bw=([0-9.]+)u", rest).group(1))
        legs[leg].append(("x%s%d" % (leg, len(legs[leg]) + 1), device))
        lines[index] = "%s %s\n" % (legs[leg][-1][0], line.split(" ", 1)[1].rstrip("\n"))
    if abs(widths["source"] - 24) > 1e-6 or abs(widths["sink"] - 9) > 1e-6:
        raise MapError("the extracted amplifier's output legs are %g um and %g um wide, not 24 and 9"
                       % (widths["source"], widths["sink"]))
    saves, sums = [], []
    for amplifier in (1, 2, 3):
        for leg, found in legs.items():
            names = ["@n.xdut.xota%d.%s.n%s[ids]" % (amplifier, instance, device) for instance, device in found]
            saves += ["save %s" % name for name in names]
            sums.append("let %s%d = %s" % (leg, amplifier, " + ".join("abs(%s)" % name for name in names)))
    write(os.path.join(out, "hazard_legs.inc"), "\n".join(saves) + "\n")
    write(os.path.join(out, "hazard_currents.inc"), "\n".join(sums) + "\n")
    return write(os.path.join(out, "ota_named.spice"), "".join(lines))


def sensed_core(out, clamped):
    """The core with each clamp's summing-node pin through a 0 V source, or with no clamps."""
    text = read("cells/biquad_core.spice")
    for index in (1, 2):
        line = re.search(r"^xclamp%d (\S+) (n%d) (.*)$" % (index, index), text, re.M)
        if not line:
            raise MapError("the core has no clamp %d on n%d" % (index, index))
        sense = "vclamp%d clamp%d_sum n%d 0\n" % (index, index, index)
        clamp = "xclamp%d %s clamp%d_sum %s\n" % (index, line.group(1), index, line.group(3))
        text = text.replace(line.group(0) + "\n", (clamp if clamped else "") + sense)
    return write(os.path.join(out, "biquad_core_%s.spice" % ("clamped" if clamped else "unclamped")), text)


def variant_configuration(bias, amplifier):
    """The filter's configuration with the divided bias cell and the named amplifier as its
    schematics, and without its faults."""
    config = read("signoff/biquad.toml")
    for cell, path in (("bias", bias), ("ota", amplifier)):
        block = '[[cell]]\nname = "%s"\nlayout = "build/gds/%s.gds"\n' % (cell, cell)
        if block not in config:
            raise MapError("the configuration's %s cell is not laid out as this variant expects" % cell)
        config = config.replace(block, '[[cell]]\nname = "%s"\nschematic = "%s"\n' % (cell, path))
    return config.split("\n[[fault]]")[0]


def configuration(out, name, core, bias, amplifier):
    deck = read("benches/hazard_lock.sp")
    for old, new in ((".include cells/biquad_core.spice\n", ".include %s\n" % core),
                     (".include trim_code.inc\n", ".include %s\n" % os.path.join(ROOT, "benches", "trim_code.inc")),
                     (".include hazard_legs.inc\n", ".include %s\n" % os.path.join(out, "hazard_legs.inc")),
                     (".include hazard_currents.inc\n", ".include %s\n" % os.path.join(out, "hazard_currents.inc"))):
        if old not in deck:
            raise MapError("the lock-check deck has no line %r" % old.strip())
        deck = deck.replace(old, new)
    deck_path = write(os.path.join(out, "hazard_lock_%s.sp" % name), deck)
    config = variant_configuration(bias, amplifier)
    config += '\n[[bench]]\nname = "hazard_lock"\ndeck = "%s"\nminutes = 30\n' % deck_path
    return write(os.path.join(out, "hazard_%s.toml" % name), config)


def knee_configuration(out, name, bias, amplifier):
    """The clamp bench with its clamps' gates from the divided bias cell, and its amplifiers and vcm
    from an undivided copy, so that the amplifiers can still hold the summing node where the
    divided ones would run short of sink current."""
    full = read("cells/bias.spice")
    if full.count(".subckt bias ") != 1 or full.count(".ends bias") != 1:
        raise MapError("the bias cell's subcircuit lines are not as this variant expects")
    full_path = write(os.path.join(out, "bias_undivided.spice"),
                      full.replace(".subckt bias ", ".subckt bias_undivided ").replace(".ends bias", ".ends bias_undivided"))
    deck = read("benches/clamp_dc.sp")
    old = "xbias vcm vbn vgn vgp vdd 0 bias\n"
    if deck.count(old) != 1:
        raise MapError("the clamp bench's bias line is not as this variant expects")
    deck = deck.replace(old, ".include %s\nxbias vcm_divided vbn_divided vgn vgp vdd 0 bias\n"
                        "xbias_undivided vcm vbn vgn_undivided vgp_undivided vdd 0 bias_undivided\n" % full_path)
    deck_path = write(os.path.join(out, "clamp_dc_%s.sp" % name), deck)
    config = variant_configuration(bias, amplifier)
    old = 'name = "clamp_dc"\ndeck = "benches/clamp_dc.sp"\n'
    if old not in config:
        raise MapError("the configuration's clamp bench is not as this variant expects")
    config = config.replace(old, 'name = "clamp_dc"\ndeck = "%s"\n' % deck_path)
    return write(os.path.join(out, "knee_%s.toml" % name), config)


def variants(out):
    """One configuration for each way, divider and clamping."""
    os.makedirs(out, exist_ok=True)
    amplifier = named_amplifier(out)
    cores = {clamped: sensed_core(out, clamped) for clamped in (1, 0)}
    found = {}
    for way in WAYS:
        for divider in DIVIDERS:
            bias = divided_bias(out, way, divider)
            for clamped, core in cores.items():
                name = "%s%g_%s" % (way, divider, "clamped" if clamped else "unclamped")
                found[(way, divider, clamped)] = configuration(out, name, core, bias, amplifier)
            found[(way, divider, "knee")] = knee_configuration(out, "%s%g" % (way, divider), bias, amplifier)
    return found


# Transistor runs

def signoff_sim(config, bench, corner, folder, at):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    for name, value in at.items():
        command += ["--at", "%s=%s" % (name, value)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(folder + ".txt", "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^%s %s[^:]*: (.*)$" % (bench, corner), line)
        if match:
            for item in match.group(1).split(", "):
                key, sep, value = item.partition("=")
                if sep:
                    figures[key] = value
    # A row of the configuration may fail at a divided bias, and the figures still stand
    if not figures:
        raise MapError("signoff sim %s %s at %s failed, see %s.txt" % (bench, os.path.basename(config), corner, folder))
    return figures


def window(columns, start, stop):
    keep = [index for index, t in enumerate(columns["time"]) if start <= t <= stop]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def measure(table):
    """Verdict, amplitude and frequency of v2 about vcm, and each amplifier's sink current left at
    its peak, from the last two milliseconds."""
    columns = simulate.read_table(table)
    for name in ["time", "v(vcm)", "v2", "idd"] + ["source%d" % k for k in (1, 2, 3)] + ["sink%d" % k for k in (1, 2, 3)]:
        if name not in columns:
            raise MapError("%s has no column %s" % (table, name))
    if columns["time"][-1] < RECORD_S * 0.999:
        raise MapError("%s ends at %g s" % (table, columns["time"][-1]))
    early = window(columns, RECORD_S - 2e-3, RECORD_S - 1e-3)
    late = window(columns, RECORD_S - 1e-3, RECORD_S)
    deviation = [v - c for v, c in zip(late["v2"], late["v(vcm)"])]
    before = [abs(v - c) for v, c in zip(early["v2"], early["v(vcm)"])]
    high, low = max(deviation), min(deviation)
    rises = [when for when, _ in model.cycles_of(late["time"], late["v2"], late["v(vcm)"])]
    result = {"v2_high_mv": 1e3 * high, "v2_low_mv": 1e3 * low}
    if len(rises) >= 2 and (high - low) / 2 > LOCK_V and max(abs(high), abs(low)) >= 0.95 * max(before):
        result["verdict"] = "locked"
        result["v2_amplitude_mv"] = 1e3 * (high - low) / 2
        result["v2_khz"] = 1e-3 * (len(rises) - 1) / (rises[-1] - rises[0])
    elif not rises and max(abs(high), abs(low)) > LOCK_V:
        result["verdict"] = "held"
        result["v2_amplitude_mv"] = 1e3 * (high if abs(high) > abs(low) else low)
    else:
        result["verdict"] = "decays"
        result["v2_amplitude_mv"] = 1e3 * max(abs(high), abs(low))
    # The class-A sink carries its own current, and the source legs the rest; the share of the sink
    # current that the load leaves is the source legs' current against the sink's
    for k in (1, 2, 3):
        shares = [source / sink for source, sink in zip(late["source%d" % k], late["sink%d" % k]) if sink > 0]
        if not shares:
            raise MapError("%s has no sink current in amplifier %d" % (table, k))
        result["sink%d_left_pct" % k] = 100 * min(shares)
        result["sink%d_ua" % k] = 1e6 * sum(late["sink%d" % k]) / len(late["sink%d" % k])
    result["idd_ua"] = 1e6 * sum(late["idd"]) / len(late["idd"])
    # A bias cell knocked into its off state leaves every sink without current
    result["bias_off"] = max(result["sink%d_ua" % k] for k in (1, 2, 3)) < BIAS_OFF_UA
    return result


def lock_point(job):
    label, config, folder, at = job
    figures = signoff_sim(config, "hazard_lock", label["corner"], folder, at)
    tables = glob.glob(os.path.join(folder, "spec", "hazard_lock", "*", "hazard_lock.txt"))
    if len(tables) != 1:
        raise MapError("%s holds %d lock tables" % (folder, len(tables)))
    point = dict(label, table=tables[0], nudged_mv=float(figures["nudged_mv"]))
    point.update(measure(tables[0]))
    return point


def knee_point(job):
    label, config, folder = job
    figures = signoff_sim(config, "clamp_dc", label["corner"], folder, {})
    return dict(label, knee_pos_v=float(figures["clamp_knee_pos_v"]), knee_neg_v=float(figures["clamp_knee_neg_v"]))


def safely(function):
    def run(job):
        try:
            return function(job)
        except (MapError, simulate.SimulationError, OSError, ValueError, KeyError) as error:
            return dict(job[0], failed=str(error))
    return run


def lock_safely(job):
    return safely(lock_point)(job)


def knee_safely(job):
    return safely(knee_point)(job)


def transistor_map(out, workers, corners, ways, dividers):
    configs = variants(os.path.join(out, "variants"))
    knee_jobs, lock_jobs = [], []
    for way in ways:
        for divider in dividers:
            for corner in corners:
                label = {"way": way, "divider": divider, "corner": corner}
                knee_jobs.append((label, configs[(way, divider, "knee")],
                                  os.path.join(out, "knee_%s%g_%s" % (way, divider, corner))))
                for clamped in (1, 0):
                    for trigger, at in TRIGGERS.items():
                        name = "%s%g_%s_c%d_%s" % (way, divider, corner, clamped, trigger)
                        lock_jobs.append((dict(label, clamped=clamped, trigger=trigger, **at),
                                          configs[(way, divider, clamped)], os.path.join(out, name),
                                          dict(at, code=CODES[corner])))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        knees = list(pool.map(knee_safely, knee_jobs))
        points = list(pool.map(lock_safely, lock_jobs))
        # Every lock also starts from 30 mV on the first capacitor, which tells the nonlinear mode from a
        # linear instability
        small_jobs, seen = [], set()
        for point, (label, config, folder, at) in zip(points, lock_jobs):
            key = (label["way"], label["divider"], label["corner"], label["clamped"])
            if point.get("verdict") in ("locked", "held") and key not in seen:
                seen.add(key)
                name = "%s%g_%s_c%d_small" % key
                small_jobs.append((dict(label, trigger="small", **SMALL), config, os.path.join(out, name),
                                   dict(SMALL, code=at["code"])))
        small = list(pool.map(lock_safely, small_jobs))
    return {"codes": CODES, "record_s": RECORD_S, "lock_v": LOCK_V, "small_trigger": SMALL,
            "knees": knees, "points": points, "small": small}


def transistor_summary(result):
    lines = []
    for knee in result["knees"]:
        lines.append("knee %(way)s 1/%(divider)g %(corner)s: " % knee + (
            "failed: %s" % knee["failed"] if "failed" in knee else
            "+%.3f V, -%.3f V" % (knee["knee_pos_v"], knee["knee_neg_v"])))
    for point in result["points"] + result["small"]:
        head = "%(way)s 1/%(divider)g %(corner)s %(trigger)s " % point + ("clamped" if point["clamped"] else "unclamped")
        if "failed" in point:
            lines.append("%s: failed: %s" % (head, point["failed"]))
            continue
        text = "%s: %s%s, v2 %.0f mV" % (head, point["verdict"], ", bias cell off" if point["bias_off"] else "",
                                          point["v2_amplitude_mv"])
        if "v2_khz" in point:
            text += " at %.2f kHz" % point["v2_khz"]
        text += ", sink left %.0f %%, %.0f %%, %.0f %% of %.2f, %.2f, %.2f uA, idd %.2f uA" % (
            point["sink1_left_pct"], point["sink2_left_pct"], point["sink3_left_pct"],
            point["sink1_ua"], point["sink2_ua"], point["sink3_ua"], point["idd_ua"])
        lines.append(text)
    return "\n".join(lines) + "\n"


# Model runs

def model_run(folder, settings):
    lines = model_sim.run("model_hazard_tb", "model_hazard_tb.sv", settings, folder)
    cycles, final, span = [], None, None
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "cycle":
            cycles.append((float(fields[1]), float(fields[2])))
        elif fields and fields[0] == "final":
            final = float(fields[1])
        elif fields and fields[0] == "span":
            span = (float(fields[1]), float(fields[2]))
    if final is None or span is None:
        raise model_sim.ModelError("no final amplitude or span in %s" % folder)
    return cycles, final, span


def amplitude_near(cycles, when):
    """Cycle amplitude around a time: the largest of the cycles in the millisecond before it."""
    found = [amplitude for time, amplitude in cycles if when - 1e-3 <= time <= when]
    return max(found) if found else 0.0


def judge(cycles, final):
    """'locked', 'held' (off rest without crossing) or 'decays', with the amplitude at the end."""
    end = amplitude_near(cycles, RECORD_S)
    before = amplitude_near(cycles, RECORD_S - 1e-3)
    if end == 0.0 and abs(final) > LOCK_V:
        return "held", final
    if end > LOCK_V and end >= 0.95 * before:
        return "locked", end
    return "decays", end


def frequency_near(cycles, when):
    times = [time for time, _ in cycles if when - 1e-3 <= time <= when]
    return (len(times) - 1) / (times[-1] - times[0]) if len(times) > 2 else None


def model_point(job):
    folder, settings, label = job
    cycles, final, (high, low) = model_run(folder, settings)
    verdict, amplitude = judge(cycles, final)
    if verdict == "locked":
        amplitude = (high - low) / 2
    result = dict(label, verdict=verdict, v2_amplitude_mv=1e3 * amplitude, v2_high_mv=1e3 * high,
                  v2_low_mv=1e3 * low)
    frequency = frequency_near(cycles, RECORD_S)
    if verdict == "locked" and frequency:
        result["v2_khz"] = 1e-3 * frequency
    if verdict != "decays":
        small = dict(settings, PRELOAD1_V=SMALL_V, PRELOAD2_V=0.0, BURST_V=0.0, BURST_CYCLES=0)
        cycles, final, _ = model_run(folder + "_small", small)
        result["small_preload"] = judge(cycles, final)[0]
    return result


def amplifier_scales(transistors):
    """The model's bias scale at each point of the amplifiers' way: the scale at which its sink
    carries what the transistors' sinks carried there, because the wider vbn diode divides the
    amplifiers' current by more than its width."""
    found = {}
    for point in transistors["points"]:
        if point["way"] == "amplifiers" and "failed" not in point:
            found.setdefault((point["corner"], point["divider"]), []).extend(
                point["sink%d_ua" % k] * 1e-6 for k in (1, 2, 3))
    return {key: sum(values) / len(values) for key, values in found.items()}


def model_jobs(corner, parameters, out, sinks):
    base = dict(parameters, STEP_S=MODEL_STEP_S, STOP_S=RECORD_S, CODE=CODES[corner])
    stimuli = {"opposite_rails": {"PRELOAD1_V": parameters["VDD"] / 2, "PRELOAD2_V": -parameters["VDD"] / 2},
               "burst": {"BURST_V": 0.5, "BURST_CYCLES": 20}}
    jobs = []
    for clamped in (1, 0):
        for trigger, stimulus in stimuli.items():
            for way in WAYS:
                for divider in DIVIDERS:
                    if way == "whole":
                        scale, replicas = 1.0 / divider, 1.0 / divider
                    elif (corner, divider) in sinks:
                        scale = (sinks[(corner, divider)] / parameters["I_SINK_A"]) ** (1 / parameters["SINK_POWER"])
                        replicas = 1.0
                    else:
                        raise MapError("the transistor map has no sink current at %s, 1/%g" % (corner, divider))
                    settings = dict(base, CLAMPED=clamped, BIAS_SCALE=scale, REPLICA_SCALE=replicas, **stimulus)
                    label = {"corner": corner, "way": way, "divider": divider, "bias_scale": scale,
                             "clamped": clamped, "trigger": trigger}
                    name = "%s_%s%g_c%d_%s" % (corner, way, divider, clamped, trigger)
                    jobs.append((os.path.join(out, name), settings, label))
    return jobs


def model_map(out, workers, corners, transistors):
    with open(transistors) as handle:
        sinks = amplifier_scales(json.load(handle))
    jobs = []
    for corner, parameters in corners.items():
        jobs += model_jobs(corner, parameters, out, sinks)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(model_point, jobs))
    return {"record_s": RECORD_S, "step_s": MODEL_STEP_S, "lock_v": LOCK_V, "codes": CODES,
            "parameters": corners, "points": points}


# Model records: whole calibrations with the logic, and the undamped loop at the code found

KICK_AT_S = 20e-6


def calibrate(job):
    corner, clamped, parameters, folder = job
    settings = dict(parameters, CLAMPED=clamped)
    lines = model_sim.run("model_calibration_tb", "model_calibration_tb.sv", settings, folder, logic=True)
    record = {"corner": corner, "clamped": clamped, "failures": []}
    rings = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("cal_done_ms", "settle_ms"):
            record[fields[0]] = float(fields[1])
        elif fields[0] in ("trim_code", "cal_err"):
            record[fields[0]] = int(fields[1])
        elif fields[0] == "ring":
            rings.append((float(fields[1]), float(fields[2])))
        elif line in ("cal_done never rose", "never settled"):
            record["failures"].append(line)
    try:
        record["f0_khz"], record["q"] = model_sim.ring_f0(rings)
        record["f0_khz"] /= 1e3
    except model_sim.ModelError as error:
        record["failures"].append(str(error))
    return record


def early_and_late(found, kick_at=KICK_AT_S):
    """Frequency while the oscillation is still small (the first whole period, starting 50 us or
    more after the kick, whose amplitude lies between 30 and 100 mV) and once it has grown (the
    last five periods)."""
    early = None
    for (start, _), (end, amplitude) in zip(found, found[1:]):
        if start >= kick_at + 50e-6 and 0.03 <= amplitude <= 0.1:
            early = (1 / (end - start), amplitude)
            break
    late = (model_sim.settled_frequency(found), found[-1][1])
    return early, late


def undamped(job):
    corner, clamped, parameters, code, folder = job
    settings = dict(parameters, CLAMPED=clamped, CODE=code, KICK_AT_S=KICK_AT_S, STOP_S=4e-3)
    found = model_sim.cycles(model_sim.run("model_undamped_tb", "model_undamped_tb.sv", settings, folder))
    early, late = early_and_late(found)
    return {"corner": corner, "clamped": clamped, "code": code,
            "early_khz": early[0] / 1e3 if early else None, "early_amplitude_v": early[1] if early else None,
            "late_khz": late[0] / 1e3, "late_amplitude_v": late[1],
            "cycles": [[time, amplitude] for time, amplitude in found]}


def model_records(out, workers, corners):
    jobs = []
    for corner, parameters in corners.items():
        for clamped in (1, 0):
            jobs.append((corner, clamped, parameters, os.path.join(out, "%s_c%d" % (corner, clamped))))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        calibrations = list(pool.map(calibrate, jobs))
        loops = []
        for record, (corner, clamped, parameters, folder) in zip(calibrations, jobs):
            if clamped and "trim_code" in record:
                for kind in (1, 0):
                    loops.append((corner, kind, parameters, record["trim_code"],
                                  os.path.join(out, "%s_undamped_c%d" % (corner, kind))))
        loops = list(pool.map(undamped, loops))
    return {"calibrations": calibrations, "undamped": loops}


def records_summary(result):
    lines = []
    for record in result["calibrations"]:
        lines.append("%s %s: code %s, cal_done %s ms, settle %s ms, f0 %s kHz, Q %s, cal_err %s%s" % (
            record["corner"], "clamped" if record["clamped"] else "unclamped", record.get("trim_code"),
            record.get("cal_done_ms"), record.get("settle_ms"),
            "%.3f" % record["f0_khz"] if "f0_khz" in record else None,
            "%.2f" % record["q"] if "q" in record else None, record.get("cal_err"),
            "; failed: " + "; ".join(record["failures"]) if record["failures"] else ""))
    for loop in result["undamped"]:
        lines.append("%s %s undamped at code %d: %s kHz at %s V early, %.4f kHz at %.3f V late" % (
            loop["corner"], "clamped" if loop["clamped"] else "unclamped", loop["code"],
            "%.4f" % loop["early_khz"] if loop["early_khz"] else None, loop["early_amplitude_v"],
            loop["late_khz"], loop["late_amplitude_v"]))
    return "\n".join(lines) + "\n"


# The transistors' undamped loop, as a command bench of a configuration that make hazard writes.
# HAZARD_CORE names the core netlist, with or without its clamps.

def undamped_bench():
    env = simulate.signoff_environment()
    core = os.environ.get("HAZARD_CORE")
    if not core or not os.path.exists(core):
        raise MapError("HAZARD_CORE does not name a core netlist")
    code = CODES[env["SIGNOFF_CORNER"]]
    folder = env["SIGNOFF_DIR"]
    deck = write(os.path.join(folder, "undamped.sp"), model_decks.loop_deck(env, core, code, 4.5e-3, "undamped.txt"))
    simulate.run(deck, folder, "undamped.log", source_stepping=True)
    columns = simulate.read_table(os.path.join(folder, "undamped.txt"))
    cycles = model.cycles_of(columns["time"], columns["v2"], columns["v(vcm)"])
    early, _ = early_and_late(cycles, model_decks.KICK_AT)
    if early is None:
        raise waveform.MeasureError("no whole period between 30 and 100 mV")
    late, amplitude = model.oscillation(cycles)
    print("trim_code = %d" % code)
    print("early_khz = %.5f" % (early[0] / 1e3))
    print("early_amplitude_v = %.4f" % early[1])
    print("late_khz = %.5f" % (late / 1e3))
    print("late_amplitude_v = %.4f" % amplitude)
    return 0


def read_corners(items):
    corners = {}
    for item in items:
        corner, sep, path = item.partition("=")
        if not sep:
            raise MapError("expected CORNER=FILE, got %s" % item)
        if corner not in CODES:
            raise MapError("no trimmed code for corner %s" % corner)
        corners[corner] = model_sim.read_parameters(path)
    if not corners:
        raise MapError("the model's runs need --parameters")
    return corners


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("side", choices=["transistors", "model", "records", "undamped-bench", "unclamped-core"],
                        help="the transistor map, the model's map, the model's long records, the "
                        "transistors' undamped loop as a command bench, or the core without clamps")
    parser.add_argument("--out", help="folder of the runs")
    parser.add_argument("--result", help="JSON file of the results")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--parameters", nargs="+", default=[], metavar="CORNER=FILE",
                        help="the model's fitted parameters at each corner, NAME=VALUE lines")
    parser.add_argument("--transistors", help="the transistor map's JSON file, for the model's map")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--ways", default=",".join(WAYS))
    parser.add_argument("--dividers", default=",".join("%g" % d for d in DIVIDERS))
    args = parser.parse_args()
    if args.side == "undamped-bench":
        return undamped_bench()
    if args.side == "unclamped-core" and args.out:
        os.makedirs(args.out, exist_ok=True)
        print(sensed_core(os.path.abspath(args.out), 0))
        return 0
    if not args.out or not args.result:
        parser.error("--out and --result are needed")

    out = os.path.abspath(args.out)
    if args.side == "transistors":
        corners = args.corners.split(",")
        ways = args.ways.split(",")
        dividers = [float(d) for d in args.dividers.split(",")]
        unknown = [c for c in corners if c not in CODES] + [w for w in ways if w not in WAYS] + \
            ["%g" % d for d in dividers if d not in DIVIDERS]
        if unknown:
            raise MapError("not in the map: %s" % ", ".join(unknown))
        result = transistor_map(out, args.workers, corners, ways, [int(d) for d in dividers])
        summary = transistor_summary(result)
        failed = [p for p in result["points"] + result["small"] + result["knees"] if "failed" in p]
    elif args.side == "model":
        if not args.transistors:
            raise MapError("the model's map takes the transistor map's sink currents (--transistors)")
        result = model_map(out, args.workers, read_corners(args.parameters), args.transistors)
        summary = "points = %d\nlocked_points = %d\n" % (
            len(result["points"]), sum(p["verdict"] != "decays" for p in result["points"]))
        failed = []
    else:
        result = model_records(out, args.workers, read_corners(args.parameters))
        summary = records_summary(result)
        failed = [r for r in result["calibrations"] if r["failures"]]
    os.makedirs(os.path.dirname(os.path.abspath(args.result)), exist_ok=True)
    with open(args.result, "w") as handle:
        json.dump(result, handle, indent=1)
    write(os.path.splitext(args.result)[0] + ".txt", summary)
    sys.stdout.write(summary)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MapError, model_sim.ModelError, simulate.SimulationError, waveform.MeasureError,
            subprocess.CalledProcessError, OSError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
