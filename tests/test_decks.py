import cmath
import collections
import math
import os
import re
import subprocess
import tomllib

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
VDD = 1.2
TARGET = 10e3
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")

Run = collections.namedtuple("Run", "returncode output log figures")


def case_file(name):
    return os.path.join(CASES, name)


def edited(text, old, new):
    lines = text.splitlines()
    hits = [number for number, line in enumerate(lines) if line.strip() == old]
    assert len(hits) == 1, "expected one line %r" % old
    lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def read(path):
    with open(path) as handle:
        return handle.read()


def write(folder, name, text):
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Ideal core values, SI units
CORE = {"r": 1e6, "c2": 16e-12, "cfixed": 10e-12, "cunit": 0.2e-12, "rq": 5e6, "rin": 5e6}
CORE_NEXT = dict(CORE, cfixed=9.871e-12)
CORE_NO_RESONANCE = dict(CORE, r=100e3)
CORE_LOW_Q = dict(CORE, rq=1e6)
CORE_RINGING = dict(CORE, rq=30e6)


def bench_text(bench):
    """A bench deck whose own includes still resolve from a copy in another folder."""
    text = read(os.path.join(ROOT, "benches", bench + ".sp"))
    for name in ("trim_search.inc", "trim_code.inc"):
        text = text.replace(".include %s" % name, ".include %s" % os.path.join(ROOT, "benches", name))
    return text


def filter_deck(bench, core, core_file=None, edits=()):
    def build(folder, name):
        parameters = " ".join("core_%s=%.6g" % item for item in sorted(core.items()))
        include = core_file(folder) if core_file else case_file("biquad_ideal.spice")
        text = edited(bench_text(bench), ".include cells/biquad_core.spice",
                      ".param %s\n.include %s" % (parameters, include))
        for old, new in edits:
            text = edited(text, old, new)
        return {"deck": write(folder, name + ".sp", text)}
    return build


def stiff_core(folder):
    text = read(case_file("biquad_ideal.spice"))
    text = edited(text, "rout1 drive1 vout 1k", "vshort1 drive1 vout 0")
    text = edited(text, "rout2 drive2 v2 1k", "vshort2 drive2 v2 0")
    return write(folder, "biquad_stiff.spice", text)


def deck_copy(bench, old, new):
    def build(folder, name):
        text = edited(bench_text(bench), old, new)
        return {"deck": write(folder, name + ".sp", text)}
    return build


