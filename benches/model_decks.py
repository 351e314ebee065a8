"""Block decks and the undamped loop deck of the model bench."""

import simulate

# Frequencies of the AC runs, one point a decade
GAIN_HZ = 1.0
CAP_HZ = 10e3
GBW_HZ = 100e3

OVERDRIVE = 0.1
STEP = 0.4
KICK_AT = 20e-6

# Comparator input timeline: a slow triangle for the trip points, then
# ramps at 20 mV/us for the delays
TRIP_SPAN = 0.02
SLOW_START = 100e-6
SLOW_TOP = 500e-6
SLOW_END = 900e-6
FAST_SPAN = 0.1
FAST_SLOPE = 20e3
FAST_UP = 1000e-6
FAST_DOWN = 1050e-6
COMPARATOR_STOP = 1080e-6

# Slew steps of the follower
SLEW_UP = 2e-6
SLEW_DOWN = 12e-6
SLEW_STOP = 22e-6
SLEW_EDGE = 10e-9

RESISTOR = " rhigh w=1u l=169u"
LEAD_CAP = " cap_cmim w=18.2u l=18.2u"


def _head(title, env):
    return """{title}
.include {header}
.include {netlist}
.include {stdcells}
vdd vdd 0 {{vdd}}
""".format(title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
           stdcells=simulate.STANDARD_CELLS)


def _resistor(name, first, last, body="0"):
    """One 1 Mohm resistor of the core, four units in series."""
    nodes = [first, name + "_1", name + "_2", name + "_3", last]
    return "\n".join("x%s%s %s %s %s%s" % (name, letter, a, b, body, RESISTOR)
                     for letter, a, b in zip("abcd", nodes, nodes[1:]))


def _drivers(tag, level):
    """Bit lines of one code, from the core's own kit cells."""
    lines = ["vt%s t%s 0 %s" % (tag, tag, level)]
    for bit in range(6):
        lines.append("xdb%s%d b%s%d t%s vdd 0 sg13g2_buf_1" % (tag, bit, tag, bit, tag))
        lines.append("xdn%s%d bn%s%d t%s vdd 0 sg13g2_inv_1" % (tag, bit, tag, bit, tag))
    return "\n".join(lines)


def _array(instance, out, total, tag):
    bits = " ".join("b%s%d" % (tag, bit) for bit in range(6))
    inverse = " ".join("bn%s%d" % (tag, bit) for bit in range(6))
    return "x%s %s %s %s %s vdd 0 trim_array" % (instance, out, total, bits, inverse)


