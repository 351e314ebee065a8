"""Block decks and the undamped loop deck of the model bench."""

import simulate

# Frequencies of the AC runs, one point a decade
GAIN_HZ = 1.0
CAP_HZ = 10e3
GBW_HZ = 100e3

OVERDRIVE = 0.1
KICK_AT = 20e-6

# The quarter-bias runs divide the whole bias through a constant-gm resistor
# this many times longer
DIVIDER = 4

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

# Differential steps of the open loop, each half of this about vcm, so that
# the input common mode stays where the integrators hold it. The falling step
# drives the output to its lower rail and y to its upper one, as a sink run
# short does; the rising one shows how long y takes to come back.
SLEW_STEP = 0.15
SLEW_DOWN = 2e-6
SLEW_UP = 20e-6
SLEW_STOP = 50e-6
SLEW_EDGE = 10e-9
SLEW_LOAD = 0.1e-12

# Second stage's gate swept with the output held at vcm
Y_STEP = 0.005

# Sink swept about vcm with its second stage off
SINK_SPAN = 0.3

RESISTOR = " rhigh w=1u l=169u"
ZERO_RESISTOR = " rhigh w=0.5u l=45u"
LEAD_CAP = " cap_cmim w=18.2u l=18.2u"


class DeckError(Exception):
    pass


# Bench copies of the cells, written into the deck text and never into the product

def subcircuit(text, name):
    """The lines of one subcircuit of a netlist, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise DeckError("the netlist holds %d subcircuits named %s" % (len(starts), name))
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]:end + 1]
    raise DeckError("subcircuit %s has no .ends" % name)


def _renamed(lines, name, pins=""):
    head = lines[0].split()
    return [" ".join([head[0], name] + head[2:]) + pins] + lines[1:-1] + [".ends " + name]


def _length(field):
    """Microns of an l= field, with the SPICE scale suffixes the netlists use."""
    value = field.split("=", 1)[1].lower()
    for suffix, scale in (("meg", 1e12), ("m", 1e3), ("u", 1.0), ("n", 1e-3)):
        if value.endswith(suffix):
            return float(value[:-len(suffix)]) * scale
    return float(value) * 1e6


def divided_bias(netlist, divider, name):
    """The bias cell renamed, with the rhigh path from vdd to degen (the constant-gm resistor,
    one device on the schematic and its segments once extracted) made divider times longer."""
    lines = subcircuit(netlist, "bias")
    segments = {}
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 4 and fields[4] == "rhigh" and "w=0.5u" in fields:
            segments[k] = (fields[1], fields[2])
    path, node, used = [], "vdd", set()
    while node != "degen":
        step = [k for k, ends in segments.items() if node in ends and k not in used]
        if len(step) != 1:
            raise DeckError("the bias cell's constant-gm resistor is no single rhigh path from vdd to degen")
        used.add(step[0])
        path.append(step[0])
        a, b = segments[step[0]]
        node = b if a == node else a
    for k in path:
        fields = lines[k].split()
        index = next(i for i, field in enumerate(fields) if field.startswith("l="))
        fields[index] = "l=%gu" % (_length(fields[index]) * divider)
        lines[k] = " ".join(fields)
    return "\n".join(_renamed(lines, name)) + "\n"


def probed_amplifier(netlist):
    """The amplifier renamed ota_probe, with its first stage's output y as a seventh pin."""
    lines = subcircuit(netlist, "ota")
    if not any("y" in line.split()[1:5] for line in lines[1:-1] if line[:1].lower() == "x"):
        raise DeckError("the amplifier has no node y")
    return "\n".join(_renamed(lines, "ota_probe", " y")) + "\n"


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
    """Operating points and AC runs of the parts that do not move with the bias."""
    body = _head("Model fit: resistors, output range, trim arrays and summing-node loads", env)
    body += """
* Bias cell and its vcm, buffered for the fixtures
xbias vcm vbn vgn vgp vdd 0 bias
ecm cm 0 vcm 0 1

* One core resistor, 0.1 V either side of vcm
vrtop rtop cm {overdrive}
vrbottom rbottom cm {minus_overdrive}
vrsense rtop rsense 0
{resistor}

* The amplifier's nulling resistor, 0.1 V about vcm
vztop ztop cm {overdrive}
vzsense ztop zsense 0
xzero zsense cm 0{zero}

* Output range, unloaded, input overdriven each way
vhigh_in high_in cm {overdrive}
xhigh high_in cm high_out vbn vdd 0 ota
vlow_in low_in cm {minus_overdrive}
xlow low_in cm low_out vbn vdd 0 ota

* Output held at vcm, input overdriven upward
vsource_in source_in cm {overdrive}
xsource source_in cm source_out vbn vdd 0 ota
vsource_out source_out cm 0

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
let r_zero_ohm = {overdrive}/i(vzsense)
let v_out_high_v = v(high_out)
let v_out_low_v = v(low_out)
let i_source_ua = 1e6*i(vsource_out)
echo "vcm_v = $&vcm_v"
echo "r_ohm = $&r_ohm"
echo "r_zero_ohm = $&r_zero_ohm"
echo "v_out_high_v = $&v_out_high_v"
echo "v_out_low_v = $&v_out_low_v"
echo "i_source_ua = $&i_source_ua"
ac dec 1 {gain_hz} {gbw_hz}
let sum_ota = -imag(i(vsum_in))
let sum_clamp = -imag(i(vload_sum))
let sum_low = -imag(i(vtrim_low_sum))
let sum_high = -imag(i(vtrim_high_sum))
let cap_low = imag(i(vcap_low_sum))
let cap_high = imag(i(vcap_high_sum))
let lead = imag(i(vlead_bottom))
wrdata model_ac.txt sum_ota sum_clamp sum_low sum_high cap_low cap_high lead
.endc
.end
""".format(overdrive=OVERDRIVE, minus_overdrive=-OVERDRIVE,
           resistor=_resistor("rtest", "rsense", "rbottom"), zero=ZERO_RESISTOR,
           drivers_low=_drivers("low", "0"), drivers_high=_drivers("high", "{vdd}"),
           array_low=_array("cap_low", "cap_low_out", "cap_low_sum", "low"),
           array_high=_array("cap_high", "cap_high_out", "cap_high_sum", "high"),
           trim_low=_array("trim_low", "trim_low_out", "trim_low_sum", "low"),
           trim_high=_array("trim_high", "trim_high_out", "trim_high_sum", "high"),
           lead=LEAD_CAP, gain_hz=GAIN_HZ, gbw_hz=GBW_HZ)
    return body