# Runs by bench name, slowest first, each with its configuration, variables and deck edit
RUNS = {
    "ota_forward": ("decks_amplifier.toml", {}, None),
    "ota_reversed": ("decks_amplifier.toml", {}, deck_copy("ota_open_loop", "foreach k 1 2 3 4 5", "foreach k 5 4 3 2 1")),
    "ota_open_loop5": ("decks_amplifier.toml", {},
                       deck_copy("ota_open_loop", "xr33 o5 n5 0 rhigh w=0.5u l=308.7u", "* loop 5 left open")),
    "comparator_schmitt": ("decks_comparator.toml", {"comparator": "tests/cases/comparator_schmitt.spice"}, None),
    "comparator_early_rise": ("decks_comparator.toml", {"comparator": "tests/cases/comparator_early_rise.spice"}, None),
    "comparator_late_fall": ("decks_comparator.toml", {"comparator": "tests/cases/comparator_late_fall.spice"}, None),
    "comparator_stuck": ("decks_comparator.toml", {"comparator": "tests/cases/comparator_stuck.spice"}, None),
    "startup_settle": ("decks_bias.toml", {"bias": "tests/cases/bias_settle_21us.spice"}, None),
    "startup_early": ("decks_bias.toml", {"bias": "tests/cases/bias_settle_early.spice"}, None),
    "startup_dead": ("decks_bias.toml", {"bias": "tests/cases/bias_dead.spice"}, None),
    "startup_off": ("decks_bias.toml", {"bias": "tests/cases/bias_off.spice"}, None),
    "startup_held": ("decks_bias.toml", {"bias": "tests/cases/bias_held.spice"}, None),
    "startup_no_pair": ("decks_bias.toml", {"bias": "tests/cases/bias_no_pair.spice"}, None),
    "bias_noise_resistor": ("decks_bias.toml", {"bias": "tests/cases/bias_vcm_100k.spice"}, None),
    "bias_noise_corner": ("decks_bias.toml", {"bias": "tests/cases/bias_vcm_corner.spice"}, None),
    "bias_noise_quiet": ("decks_bias.toml", {"bias": "tests/cases/bias_vcm_quiet.spice"}, None),
    "clamp_lopsided": ("decks_clamp.toml", {"clamp": "tests/cases/clamp_lopsided.spice"}, None),
    "clamp_mirrored": ("decks_clamp.toml", {"clamp": "tests/cases/clamp_mirrored.spice"}, None),
    "clamp_weak": ("decks_clamp.toml", {"clamp": "tests/cases/clamp_weak.spice"}, None),
    "clamp_missing": ("decks_clamp.toml", {},
                      deck_copy("clamp_dc", "xclamp1 vout clamp_sum vgn vgp vdd 0 clamp", "* clamp left out")),
    "trim_msb_worst": ("decks_trim.toml", {"trim_array": "tests/cases/trim_msb_worst.spice"}, None),
    "trim_lsb_worst": ("decks_trim.toml", {"trim_array": "tests/cases/trim_lsb_worst.spice"}, None),
    "trim_reference_off": ("decks_trim.toml", {"trim_array": "tests/cases/trim_msb_worst.spice"},
                           deck_copy("trim_switch", "rk res_k sum_r 10k", "rk res_k sum_r 20k")),
    "trim_capacitor_off": ("decks_trim.toml", {"trim_array": "tests/cases/trim_msb_worst.spice"},
                           deck_copy("trim_switch", "ck out_k sum_k 10p", "ck out_k sum_k 5p")),
    "ac_trial_code": ("decks_biquad.toml", {}, filter_deck("ac", CORE)),
    "ac_next_code": ("decks_biquad.toml", {}, filter_deck("ac", CORE_NEXT)),
    "ac_no_resonance": ("decks_biquad.toml", {}, filter_deck("ac", CORE_NO_RESONANCE)),
    "noise_low_q": ("decks_biquad.toml", {}, filter_deck("noise", CORE_LOW_Q)),
    "noise_peaked": ("decks_biquad.toml", {}, filter_deck("noise", CORE)),
    "noise_silent_rhigh": ("decks_biquad.toml", {},
                           filter_deck("noise", CORE, edits=[("xrcheck rcheck 0 0 rhigh w=1u l=169u",
                                                              "rcheck rcheck 0 250k noisy=0")])),
    "recovery_settle": ("decks_biquad.toml", {}, filter_deck("recovery", CORE_NEXT)),
    "recovery_ringing": ("decks_biquad.toml", {}, filter_deck("recovery", CORE_RINGING)),
    "recovery_stiff": ("decks_biquad.toml", {}, filter_deck("recovery", CORE, core_file=stiff_core)),
}


def uses(*names):
    def mark(function):
        function.deck_runs = names
        return function
    return mark


def read_figures(path):
    figures = {}
    for line in read(path).splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def start(bench, folder):
    config, variables, build = RUNS[bench]
    variables = dict(variables)
    if build:
        variables.update(build(folder, bench))
    command = ["signoff", "sim", os.path.join("tests", "cases", config), bench, "--corner", "tt", "--samples", "0"]
    for name, value in sorted(variables.items()):
        command += ["-D", "%s=%s" % (name, value)]
    run_folder = "%s.sim.%s" % (os.path.splitext(config)[0], bench)
    log = os.path.join(ROOT, "build", "signoff", run_folder, "spec", bench, "tt", "run.log")
    if os.path.exists(log):
        os.remove(log)
    output = open(os.path.join(str(folder), bench + ".out"), "w+")
    process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)
    return process, output, log


