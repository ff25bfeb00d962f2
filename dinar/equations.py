# Amplifier equations: closed forms, and the channel as a small-signal network for the loop figures

import math

import numpy as np

from dinar.network import Network, NetworkError, boltzmann_t

F_SIGNAL = 1e6


class EquationError(Exception):
    pass


# Closed forms

def ideal_gain(cin, cp, c1, cn, c2):
    """Gain of the capacitive stage with an ideal OTA: the Cin divider times the noise gain."""
    return (1 + (c1 + cn) / c2) * cin / (cin + cp)


def feedback_factor(c1, cn, c2):
    return c2 / (c1 + c2 + cn)


def resistor_noise_at_gate(ohms, farads, temp_c, f=F_SIGNAL):
    """Input-referred density (V/rtHz) of a resistor whose noise current lands on a capacitance."""
    return math.sqrt(4 * boltzmann_t(temp_c) / ohms) / (2 * math.pi * f * farads)


def rf_noise(rf, c1, c2, temp_c, f=F_SIGNAL, cn=0.0):
    """Rf across C2, referred to the bus with an ideal OTA and Rf well above 1/(2 pi f C2).

    The negative gate is held, so Rf's noise current flows through C2 and appears at the
    output, where the gain 1 + (C1 + Cn)/C2 refers it back.
    """
    return resistor_noise_at_gate(rf, c1 + cn + c2, temp_c, f)


def rb_noise(rb, cin, temp_c, f=F_SIGNAL):
    """Rb on the positive gate, referred to the bus through Cin."""
    return resistor_noise_at_gate(rb, cin, temp_c, f)


def switch_noise(ohms, temp_c):
    return math.sqrt(4 * boltzmann_t(temp_c) * ohms)


def switch_ron_limit(rj_ohm, ratio=20.0):
    """The largest access-switch resistance allowed beside the diode."""
    return rj_ohm / ratio


def triode_ron(kp_w, w_um, vov):
    """On-resistance of a switch in deep triode: 1 / (kp W/L Vov), with kp_w the table's kp / L in A/V^2 per um."""
    if vov <= 0:
        raise EquationError(f"the switch is off: overdrive {vov:g} V")
    return 1.0 / (kp_w * w_um * vov)


def serial(own, shared=0.0):
    """Merged noise of N amplifiers from each one's own density squared, and the drop in dB.

    own are the amplifiers' own input-referred densities squared (V^2/Hz), shared what
    every amplifier sees alike. In serial mode the N transconductances add, so the own
    parts average down by N^2 while the shared part stays.
    """
    own = [float(value) for value in own]
    if not own or any(value < 0 for value in own) or shared < 0:
        raise EquationError("serial: need one or more non-negative densities")
    count = len(own)
    merged = sum(own) / count**2 + shared
    alone = sum(value + shared for value in own) / count
    if merged <= 0:
        raise EquationError("serial: no noise at all")
    return merged, 10 * math.log10(alone / merged)


def db(value):
    return 20 * math.log10(abs(value))


# The channel as a small-signal network

def _rb(network, top, bottom, ohms, segments, capacitance, temp_c):
    """Rb as a chain of segments, each segment's capacitance split over its two ends."""
    nodes = [top] + [f"rb{k}" for k in range(1, segments)] + [bottom]
    for k in range(segments):
        network.resistor(nodes[k], nodes[k + 1], ohms / segments, temp_c, "rb")
        network.capacitor(nodes[k], "0", capacitance / segments / 2)
        network.capacitor(nodes[k + 1], "0", capacitance / segments / 2)


def _bus(network, plan, temp_c):
    """The detector source through rj and the access switch into the far end of the bus ladder."""
    bus = plan["bus"]
    sections = bus["sections"]
    network.voltage_source("vin", "det")
    network.resistor("det", "pix", plan["rj_ohm"] + plan["rs_ohm"])
    network.capacitor("pix", "0", plan["c_pixel"])
    taps = ["bus"] + [f"tap{k}" for k in range(1, sections + 1)]
    network.resistor("pix", taps[-1], plan["r_switch"])
    for k in range(sections):
        network.resistor(taps[k], taps[k + 1], bus["r_ohm"] / sections)
        network.capacitor(taps[k], "0", bus["c_f"] / sections / 2)
        network.capacitor(taps[k + 1], "0", bus["c_f"] / sections / 2)
    if plan.get("rx_ohm"):
        # the row bias's Rx, with Cfilt a short at these frequencies
        network.resistor("bus", "0", plan["rx_ohm"])