def _copies(env, bias):
    """The probed amplifier, and the divided bias cell when the run asks for it."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    text = "\n* Bench copies of the extracted cells\n" + probed_amplifier(netlist)
    if bias != "bias":
        text += divided_bias(netlist, DIVIDER, bias)
    return text


def scale_deck(env, bias, suffix):
    """The amplifier's and the clamp's operating points, sweeps and AC runs on one bias cell."""
    body = _head("Model fit: amplifier and clamp on %s" % bias, env)
    body += _copies(env, bias)
    body += """
* Bias cell and its vcm, buffered for the fixtures
xbias vcm vbn vgn vgp vdd 0 {bias}
ecm cm 0 vcm 0 1

* Sink, output held at vcm and input overdriven downward
vsink_in sink_in cm {minus_overdrive}
xsink sink_in cm sink_out vbn vdd 0 ota
vsink_out sink_out cm 0

* Clamp, gates from the bias cell, sum held at vcm and out swept
vclamp_out clamp_out cm 0
vclamp_sum clamp_sum cm 0
xclamp clamp_out clamp_sum vgn vgp vdd 0 clamp

* Second stage, its gate y held and swept with the output at vcm
xsecond cm cm second_out vbn vdd 0 second_y ota_probe
vsecond_out second_out cm 0
vsecond_y second_y 0 0

* Open loop in operation, with its own bias. The DC loop closes through
* 1 Gohm and 1 F, and the output carries one core resistor to vcm.
xbias_gain gain_vcm gain_vbn gain_vgn gain_vgp vdd 0 {bias}
egain_cm gain_cm 0 gain_vcm 0 1
vgain gain_in gain_cm dc 0 ac 1
xgain gain_in gain_fb gain_out gain_vbn vdd 0 ota
rgain gain_out gain_fb 1g
cgain gain_fb 0 1
{gain_load}