def finish(process, output, log):
    output.seek(0)
    text = read(log) if os.path.exists(log) else ""
    figures = read_figures(log) if text else {}
    run = Run(process.returncode, output.read(), text, figures)
    output.close()
    return run


@pytest.fixture(scope="session")
def runs(request, tmp_path_factory):
    wanted = []
    for item in request.session.items:
        for name in getattr(getattr(item, "function", None), "deck_runs", ()):
            if name not in wanted:
                wanted.append(name)
    wanted.sort(key=list(RUNS).index)
    folder = tmp_path_factory.mktemp("decks")

    # At most two simulations at a time. They are started from this thread
    # alone: subprocesses started from worker threads failed now and then
    # with 'Bad address' in exec.
    pending = list(wanted)
    active = {}
    results = {}
    while pending or active:
        while pending and len(active) < 2:
            name = pending.pop(0)
            active[name] = start(name, folder)
        name = next(iter(active))
        process, output, log = active.pop(name)
        try:
            process.wait(timeout=900)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
        results[name] = finish(process, output, log)
    return results


def figures_of(runs, name):
    run = runs[name]
    assert run.returncode == 0, run.output
    return run.figures


def value(figures, name):
    assert name in figures, "%s was not printed" % name
    return figures[name][-1]


def assert_refused(runs, name, figure, message):
    run = runs[name]
    assert run.returncode != 0 or figure not in run.figures, run.output
    assert message in run.log, run.output


# Start-up and vcm noise

@uses("startup_settle")
def test_startup_settles_21_us_after_90_percent(runs):
    figures = figures_of(runs, "startup_settle")
    # The stand-in's step settles through the real vbn load in well under 1 us.
    assert value(figures, "settle_us") == pytest.approx(21.0, abs=0.5)
    assert value(figures, "bias_iref_ua") == pytest.approx(0.2, rel=1e-3)
    assert value(figures, "bias_op_ua") == pytest.approx(0.2, rel=1e-3)
    assert abs(value(figures, "bias_final_error_pct")) < 0.01
    assert abs(value(figures, "startup_release_na")) < 1e-6
    assert value(figures, "vcm_v") == pytest.approx(VDD / 2, abs=1e-3)
    assert value(figures, "knee_n_v") == pytest.approx(0.30, abs=1e-3)
    assert value(figures, "knee_p_v") == pytest.approx(0.25, abs=1e-3)


@uses("startup_early")
def test_startup_settled_before_90_percent_reads_zero_and_ends_5_percent_high(runs):
    figures = figures_of(runs, "startup_early")
    assert value(figures, "settle_us") == 0
    # 0.21 uA at the end against 0.2 uA at the operating point; the ratio
    # taken the wrong way round would read -4.76
    assert value(figures, "bias_final_error_pct") == pytest.approx(5.0, abs=0.01)


@uses("startup_dead")
def test_startup_of_a_dead_cell_fails(runs):
    assert_refused(runs, "startup_dead", "settle_us", "the cell did not start")


@uses("startup_off")
def test_startup_with_the_operating_point_off_fails(runs):
    assert_refused(runs, "startup_off", "bias_final_error_pct", "which found the cell off")


