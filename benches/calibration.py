#!/usr/bin/env python3
"""Power-up calibration of the whole filter with its logic, then an AC run at the found code."""

import math
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import logic_leakage  # noqa: E402
import simulate  # noqa: E402
import waveform  # noqa: E402

LOGIC = "build/rtl/biquad_cal.vvp"
CELLS = ["cells/biquad_core.spice", "cells/biquad.spice"]

# Supply ramp and reset release
# A run may set the ramp (SIGNOFF_TRAMP); rst_n is released 50 us after the
# supply passes 90 %, and every time below counts from the start of the ramp.
RAMP = 20e-6
RESET_DELAY = 50e-6

# Timeline after the release, seconds
# The settle window must reach past the 4 ms limit, so that a late settle
# reads as a miss. The idle current is taken just before the tone starts.
SETTLE_WINDOW = 4.05e-3
IDLE_SPAN = 0.3e-3
# The tone record starts seven time constants of 2Q/omega0 (Q = 5.5) after the tone
TONE_WAIT = 1.2e-3
TONE_RECORD = 0.5e-3

TONE_HZ = 10e3
TONE_PEAK = 0.1
BAND = 10e-3
# One period of the slowest oscillation the trials look for
FIRST_PERIOD = 100e-6

# Simulator settings
# SPICE's own default tolerances, trapezoidal integration and KLU. XSPICE
# lowers trtol to 1 once a digital device is present, which with the clock's
# edges made this run about 2.5 times longer. At slow_cold trapezoidal
# integration stopped with 'timestep too small' until rshunt gave every node
# 1 Tohm to ground, which adds about 1 nA to idd. The configuration's gear
# and reltol=1e-4 give the same figures at every corner in about five times
# the time (make settings). A comparison run may set CALIBRATION_OPTIONS to
# other settings, or to nothing for the configuration's own.
DECK_OPTIONS = ".options reltol=1e-3 xtrtol=7 klu method=trap rshunt=1e12"

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A time as SPICE writes it (20u, 1m, 1e-3)."""
    text = text.strip().lower()
    scale = 1.0
    if text and text[-1] in SPICE_SCALE:
        scale = SPICE_SCALE[text[-1]]
        text = text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise simulate.SimulationError("cannot read the time %r" % text)
    if value <= 0:
        raise simulate.SimulationError("the time %r is not positive" % text)
    return value


class Timeline:
    """Times of one run, from its supply ramp."""

    def __init__(self, ramp=RAMP):
        self.ramp = ramp
        self.release = 0.9 * ramp + RESET_DELAY
        self.tone_start = self.release + SETTLE_WINDOW
        self.idle_from = self.tone_start - IDLE_SPAN
        self.tone_from = self.tone_start + TONE_WAIT
        self.stop = self.tone_from + TONE_RECORD


def transient_deck(env, root, timeline):
    includes = "\n".join(".include %s" % os.path.join(root, name) for name in CELLS)
    return """Calibration from power-up, whole filter with its logic
.include {header}
.include {netlist}
.include {stdcells}
{includes}

{options}

* Supply ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* 1 MHz clock, 5 ns edges through 1 k, stopped as cal_done rises
vclock clock_raw 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_raw clk 1k

* rst_n released through 1 k
vreset reset_raw 0 pwl(0 0 {reset} 0 {reset_end} {vdd})
rreset reset_raw rst_n 1k

* Input at signal ground: vcm buffered, 10 k source impedance, tone later
ebuf vsrc 0 vcm 0 1
vsig vsig vsrc dc 0 sin(0 {tone_peak} {tone_hz} {tone_start})
rsrc vsig vin 10k

xdut vin vout vcm clk rst_n cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 biquad
cload vout 0 2p
cdone cal_done 0 10f
cerror cal_err 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

.control
save vout vcm vsig vsrc cal_done cal_err trim0 trim1 trim2 trim3 trim4 trim5 xdut.xcore.v2 vdd#branch
stop when v(cal_done) > {half}
tran 0.5u {stop} 0 1u

* The stopped clock keeps no edges in its pulse. Held at 0 V by a multiplier,
* its breakpoints went on restarting the time step every half period.
alter @vclock[pulse] = [ 0 0 1 5n 5n 1 2 ]
delete all
resume
set wr_vecnames
set wr_singlescale
let idd = -i(vdd)
let v2 = v(xdut.xcore.v2)
let vtone = v(vsig) - v(vsrc)
wrdata calibration_tran.txt v(vout) v(vcm) v2 vtone v(cal_done) v(cal_err) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) idd
.endc
.end
""".format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], includes=includes,
           stdcells=simulate.STANDARD_CELLS, half=float(env["SIGNOFF_VDD"]) / 2,
           options=os.environ.get("CALIBRATION_OPTIONS", DECK_OPTIONS),
           vdd=env["SIGNOFF_VDD"], ramp=timeline.ramp, reset=timeline.release,
           reset_end=timeline.release + 5e-9, tone_peak=TONE_PEAK, tone_hz=TONE_HZ,
           tone_start=timeline.tone_start, stop=timeline.stop)


def ac_deck(env, root, code):
    sources = "\n".join("vt%d t%d 0 dc %s" % (bit, bit, env["SIGNOFF_VDD"] if code >> bit & 1 else "0")
                        for bit in range(6))
    return """AC run of the filter at the calibrated code