* Node y at rest, driven by a current with the output on 1 F through a sense
* source, and each with its own bias: the output's own capacitance is read
* the same way with y on 1 F.
xbias_y y_vcm y_vbn y_vgn y_vgp vdd 0 {bias}
ey_cm y_cm 0 y_vcm 0 1
xy y_cm y_fb y_out y_vbn vdd 0 y_node ota_probe
ry y_out y_fb 1g
cy_fb y_fb 0 1
vy_out y_out y_out_cap 0
cy_out y_out_cap 0 1
iy 0 y_node dc 0 ac 1
xbias_o o_vcm o_vbn o_vgn o_vgp vdd 0 {bias}
eo_cm o_cm 0 o_vcm 0 1
xo o_cm o_fb o_out o_vbn vdd 0 o_y ota_probe
ro o_out o_fb 1g
co_fb o_fb 0 1
co_y o_y 0 1
io 0 o_out dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
op
let vcm_v = v(vcm)
let i_sink_ua = -1e6*i(vsink_out)
let tap_neg_v = v(xbias.knee_n)
let tap_pos_v = v(xbias.knee_p)
echo "vcm_v = $&vcm_v"
echo "i_sink_ua = $&i_sink_ua"
echo "tap_neg_v = $&tap_neg_v"
echo "tap_pos_v = $&tap_pos_v"
dc vclamp_out -0.5 0.5 0.002
let iclamp = i(vclamp_sum)
wrdata model_clamp{suffix}.txt iclamp
dc vsink_out -{sink_span} {sink_span} 0.01
let isink = -i(vsink_out)
wrdata model_sink{suffix}.txt isink
dc vsecond_y 0 {vdd} {y_step}
let isecond = i(vsecond_out)
let iy = -i(vsecond_y)
wrdata model_second{suffix}.txt isecond iy
ac dec 1 {gain_hz} {gbw_hz}
let gain_re = real(v(gain_out))
let gain_im = imag(v(gain_out))
wrdata model_gain{suffix}.txt gain_re gain_im
ac dec 1 {gain_hz} {gbw_hz}
let y_re = real(1/v(y_node))
let y_im = imag(1/v(y_node))
let miller = imag(i(vy_out)/v(y_node))
let out_im = imag(1/v(o_out))
wrdata model_nodes{suffix}.txt y_re y_im miller out_im
.endc
.end
""".format(bias=bias, suffix=suffix, minus_overdrive=-OVERDRIVE, sink_span=SINK_SPAN, y_step=Y_STEP,
           vdd=float(env["SIGNOFF_VDD"]),
           gain_load=_resistor("rgain", "gain_out", "gain_cm"), gain_hz=GAIN_HZ, gbw_hz=GBW_HZ)
    return body


def _steps(sign):
    half = sign * SLEW_STEP / 2
    return "pwl(0 0 %g 0 %g %g %g %g %g %g)" % (SLEW_DOWN, SLEW_DOWN + SLEW_EDGE, -half, SLEW_UP, -half,
                                                  SLEW_UP + SLEW_EDGE, half)


def slew_deck(env, bias, suffix):
    """The open loop with 0.1 pF, stepped differentially about vcm to its lower rail and back."""
    body = _head("Model fit: slew rate and first-stage range of the open loop on %s" % bias, env)
    body += _copies(env, bias)
    body += """
xbias vcm vbn vgn vgp vdd 0 {bias}
ecm cm 0 vcm 0 1

* The DC loop through 1 Gohm and 1 uF holds the output at vcm before the steps
vplus plus cm {plus}
vminus minus fb {minus}
xopen plus minus out vbn vdd 0 y ota_probe
ropen out fb 1g
copen fb 0 1u
cout out 0 {load}

.control
set wr_vecnames
set wr_singlescale
save out y vcm
tran 2n {stop} 0 5n
wrdata model_slew{suffix}.txt v(out) v(y) v(vcm)
.endc
.end
""".format(bias=bias, suffix=suffix, plus=_steps(1), minus=_steps(-1), load=SLEW_LOAD, stop=SLEW_STOP)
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