def row_limit(name):
    with open(os.path.join(ROOT, "signoff", "biquad.toml"), "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row["name"] == name]
    assert len(rows) == 1, "expected one row %s" % name
    return rows[0]["max"]


@uses("startup_held")
def test_startup_pair_that_never_lets_go_reads_50_na_past_its_row(runs):
    release = value(figures_of(runs, "startup_held"), "startup_release_na")
    assert release == pytest.approx(50.0, rel=1e-3)
    assert release > row_limit("startup_release")


@uses("startup_no_pair")
def test_startup_of_a_cell_without_the_pair_fails(runs):
    assert_refused(runs, "startup_no_pair", "startup_release_na", "the cell lacks them")


def resistor_noise(resistance, capacitance, frequency):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return 4 * BOLTZMANN * KELVIN * resistance / (1 + (frequency / corner) ** 2)


def check_vcm_noise(figures, resistance, capacitance):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * KELVIN * resistance * corner * (math.atan(100e3 / corner) - math.atan(10 / corner))
    assert value(figures, "vcm_noise_uvrms") == pytest.approx(math.sqrt(power) * 1e6, rel=5e-3)
    for frequency, name in [(10, "vcm_density_10_nv"), (10e3, "vcm_density_10k_nv")]:
        density = math.sqrt(resistor_noise(resistance, capacitance, frequency)) * 1e9
        assert value(figures, name) == pytest.approx(density, rel=5e-3)


@uses("bias_noise_resistor", "bias_noise_corner")
def test_vcm_noise_of_100k_with_1p_and_100p(runs):
    check_vcm_noise(figures_of(runs, "bias_noise_resistor"), 100e3, 1e-12)
    check_vcm_noise(figures_of(runs, "bias_noise_corner"), 100e3, 100e-12)


@uses("bias_noise_quiet")
def test_vcm_noise_of_a_noiseless_source_fails(runs):
    assert_refused(runs, "bias_noise_quiet", "vcm_noise_uvrms", "no usable spectrum")


# Comparator

SINES = [(35e-3, 3.8e3), (35e-3, 15e3), (0.3, 3.8e3), (0.3, 15e3)]


def step_us(frequency):
    # The deck runs 2.5 periods in 20000 steps, and a stand-in switches on a step.
    return 2.5 / frequency / 20000 * 1e6 * 1.5


def check_comparator(figures, trip_up, trip_down, supply_ua):
    assert value(figures, "cmp_hysteresis_mv") == pytest.approx((trip_up - trip_down) * 1e3, abs=0.03)
    assert value(figures, "cmp_offset_mv") == pytest.approx((trip_up + trip_down) / 2 * 1e3, abs=0.02)
    assert value(figures, "cmp_voh_v") == pytest.approx(VDD, abs=1e-3)
    assert value(figures, "cmp_vol_v") == pytest.approx(0, abs=1e-3)

    rise = [math.asin(trip_up / amplitude) / (2 * math.pi * frequency) * 1e6 for amplitude, frequency in SINES]
    fall = [math.asin(-trip_down / amplitude) / (2 * math.pi * frequency) * 1e6 for amplitude, frequency in SINES]
    names = ["small_slow", "small_fast", "large_slow", "large_fast"]
    for name, delay, (amplitude, frequency) in zip(names, rise, SINES):
        assert value(figures, "cmp_delay_%s_us" % name) == pytest.approx(delay, abs=step_us(frequency))
    def tolerance(delays, pick):
        return step_us(SINES[delays.index(pick(delays))][1])

    spread = tolerance(rise, max) + tolerance(rise, min)
    assert value(figures, "cmp_delay_spread_us") == pytest.approx(max(rise) - min(rise), abs=spread)
    assert value(figures, "cmp_delay_fall_max_us") == pytest.approx(max(fall), abs=tolerance(fall, max))
    assert value(figures, "cmp_delay_fall_min_us") == pytest.approx(min(fall), abs=tolerance(fall, min))

    currents = [supply_ua(amplitude) for amplitude, frequency in SINES]
    assert value(figures, "cmp_idd_on_ua") == pytest.approx(max(currents), rel=2e-3)
    # 10 nS of kickback into 100 kohm
    assert value(figures, "cmp_vcm_ripple_uv") == pytest.approx(2 * 100e3 * 10e-9 * 0.3 * 1e6, rel=5e-3)
    assert value(figures, "cmp_idd_off_na") == pytest.approx(2.0, rel=1e-3)
    assert value(figures, "cmp_out_off_v") == pytest.approx(0, abs=1e-3)
    assert value(figures, "cmp_vcm_ripple_off_uv") == pytest.approx(0, abs=1)


@uses("comparator_schmitt")
def test_comparator_schmitt_trips_and_delays(runs):
    # The mean of |sin| over whole half periods is 2/pi.
    check_comparator(figures_of(runs, "comparator_schmitt"), 4e-3, -2e-3, lambda amplitude: 0.5 + 2 * amplitude / math.pi)


@uses("comparator_early_rise")
def test_comparator_trip_before_the_crossing(runs):
    check_comparator(figures_of(runs, "comparator_early_rise"), -4e-3, -10e-3,
                     lambda amplitude: 0.8 - 2 * amplitude / math.pi)


@uses("comparator_late_fall")
def test_comparator_fall_before_the_crossing(runs):
    check_comparator(figures_of(runs, "comparator_late_fall"), 8e-3, 2e-3, lambda amplitude: 0.5)


@uses("comparator_stuck")
def test_comparator_with_a_stuck_output_fails(runs):
    assert_refused(runs, "comparator_stuck", "cmp_hysteresis_mv", "no rising trip")


# Amplifier loops

def reference_loop(frequency):
    return 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e6))