def blocks_deck(env):
    """Operating points, the clamp sweep and the AC runs."""
    body = _head("Model fit: operating points, clamp sweep and AC runs", env)
    body += """
* Bias cell and its vcm, buffered for the fixtures
xbias vcm vbn vgn vgp vdd 0 bias
ecm cm 0 vcm 0 1

* One core resistor, 0.1 V either side of vcm
vrtop rtop cm {overdrive}
vrbottom rbottom cm {minus_overdrive}
vrsense rtop rsense 0
{resistor}

* Output range, unloaded, input overdriven each way
vhigh_in high_in cm {overdrive}
xhigh high_in cm high_out vbn vdd 0 ota
vlow_in low_in cm {minus_overdrive}
xlow low_in cm low_out vbn vdd 0 ota

* Output stage current, output held at vcm
vsource_in source_in cm {overdrive}
xsource source_in cm source_out vbn vdd 0 ota
vsource_out source_out cm 0
vsink_in sink_in cm {minus_overdrive}
xsink sink_in cm sink_out vbn vdd 0 ota
vsink_out sink_out cm 0

* Clamp, gates from the bias cell, sum held at vcm and out swept
vclamp_out clamp_out cm 0
vclamp_sum clamp_sum cm 0
xclamp clamp_out clamp_sum vgn vgp vdd 0 clamp

* Open loop in operation, with its own bias. The DC loop closes through
* 1 Gohm and 1 F, and the output carries one core resistor to vcm.
xbias_gain gain_vcm gain_vbn gain_vgn gain_vgp vdd 0 bias
egain_cm gain_cm 0 gain_vcm 0 1
vgain gain_in gain_cm dc 0 ac 1
xgain gain_in gain_fb gain_out gain_vbn vdd 0 ota
rgain gain_out gain_fb 1g
cgain gain_fb 0 1
{gain_load}

* Summing-node load, with its own bias. The amplifier's output and the far
* end of its DC loop sit on 1 F, so only its inverting input moves.
xbias_sum sum_vcm sum_vbn sum_vgn sum_vgp vdd 0 bias
esum_cm sum_cm 0 sum_vcm 0 1
xsum sum_vcm sum_in sum_out sum_vbn vdd 0 ota
rsum sum_out sum_fb 1g
csum_out sum_out 0 1
csum_fb sum_fb 0 1
vsum_in sum_in sum_fb dc 0 ac 1

* Clamp on the summing node, both its ends moved together
vload_out load_out sum_cm dc 0 ac 1
vload_sum load_sum load_out 0
xclamp_load load_out load_sum sum_vgn sum_vgp vdd 0 clamp

* Trim arrays at codes 0 and 63, bit lines from the core's kit cells
{drivers_low}
{drivers_high}
vcap_low_out cap_low_out cm dc 0 ac 1
vcap_low_sum cap_low_sum cm 0
{array_low}
vcap_high_out cap_high_out cm dc 0 ac 1
vcap_high_sum cap_high_sum cm 0
{array_high}
vtrim_low_out trim_low_out cm dc 0 ac 1
vtrim_low_sum trim_low_sum trim_low_out 0
{trim_low}
vtrim_high_out trim_high_out cm dc 0 ac 1
vtrim_high_sum trim_high_sum trim_high_out 0
{trim_high}

* Lead and kick capacitor
vlead_top lead_top cm dc 0 ac 1
vlead_bottom lead_bottom cm 0
xlead lead_top lead_bottom{lead}

.control
set wr_vecnames
set wr_singlescale
op
let vcm_v = v(vcm)
let r_ohm = ({overdrive} - {minus_overdrive})/i(vrsense)
let v_out_high_v = v(high_out)
let v_out_low_v = v(low_out)
let i_source_ua = 1e6*i(vsource_out)
let i_sink_ua = -1e6*i(vsink_out)
echo "vcm_v = $&vcm_v"
echo "r_ohm = $&r_ohm"
echo "v_out_high_v = $&v_out_high_v"
echo "v_out_low_v = $&v_out_low_v"
echo "i_source_ua = $&i_source_ua"
echo "i_sink_ua = $&i_sink_ua"
dc vclamp_out -0.5 0.5 0.002
let iclamp = i(vclamp_sum)
wrdata model_clamp.txt iclamp
ac dec 1 {gain_hz} {gbw_hz}
let gain_re = real(v(gain_out))
let gain_im = imag(v(gain_out))
let sum_ota = -imag(i(vsum_in))
let sum_clamp = -imag(i(vload_sum))
let sum_low = -imag(i(vtrim_low_sum))
let sum_high = -imag(i(vtrim_high_sum))
let cap_low = imag(i(vcap_low_sum))
let cap_high = imag(i(vcap_high_sum))
let lead = imag(i(vlead_bottom))
wrdata model_ac.txt gain_re gain_im sum_ota sum_clamp sum_low sum_high cap_low cap_high lead
.endc
.end
""".format(overdrive=OVERDRIVE, minus_overdrive=-OVERDRIVE,
           resistor=_resistor("rtest", "rsense", "rbottom"),
           gain_load=_resistor("rgain", "gain_out", "gain_cm"),
           drivers_low=_drivers("low", "0"), drivers_high=_drivers("high", "{vdd}"),
           array_low=_array("cap_low", "cap_low_out", "cap_low_sum", "low"),
           array_high=_array("cap_high", "cap_high_out", "cap_high_sum", "high"),
           trim_low=_array("trim_low", "trim_low_out", "trim_low_sum", "low"),
           trim_high=_array("trim_high", "trim_high_out", "trim_high_sum", "high"),
           lead=LEAD_CAP, gain_hz=GAIN_HZ, gbw_hz=GBW_HZ)
    return body


def slew_deck(env):
    """The amplifier as a unity-gain follower with 0.1 pF, 0.4 V steps about vcm."""
    half = STEP / 2
    body = _head("Model fit: slew rate of the amplifier as a follower", env)
    body += """
xbias vcm vbn vgn vgp vdd 0 bias
ecm cm 0 vcm 0 1
vstep step cm pwl(0 {low} {up} {low} {up_end} {high} {down} {high} {down_end} {low})
xfollower step out out vbn vdd 0 ota
cout out 0 0.1p

.control
set wr_vecnames
set wr_singlescale
save out step
tran 2n {stop} 0 5n
wrdata model_slew.txt v(out) v(step)
.endc
.end
""".format(low=-half, high=half, up=SLEW_UP, up_end=SLEW_UP + SLEW_EDGE, down=SLEW_DOWN,
           down_end=SLEW_DOWN + SLEW_EDGE, stop=SLEW_STOP)
    return body