def channel(plan, ops, temp_c, source="bus", loop=False, reset=False):
    """The amplifier of one channel.

    plan holds the passives in ohms and farads, ops the operating points of the pair
    (pair), mirror (load), second stage (stage2), sink, tail and their reference. source is "bus" for a
    source straight on the bus or "detector" for the diode model and the bus ladder.
    loop breaks the negative input's gm from its gate for the loop gain, and reset adds
    the rstn path from the negative gate to the output.
    """
    network = Network()
    if source == "bus":
        network.voltage_source("vin", "bus")
    elif source == "detector":
        _bus(network, plan, temp_c)
    else:
        raise EquationError(f"unknown source {source!r}")

    if plan.get("r_amux"):
        network.resistor("bus", "ain", plan["r_amux"], temp_c, "amux")
    else:
        network.resistor("bus", "ain", 1e-3)
    network.capacitor("ain", "p", plan["cin"])
    _rb(network, "p", "0", plan["rb"], plan["rb_segments"], plan["c_rb"], temp_c)
    network.capacitor("p", "0", plan.get("c_wire_p", 0.0))

    # OTA: pair into a PMOS mirror, PMOS second stage with an NMOS sink
    control = None
    if loop:
        network.voltage_source("vtest", "break")
        control = "break"
    network.mos("pair", "x", "p", "tail", ops["pair"])
    network.mos("pair", "m", "n", "tail", ops["pair"], control=control)
    network.mos("tail", "tail", "bias", "0", ops["tail"])
    network.mos("load", "m", "m", "0", ops["load"])
    network.mos("load", "x", "m", "0", ops["load"])
    network.mos("stage2", "o", "x", "0", ops["stage2"])
    network.mos("sink", "o", "bias", "0", ops["sink"])
    # the diode-connected reference that sets the tail and sink gates, fed from an ideal iref
    network.mos("reference", "bias", "bias", "0", ops["reference"])
    network.capacitor("o", "z", plan["cc"])
    network.resistor("z", "x", plan["rz"], temp_c, "rz")

    # feedback network and load
    network.capacitor("n", "0", plan["c1"])
    network.capacitor("o", "n", plan["c2"])
    network.resistor("o", "n", plan["rf"], temp_c, "rf")
    network.capacitor("o", "0", plan["cload"])
    if reset:
        network.resistor("o", "n", plan["r_reset"], temp_c, "reset")
    return network


def gain(plan, ops, temp_c, f=F_SIGNAL):
    """Bus to output, complex."""
    return channel(plan, ops, temp_c).transfer(f, "vin", "o")


def gain_db(plan, ops, temp_c, f=F_SIGNAL):
    return db(gain(plan, ops, temp_c, f))


def _grid(low, high, per_decade=10):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def _bisect(function, low, high, steps=30):
    """The frequency between low and high where function changes sign, on a log scale."""
    below = function(low) > 0
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == below:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def upper_edge(response, low=1e4, high=1e9):
    """The frequency above the peak of |response| where it has fallen 3 dB below the peak."""
    frequencies = _grid(low, high)
    magnitude = [abs(response(f)) for f in frequencies]
    peak = int(np.argmax(magnitude))
    edge = magnitude[peak] / math.sqrt(2)
    for k in range(peak + 1, len(frequencies)):
        if magnitude[k] < edge:
            return _bisect(lambda f: abs(response(f)) - edge, frequencies[k - 1], frequencies[k])
    raise EquationError(f"the response does not fall 3 dB below its peak by {high:g} Hz")


def margins(loop, low=1e3, high=1e10):
    """Phase margin and frequency at every point where |loop| falls through 1, lowest frequency first.

    The phase is unwrapped from the lowest frequency, where the loop gain of a working
    amplifier is positive, so a lag past 180 degrees reads as a negative margin.
    """
    frequencies = _grid(low, high)
    values = [loop(f) for f in frequencies]
    magnitude = np.abs(values)
    unwrapped = np.degrees(np.unwrap(np.angle(values)))
    found = []
    for k in range(1, len(frequencies)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            crossing = _bisect(lambda f: abs(loop(f)) - 1, frequencies[k - 1], frequencies[k])
            phase = math.degrees(np.angle(loop(crossing)))
            phase += 360 * round((unwrapped[k - 1] - phase) / 360)
            found.append((180 + phase, crossing))
    if not found:
        raise EquationError("the loop gain never falls through 1")
    return found


def bandwidth(plan, ops, temp_c, low=1e4, high=1e9):
    """Upper -3 dB frequency from the detector source, below the passband peak."""
    network = channel(plan, ops, temp_c, source="detector")
    return upper_edge(lambda f: network.transfer(f, "vin", "o"), low, high)


def loop_gain(plan, ops, temp_c, f, reset=False):
    network = channel(plan, ops, temp_c, loop=True, reset=reset)
    return -network.solve(f, drive={"vtest": 1.0})["n"]


def phase_margin(plan, ops, temp_c, reset=False, low=1e3, high=1e10):
    """The worst phase margin over the loop's unity crossings, and the highest crossing."""
    network = channel(plan, ops, temp_c, loop=True, reset=reset)
    return worst_margin(margins(lambda f: -network.solve(f, drive={"vtest": 1.0})["n"], low, high))


def worst_margin(found):
    """The smallest margin of a list of crossings, with the highest crossing frequency."""
    return min(margin for margin, _ in found), max(crossing for _, crossing in found)


def noise(plan, ops, temp_c, f=F_SIGNAL):
    """Input-referred density at the bus (V/rtHz), total and by contributor."""
    network = channel(plan, ops, temp_c)
    transfer = abs(network.transfer(f, "vin", "o"))
    groups = network.output_noise(f, "o")
    referred = {label: math.sqrt(value) / transfer for label, value in groups.items()}
    total = math.sqrt(sum(groups.values())) / transfer
    return float(total), {label: float(value) for label, value in referred.items()}


def supply(ops):
    """The amplifier's own current from vdda: its tail and second stage. The bias cell's share is on vdd."""
    return ops["tail"]["id_ua"] + ops["sink"]["id_ua"]


__all__ = [
    "EquationError", "NetworkError", "ideal_gain", "feedback_factor", "rf_noise", "rb_noise",
    "switch_noise", "switch_ron_limit", "triode_ron", "serial", "channel", "gain", "gain_db",
    "bandwidth", "loop_gain", "phase_margin", "noise", "supply",
]