@uses("ota_forward")
def test_known_loop_margin_and_crossover(runs):
    figures = figures_of(runs, "ota_forward")
    low, high = 1e3, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(reference_loop(middle)) > 1 else (low, middle)
    margin = 180 + math.degrees(cmath.phase(reference_loop(low)))
    assert value(figures, "loop_check_pm_deg") == pytest.approx(margin, abs=0.05)
    assert value(figures, "loop_check_fc_khz") == pytest.approx(low / 1e3, rel=2e-3)


@uses("ota_forward", "ota_reversed")
def test_worst_loop_margin_in_both_orders(runs):
    forward = figures_of(runs, "ota_forward")
    reversed_order = figures_of(runs, "ota_reversed")
    margins = [value(forward, "ota_pm_loop%d_deg" % loop) for loop in range(1, 6)]
    assert max(margins) - min(margins) > 5
    assert value(forward, "ota_pm_deg") == min(margins)
    assert value(reversed_order, "ota_pm_deg") == min(margins)
    assert [value(reversed_order, "ota_pm_loop%d_deg" % loop) for loop in range(1, 6)] == margins


@uses("ota_open_loop5")
def test_loop_without_a_crossover_fails(runs):
    assert_refused(runs, "ota_open_loop5", "ota_pm_deg", "meas ac fc when tdb=0 fall=1 failed")


# Clamp

LOPSIDED = {"positive": (0.30, 0.04), "negative": (0.32, 0.06)}
MIRRORED = {"positive": (0.32, 0.06), "negative": (0.30, 0.04)}


def clamp_current(clamp, voltage):
    if voltage > 0:
        knee, slope = clamp["positive"]
        return 100e-9 * (math.exp((voltage - knee) / slope) - math.exp(-knee / slope))
    knee, slope = clamp["negative"]
    return -100e-9 * (math.exp((-voltage - knee) / slope) - math.exp(-knee / slope))


def clamp_voltage(clamp, current):
    low, high = (0.0, 0.5) if current > 0 else (-0.5, 0.0)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if clamp_current(clamp, middle) < current else (low, middle)
    return low