def comparator_points():
    """Corner points of the comparator's input, seconds and volts from vcm."""
    rise = 2 * FAST_SPAN / FAST_SLOPE
    return [(0.0, -TRIP_SPAN), (SLOW_START, -TRIP_SPAN), (SLOW_TOP, TRIP_SPAN), (SLOW_END, -TRIP_SPAN),
            (SLOW_END + 50e-6, -FAST_SPAN), (FAST_UP, -FAST_SPAN), (FAST_UP + rise, FAST_SPAN),
            (FAST_DOWN, FAST_SPAN), (FAST_DOWN + rise, -FAST_SPAN), (COMPARATOR_STOP, -FAST_SPAN)]


def comparator_deck(env):
    """Comparator with the core's bias, enable buffer and output buffer."""
    points = " ".join("%g %g" % point for point in comparator_points())
    body = _head("Model fit: comparator trip points and delay", env)
    body += """
xbias vcm vbn vgn vgp vdd 0 bias
ecm cm 0 vcm 0 1
vdrive drive cm pwl({points})
rdrive drive v2 10k
venable cmp_en 0 {{vdd}}
xenable cmp_en_g cmp_en vdd 0 sg13g2_buf_1
xcomparator v2 vcm cmp_raw cmp_en_g vbn vdd 0 comparator
xbuffer cmp cmp_raw vdd 0 sg13g2_buf_1
xload load cmp vdd 0 sg13g2_buf_1
cwire cmp_raw 0 5f

.control
set wr_vecnames
set wr_singlescale
save v2 vcm cmp
tran 0.1u {stop} 0 0.2u
let input = v(v2) - v(vcm)
wrdata model_comparator.txt input v(cmp)
.endc
.end
""".format(points=points, stop=COMPARATOR_STOP)
    return body


def loop_deck(env, core, code, stop, table):
    """The transistors' undamped loop at one code, kicked once."""
    sources = "\n".join("vt%d t%d 0 %s" % (bit, bit, "{vdd}" if code >> bit & 1 else "0")
                        for bit in range(6))
    body = _head("Undamped loop of the core at code %d" % code, env)
    body += """.include {core}

* Trapezoidal integration with KLU. Gear with a 1 us step read 0.3 % low at
* code 0, so the step is held to 0.25 us. A reltol of 1e-3 gave the same
* frequency as the header's 1e-4 to 0.002 % at code 63, tt, in a quarter of
* the time.
.options reltol=1e-3 klu method=trap

xdut vin vout vcm t0 t1 t2 t3 t4 t5 in_on q_on neg_on cmp_en kick cmp vdd 0 biquad_core
ebuf vsrc 0 vcm 0 1
rsrc vsrc vin 10k
cload vout 0 2p
xload load cmp vdd 0 sg13g2_buf_1
{sources}
vin_on in_on 0 0
vq_on q_on 0 0
vneg_on neg_on 0 {{vdd}}

* The comparator is held off. While it switched, runs stopped with 'timestep
* too small' at a node of the bias's start-up segment just as its output rose.
* No setting we tried (gear or trapezoidal, reltol 1e-3 or 1e-4, rshunt or
* cshunt) finished both codes at slow_cold. Off, its input still loads v2, and
* the frequency moved by less than 0.003 % where both runs finished (code 0 at
* tt, code 63 at slow_cold).
vcmp_en cmp_en 0 0
vkick kick 0 pwl(0 {{vdd}} {kick} {{vdd}} {kick_end} 0)

* Start the operating point at rest, as in the stability bench
.nodeset v(vout)={{vdd/2}} v(xdut.v2)={{vdd/2}} v(xdut.v3)={{vdd/2}}
.nodeset v(xdut.n1)={{vdd/2}} v(xdut.n2)={{vdd/2}} v(xdut.n3)={{vdd/2}}

.control
set wr_vecnames
set wr_singlescale
save xdut.v2 vcm
tran 0.1u {stop} 0 0.25u
let v2 = v(xdut.v2)
wrdata {table} v2 v(vcm)
.endc
.end
""".format(core=core, sources=sources, kick=KICK_AT, kick_end=KICK_AT + 5e-9, stop=stop, table=table)
    return body