.include {header}
.include {netlist}
.include {stdcells}
.include {core}
vdd vdd 0 {vdd}
xdut vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd 0 biquad_core
ebuf vsrc 0 vcm 0 1
vsig vsig vsrc dc 0 ac 1
rsrc vsig vin 10k
cload vout 0 2p
{sources}
vin_on in_on 0 dc {vdd}
vq_on q_on 0 dc {vdd}
vneg_on neg_on 0 dc 0
vcmp_en cmp_en 0 dc 0
vkick kick 0 dc {vdd}
.control
op
print v(vout)
ac dec 400 3k 30k
set wr_vecnames
set wr_singlescale
let vr = real(v(vout))
let vi = imag(v(vout))
wrdata calibration_ac.txt vr vi
.endc
.end
""".format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
           core=os.path.join(root, CELLS[0]), vdd=env["SIGNOFF_VDD"], sources=sources,
           stdcells=simulate.STANDARD_CELLS)


def code_at(columns, when, vdd):
    code = 0
    for bit in range(6):
        if waveform.value_at(columns["time"], columns["v(trim%d)" % bit], when) > vdd / 2:
            code |= 1 << bit
    return code


def centre_frequency(columns):
    """Frequency where the band-pass response is real (its phase crosses 180 deg)."""
    freq, imag = columns["frequency"], columns["vi"]
    for k in range(1, len(freq)):
        if imag[k - 1] < 0 <= imag[k] or imag[k - 1] > 0 >= imag[k]:
            share = imag[k - 1] / (imag[k - 1] - imag[k])
            return freq[k - 1] + share * (freq[k] - freq[k - 1])
    raise simulate.SimulationError("no f0 crossing in the AC run")


def rest_level(log):
    found = simulate.figures(log)
    if "v(vout)" in found:
        return found["v(vout)"][0]
    for line in log.splitlines():
        if line.strip().lower().startswith("v(vout)"):
            return float(line.split("=")[1])
    raise simulate.SimulationError("no operating point of vout in the AC log")


def main():
    env = simulate.signoff_environment()
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    if not os.path.exists(LOGIC):
        raise simulate.SimulationError("%s is missing, run make rtl first" % LOGIC)
    shutil.copy(LOGIC, os.path.join(folder, os.path.basename(LOGIC)))
    logic_amperes, logic_note = logic_leakage.corner_leakage(os.path.join(folder, "logic_leakage"))

    timeline = Timeline(seconds(os.environ["SIGNOFF_TRAMP"]) if os.environ.get("SIGNOFF_TRAMP") else RAMP)
    deck = os.path.join(folder, "calibration_tran.sp")
    with open(deck, "w") as handle:
        handle.write(transient_deck(env, root, timeline))
    simulate.run(deck, folder, "calibration_tran.log")
    tran = simulate.read_table(os.path.join(folder, "calibration_tran.txt"))
    t = tran["time"]

    done = waveform.first_crossing(t, tran["v(cal_done)"], vdd / 2, timeline.release)
    if done is None or done > timeline.idle_from:
        raise simulate.SimulationError("cal_done did not rise before %g ms" % (timeline.idle_from * 1e3))
    code = code_at(tran, done + 1e-6, vdd)
    error_flag = waveform.value_at(t, tran["v(cal_err)"], done + 1e-6) > vdd / 2

    # Trial 1 sets the MSB, which the reset code 21 does not have
    trial = waveform.first_crossing(t, tran["v(trim5)"], vdd / 2, timeline.release)
    if trial is None:
        raise simulate.SimulationError("trial 1 never started")
    vcm = waveform.mean(t, tran["v(vcm)"], trial, trial + FIRST_PERIOD)
    kick = waveform.peak_deviation(t, tran["v2"], vcm, trial, trial + FIRST_PERIOD)

    ac_file = os.path.join(folder, "calibration_ac.sp")
    with open(ac_file, "w") as handle:
        handle.write(ac_deck(env, root, code))
    ac_log = simulate.run(ac_file, folder, "calibration_ac.log")
    rest = rest_level(ac_log)
    f0 = centre_frequency(simulate.read_table(os.path.join(folder, "calibration_ac.txt")))

    settled = waveform.settle_time(t, tran["v(vout)"], rest, BAND, done, timeline.tone_start)
    idle = waveform.mean(t, tran["idd"], timeline.idle_from, timeline.tone_start)
    out_amplitude, _ = waveform.tone(t, tran["v(vout)"], TONE_HZ, timeline.tone_from, timeline.stop)
    in_amplitude, _ = waveform.tone(t, tran["vtone"], TONE_HZ, timeline.tone_from, timeline.stop)

    print("trim_code = %d" % code)
    print("cal_err = %d" % int(error_flag))
    print("cal_done_ms = %.4f" % (done * 1e3))
    print("trial1_ms = %.4f" % (trial * 1e3))
    print("trial1_v2_mv = %.2f" % (kick * 1e3))
    print("rest_v = %.5f" % rest)
    if settled is None:
        print("note: vout still outside 10 mV of rest when the tone starts")
        print("settle_ms = %.4f" % (timeline.tone_start * 1e3))
    else:
        print("settle_ms = %.4f" % (settled * 1e3))
    print("f0_khz = %.4f" % (f0 / 1e3))
    print("gain_db = %.3f" % (20 * math.log10(out_amplitude / in_amplitude)))
    print("idd_analog_ua = %.3f" % (idle * 1e6))
    print("logic_leakage_ua = %.4f" % (logic_amperes * 1e6))
    print("note: %s" % logic_note)
    print("idd_ua = %.3f" % ((idle + logic_amperes) * 1e6))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, waveform.MeasureError, logic_leakage.LeakageError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