def check_clamp(figures, clamp):
    assert value(figures, "clamp_knee_pos_v") == pytest.approx(clamp_voltage(clamp, 100e-9), abs=1e-4)
    assert value(figures, "clamp_knee_neg_v") == pytest.approx(-clamp_voltage(clamp, -100e-9), abs=1e-4)
    leakage = max(abs(clamp_current(clamp, 0.1)), abs(clamp_current(clamp, -0.1)))
    assert value(figures, "clamp_i_010_na") == pytest.approx(leakage * 1e9, rel=2e-3)
    conductance = (clamp_current(clamp, 1e-3) - clamp_current(clamp, -1e-3)) / 2e-3
    assert value(figures, "clamp_g0_ns") == pytest.approx(conductance * 1e9, rel=2e-3)
    sides = [clamp_current(clamp, 0.39), -clamp_current(clamp, -0.39)]
    assert value(figures, "clamp_i_039_pos_ua") == pytest.approx(sides[0] * 1e6, rel=2e-3)
    assert value(figures, "clamp_i_039_neg_ua") == pytest.approx(sides[1] * 1e6, rel=2e-3)
    assert value(figures, "clamp_i_039_ua") == pytest.approx(min(sides) * 1e6, rel=2e-3)


@uses("clamp_lopsided", "clamp_mirrored")
def test_clamp_figures_and_worst_side_in_both_orders(runs):
    lopsided = figures_of(runs, "clamp_lopsided")
    mirrored = figures_of(runs, "clamp_mirrored")
    check_clamp(lopsided, LOPSIDED)
    check_clamp(mirrored, MIRRORED)
    assert value(lopsided, "clamp_knee_pos_v") == pytest.approx(value(mirrored, "clamp_knee_neg_v"), abs=1e-4)
    assert sorted(lopsided["clamp_knee_v"]) == pytest.approx([0.30, 0.32], abs=1e-3)
    assert sorted(mirrored["clamp_knee_v"]) == pytest.approx([0.30, 0.32], abs=1e-3)


@uses("clamp_weak")
def test_clamp_bench_refuses_a_clamp_without_a_knee(runs):
    assert_refused(runs, "clamp_weak", "clamp_knee_v", "clamp_dc error: the clamp never passes +100 nA")


@uses("clamp_missing")
def test_clamp_bench_without_a_clamp_fails(runs):
    assert_refused(runs, "clamp_missing", "clamp_knee_v", "clamp_dc error: the clamp never passes +100 nA")


# Trim switches

def check_trim(figures, resistances):
    capacitances = [0.28e-12 * 2 ** bit for bit in range(6)]
    assert value(figures, "ron_kohm") == pytest.approx(resistances[5] / 1e3, rel=1e-3)
    worst = max(resistance * capacitance for resistance, capacitance in zip(resistances, capacitances))
    assert value(figures, "ron_c_ns") == pytest.approx(worst * 1e9, rel=1e-3)
    assert value(figures, "c_code0_pf") == pytest.approx(9.9, rel=1e-3)
    assert value(figures, "c_code21_pf") == pytest.approx(9.9 + 21 * 0.28, rel=1e-3)
    assert value(figures, "c_code63_pf") == pytest.approx(9.9 + 63 * 0.28, rel=1e-3)
    assert value(figures, "csum_code0_ff") == pytest.approx(30, rel=1e-3)
    assert value(figures, "csum_code63_ff") == pytest.approx(30 + 2 + 4 + 6 + 8 + 10 + 12, rel=1e-3)


@uses("trim_msb_worst", "trim_lsb_worst")
def test_trim_figures_and_worst_bit_in_both_orders(runs):
    check_trim(figures_of(runs, "trim_msb_worst"), [20e3, 10e3, 5e3, 2.5e3, 1.25e3, 1e3])
    check_trim(figures_of(runs, "trim_lsb_worst"), [40e3, 10e3, 5e3, 2.5e3, 1.25e3, 625])


@uses("trim_reference_off", "trim_capacitor_off")
def test_trim_with_a_wrong_reference_prints_no_figures(runs):
    for name, message in [("trim_reference_off", "10 k reference reads"), ("trim_capacitor_off", "10 pF reference reads")]:
        run = runs[name]
        assert message in run.log, run.output
        for figure in ["ron_kohm", "ron_c_ns", "c_code0_pf", "c_code21_pf", "c_code63_pf", "csum_code0_ff",
                       "csum_code63_ff"]:
            assert figure not in run.figures


# Filter on the ideal core

def core_capacitance(core, code):
    return core["cfixed"] + code * core["cunit"]


def core_f0(core, code):
    return 1 / (2 * math.pi * core["r"] * math.sqrt(core_capacitance(core, code) * core["c2"]))


def core_q(core, code):
    return core["rq"] / core["r"] * math.sqrt(core_capacitance(core, code) / core["c2"])


def nearest_code(core):
    return min(range(64), key=lambda code: abs(core_f0(core, code) - TARGET))


def trial_code(core):
    return max([code for code in range(64) if core_f0(core, code) > TARGET], default=0)


def core_noise_uvrms(core, code):
    # Every resistor of the core and the 10 kohm source, each through its own path to vout
    resistance, capacitance = core["r"], core_capacitance(core, code)

    def density(frequency):
        s = 2j * math.pi * frequency
        gain = abs(1 / (s * capacitance + 1 / core["rq"] + 1 / (s * core["c2"] * resistance ** 2))) ** 2
        at_n1 = 1 / (core["rin"] + 10e3) + 1 / core["rq"] + 1 / resistance
        at_n2 = 1 / resistance / abs(s * core["c2"] * resistance) ** 2
        inverter = 2 / resistance
        return 4 * BOLTZMANN * KELVIN * gain * (at_n1 + at_n2 + inverter)

    # Simpson's rule in log frequency, 10 Hz to 100 kHz
    count = 4000
    low, high = math.log(10), math.log(100e3)
    width = (high - low) / count
    total = 0
    for point in range(count + 1):
        weight = 1 if point in (0, count) else 4 if point % 2 else 2
        frequency = math.exp(low + point * width)
        total += weight * density(frequency) * frequency
    return math.sqrt(total * width / 3) * 1e6


def core_recovery(core, code):
    # v1 and v2 start at +vdd/2 and -vdd/2 from vcm, and v3 = -v2 feeds n1 through r.
    capacitance = core_capacitance(core, code)
    omega = 1 / math.sqrt(core["r"] ** 2 * capacitance * core["c2"])
    decay = 1 / (2 * core["rq"] * capacitance)
    ringing = math.sqrt(omega ** 2 - decay ** 2)
    start = VDD / 2
    slope = -start / (core["rq"] * capacitance) - start / (core["r"] * capacitance)
    sine = (slope + decay * start) / ringing
    return lambda time: math.exp(-decay * time) * (start * math.cos(ringing * time) + sine * math.sin(ringing * time))


def last_exit(signal, band, stop):
    step = 1e-7
    last = None
    previous = abs(signal(0))
    for point in range(1, int(round(stop / step)) + 1):
        now = abs(signal(point * step))
        if previous > band >= now:
            last = point * step
        previous = now
    assert last, "the signal never leaves the band"
    low, high = last - step, last
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(signal(middle)) > band else (low, middle)
    return low


@uses("ac_trial_code")
def test_ac_trim_f0_and_q(runs):
    figures = figures_of(runs, "ac_trial_code")
    code = nearest_code(CORE)
    assert code == trial_code(CORE) == 29
    assert value(figures, "trim_code") == code
    assert value(figures, "f0_khz") == pytest.approx(core_f0(CORE, code) / 1e3, rel=5e-3)
    assert value(figures, "q") == pytest.approx(core_q(CORE, code), rel=5e-3)
    gain = 20 * math.log10(CORE["rq"] / (CORE["rin"] + 10e3))
    assert value(figures, "peak_gain_db") == pytest.approx(gain, abs=0.01)
    assert value(figures, "f0_code0_khz") == pytest.approx(core_f0(CORE, 0) / 1e3, rel=5e-3)
    assert value(figures, "q_code0") == pytest.approx(core_q(CORE, 0), rel=5e-3)
    assert value(figures, "f0_code63_khz") == pytest.approx(core_f0(CORE, 63) / 1e3, rel=5e-3)
    assert value(figures, "q_code63") == pytest.approx(core_q(CORE, 63), rel=5e-3)


@uses("ac_next_code")
def test_ac_trim_takes_the_nearer_code_below_target(runs):
    figures = figures_of(runs, "ac_next_code")
    code = nearest_code(CORE_NEXT)
    assert code == trial_code(CORE_NEXT) + 1
    assert value(figures, "trim_code") == code
    assert value(figures, "f0_khz") == pytest.approx(core_f0(CORE_NEXT, code) / 1e3, rel=5e-3)
    assert value(figures, "q") == pytest.approx(core_q(CORE_NEXT, code), rel=5e-3)


@uses("ac_no_resonance")
def test_ac_without_resonance_in_range_fails(runs):
    assert core_f0(CORE_NO_RESONANCE, 63) > 30e3
    assert_refused(runs, "ac_no_resonance", "trim_code", "no f0 crossing")


@uses("noise_low_q")
def test_output_noise_of_the_resistor_network(runs):
    figures = figures_of(runs, "noise_low_q")
    code = nearest_code(CORE_LOW_Q)
    assert value(figures, "trim_code") == code
    assert value(figures, "out_uvrms") == pytest.approx(core_noise_uvrms(CORE_LOW_Q, code), rel=5e-3)


@uses("noise_peaked")
def test_output_noise_at_q_5_roughly(runs):
    figures = figures_of(runs, "noise_peaked")
    assert value(figures, "trim_code") == nearest_code(CORE)
    assert value(figures, "out_uvrms") == pytest.approx(core_noise_uvrms(CORE, nearest_code(CORE)), rel=0.05)


@uses("noise_peaked")
def test_output_noise_at_q_5(runs):
    figures = figures_of(runs, "noise_peaked")
    assert value(figures, "out_uvrms") == pytest.approx(core_noise_uvrms(CORE, nearest_code(CORE)), rel=0.01)


@uses("noise_silent_rhigh")
def test_noise_with_a_silent_rhigh_check_fails(runs):
    assert_refused(runs, "noise_silent_rhigh", "out_uvrms", "rhigh is silent")


@uses("recovery_settle")
def test_recovery_preload_and_settle_time(runs):
    figures = figures_of(runs, "recovery_settle")
    code = nearest_code(CORE_NEXT)
    assert value(figures, "trim_code") == code
    assert value(figures, "rest_v") == pytest.approx(VDD / 2, abs=1e-3)
    assert value(figures, "preload1_v") == pytest.approx(VDD / 2, abs=1e-3)
    assert value(figures, "preload2_v") == pytest.approx(-VDD / 2, abs=1e-3)
    settle = last_exit(core_recovery(CORE_NEXT, code), 10e-3, 3e-3)
    assert value(figures, "settle_ms") == pytest.approx(settle * 1e3, rel=5e-3)


@uses("recovery_ringing")
def test_recovery_still_ringing_reads_the_end_of_the_run(runs):
    figures = figures_of(runs, "recovery_ringing")
    signal = core_recovery(CORE_RINGING, nearest_code(CORE_RINGING))
    assert abs(signal(3e-3)) > 10e-3
    assert value(figures, "settle_ms") == 3
    tail = max(abs(signal(2.5e-3 + point * 1e-7)) for point in range(5001))
    assert value(figures, "tail_mv") == pytest.approx(tail * 1e3, rel=0.01)


@uses("recovery_stiff")
def test_recovery_fails_when_the_preload_cannot_be_set(runs):
    assert_refused(runs, "recovery_stiff", "settle_ms", "does not start at +vdd/2")
