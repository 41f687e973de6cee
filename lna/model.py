import functools
import math
import operator
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf
from skrf.constants import K_BOLTZMANN
from skrf.network import a2s

from lna import blocks, measure
from lna.blocks import CENTRE, NetlistError
from lna.measure import Z0, MeasureError


class ModelError(ValueError):
    pass


# one-ports with their open-circuit noise voltage (V^2/Hz)

@dataclass
class OnePort:
    z: np.ndarray
    noise: np.ndarray


def thermal(z, temperature):
    z = np.asarray(z, dtype=complex)
    return OnePort(z, 4 * K_BOLTZMANN * temperature * z.real)


def noiseless(z):
    z = np.asarray(z, dtype=complex)
    return OnePort(z, np.zeros(z.shape))


def series(*parts):
    return OnePort(sum(p.z for p in parts), sum(p.noise for p in parts))


def parallel(*parts):
    y = sum(1 / p.z for p in parts)
    current = sum(p.noise / abs(p.z) ** 2 for p in parts)
    return OnePort(1 / y, current / abs(y) ** 2)


# two-ports as skrf networks: s-parameters on the sweep, and the chain noise
# correlation matrix (Hillbrand and Russer, one-sided, in V^2/Hz, V A/Hz and
# A^2/Hz) at the noise points, which skrf carries through the ** cascade.
# skrf joins noise only between networks with the same noise points, so every
# element carries its noise at the stages' noise points

class Sweep:
    def __init__(self, freq, noise_freq):
        self.freq = np.asarray(freq, dtype=float)
        self.noise_freq = np.asarray(noise_freq, dtype=float)
        self.noise_index = on_grid(self.freq, self.noise_freq)
        self.frequency = rf.Frequency.from_f(self.freq, unit="hz")
        self.noise_frequency = rf.Frequency.from_f(self.noise_freq, unit="hz")

    def network(self, s, noise=None):
        network = rf.Network(frequency=self.frequency, s=s, z0=Z0)
        if noise is not None:
            network.noise = noise
            network.noise_freq = self.noise_frequency
        return network

    def element(self, abcd, noise):
        return self.network(a2s(abcd, Z0), noise)


def same_points(first, second):
    first, second = np.asarray(first), np.asarray(second)
    return first.shape == second.shape and np.allclose(first, second, rtol=1e-9)


def on_grid(freq, points):
    index = []
    for f in points:
        match = np.flatnonzero(np.isclose(freq, f, rtol=1e-9))
        if len(match) != 1:
            raise ModelError(f"noise point {f:g} Hz is not on the sweep")
        index.append(int(match[0]))
    return np.array(index, dtype=int)


def identity(count):
    return np.tile(np.eye(2, dtype=complex), (count, 1, 1))


def series_element(part, sweep):
    abcd = identity(len(part.z))
    abcd[:, 0, 1] = part.z
    noise = np.zeros((len(sweep.noise_index), 2, 2), dtype=complex)
    noise[:, 0, 0] = part.noise[sweep.noise_index]
    return sweep.element(abcd, noise)


def shunt_element(part, sweep):
    abcd = identity(len(part.z))
    abcd[:, 1, 0] = 1 / part.z
    noise = np.zeros((len(sweep.noise_index), 2, 2), dtype=complex)
    noise[:, 1, 1] = (part.noise / abs(part.z) ** 2)[sweep.noise_index]
    return sweep.element(abcd, noise)


def cascade(*stages):
    return functools.reduce(operator.pow, stages)


def noise_factor(network, zs):
    """F at the network's noise points, fed from a source impedance zs."""
    at_noise = network.copy_subset(on_grid(network.f, network.noise_freq.f))
    return at_noise.nf(zs)


def optimum_reflection(yopt):
    return (1 - Z0 * yopt) / (1 + Z0 * yopt)


def fit_noise(ys, factor, tolerance=0.01):
    """Fmin, Rn and Yopt from noise factors at source admittances ys.

    F Gs is linear in four combinations of the noise parameters (Lane's
    method), so the fit is a weighted linear least-squares problem.
    """
    ys = np.asarray(ys, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    if ys.shape != factor.shape or ys.ndim != 1:
        raise ModelError("source admittances and noise factors do not pair up")
    if len(ys) < 4:
        raise ModelError(f"{len(ys)} source impedances, the fit needs four or more")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(factor))):
        raise ModelError("NaN or infinite noise data")
    if np.any(ys.real <= 0) or np.any(factor < 1):
        raise ModelError("a source conductance is not positive or a noise factor is under 1")

    gs, bs = ys.real, ys.imag
    rows = np.stack([gs, abs(ys) ** 2, -2 * bs, np.ones_like(gs)], axis=1)
    weight = 1 / (factor * gs)
    solution, _, rank, _ = np.linalg.lstsq(rows * weight[:, None], factor * gs * weight,
                                           rcond=None)
    if rank < 4:
        raise ModelError("source impedances do not span the four noise parameters")
    a, rn, c, d = solution
    if rn <= 0:
        raise ModelError(f"fitted Rn of {rn:g} ohm is not positive")
    bopt = c / rn
    gopt_squared = d / rn - bopt ** 2
    if gopt_squared <= 0:
        raise ModelError("fitted Gopt is not real")
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    yopt = complex(gopt, bopt)

    fitted = fmin + rn / gs * abs(ys - yopt) ** 2
    error = float(np.max(abs(fitted / factor - 1)))
    if fmin < 1 or error > tolerance:
        raise ModelError(f"noise fit misses by {100 * error:.2f}%, Fmin {fmin:.4f}")
    return fmin, rn, yopt


# passives from the netlist

def check_shape(subckt, expected):
    found = {name: element.nodes for name, element in subckt.elements.items()}
    if found != expected:
        raise NetlistError(f"{subckt.name} holds {found}, the model expects {expected}")


class Network:
    """The elements of one network subcircuit, each used exactly once."""

    def __init__(self, design, name, kit, sweep, temperature):
        self.design = design
        self.subckt = design.subckts[name]
        self.kit = kit
        self.sweep = sweep
        self.omega = 2 * np.pi * sweep.freq
        self.temperature = temperature
        self.used = set()

    def take(self, name, model, nodes):
        element = self.subckt.elements.get(name)
        if element is None:
            raise NetlistError(f"{self.subckt.name} has no {name}")
        if element.model != model or element.nodes != tuple(nodes):
            raise NetlistError(f"{self.subckt.name}: {name} is {element.model} on "
                               f"{element.nodes}, expected {model} on {tuple(nodes)}")
        if name in self.used:
            raise NetlistError(f"{self.subckt.name}: {name} is used twice")
        self.used.add(name)
        definition = self.design.subckts[model] if model in self.design.subckts else None
        if definition is None:
            return element, {k: blocks.parse_number(v) for k, v in element.params.items()}
        return element, blocks.element_values(definition, element.params)

    def inductor(self, name, nodes):
        element, values = self.take(name, "ind_q", nodes)
        check_shape(self.design.subckts["ind_q"], {"l1": ("a", "m"), "r1": ("m", "b")})
        return thermal(1j * self.omega * values["l1"] + values["r1"], self.temperature)

    def capacitor(self, name, nodes):
        element, values = self.take(name, "mim_q", nodes)
        check_shape(self.design.subckts["mim_q"], {"xc": ("a", "m"), "r1": ("m", "b")})
        if self.design.subckts["mim_q"].elements["xc"].model != "cap_cmim":
            raise NetlistError("mim_q does not hold a cap_cmim")
        device = values["xc"]
        return thermal(self.device("cap_cmim", device) + values["r1"], self.temperature)

    def resistor(self, name, nodes):
        element, values = self.take(name, "rppd", nodes)
        return thermal(self.device("rppd", values), self.temperature)

    def device(self, model, params):
        key = (model, params["w"], params["l"])
        if key not in self.kit:
            raise ModelError(f"{model} w={params['w']:g} l={params['l']:g} was not simulated")
        return self.kit[key]

    def line(self, name, nodes):
        element, values = self.take(name, "line", nodes)
        check_shape(self.design.subckts["line"], {
            "c1": ("a", "gnd"), "l1": ("a", "m"), "r1": ("m", "b"), "c2": ("b", "gnd")})
        return cascade(
            shunt_element(noiseless(1 / (1j * self.omega * values["c1"])), self.sweep),
            series_element(thermal(1j * self.omega * values["l1"] + values["r1"],
                                   self.temperature), self.sweep),
            shunt_element(noiseless(1 / (1j * self.omega * values["c2"])), self.sweep))

    def finish(self):
        left = set(self.subckt.elements) - self.used
        if left:
            raise NetlistError(f"{self.subckt.name}: {', '.join(sorted(left))} not in the model")


def check_top(design):
    """The networks join the core as the cascade assumes."""
    expected = {
        "lna_imn": {"rfin": "rfin", "base": design.core_node("in1"), "gnd": "gnd"},
        "lna_ismn": {"a": design.core_node("a"), "in2": design.core_node("in2"),
                     "w": design.core_node("w"), "vcc": "vcc", "gnd": "gnd"},
        "lna_omn": {"b": design.core_node("b"), "rfout": "rfout", "vcc": "vcc", "gnd": "gnd"},
        "lna_supply": {"vcc": "vcc", "gnd": "gnd"},
    }
    for cell, ports in expected.items():
        subckt = design.subckts[cell]
        joined = dict(zip(subckt.ports, design.instance_of(cell).nodes))
        if joined != ports:
            raise NetlistError(f"{cell} joins {joined}, the model expects {ports}")


# active blocks

def stage_twoport(s, noise, sweep):
    """A stage with the noise parameters fitted at each noise point."""
    if not same_points(noise["freq"], sweep.noise_freq):
        raise ModelError("the stages' noise was simulated at different points")
    fitted = [fit_noise(1 / z, f) for z, f in zip(noise["impedance"], noise["factor"])]
    fmin, rn, yopt = (np.array(values) for values in zip(*fitted))
    network = sweep.network(s)
    network.set_noise_a(sweep.noise_frequency, 10 * np.log10(fmin), optimum_reflection(yopt), rn)
    return network


def on_sweep(freq, points, values):
    out = np.full(len(freq), np.nan)
    out[on_grid(freq, points)] = values
    return out


# wake-up

CURRENT_SETTLING = math.log(1 / 0.03)
BASE_SETTLING = 6.3

# the devices' electrical step is over within 50 ps, so the thermal tail is read from 0.5 ns on
THERMAL_SETTLED = 0.5e-9
FINAL_WINDOW = 10e-9


def crossing(time, value, fraction):
    """First time a step response passes fraction of its swing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    swing = value[-1] - value[0]
    if abs(swing) < 1e-6:
        raise ModelError("the step response does not move")
    progress = (value - value[0]) / swing
    after = np.flatnonzero(progress >= fraction)
    if len(after) == 0 or after[0] == 0:
        raise ModelError(f"the step response never crosses {fraction:g} of its swing")
    i = after[0]
    share = (fraction - progress[i - 1]) / (progress[i] - progress[i - 1])
    return float(time[i - 1] + share * (time[i] - time[i - 1]))


def time_constant(time, value):
    """First-order time constant from the 10% to 90% rise of a step response."""
    return (crossing(time, value, 0.9) - crossing(time, value, 0.1)) / math.log(9)


def tail_time_constant(time, value, start, window, tolerance=0.05):
    """Time constant of the slow first-order tail of a step response, from start on.

    The final value is the mean over the last window of the record. A straight line is
    fitted to the log of the distance from it while that distance falls from 50% to 5%
    of its value at start, which leaves out both the fast start and the numerical floor.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise ModelError("the tail's time does not run forward beside its values")
    if not np.all(np.isfinite(value)):
        raise ModelError("NaN or infinite value in the tail")
    end = float(time[-1])
    if start < time[0] or end - window <= start:
        raise ModelError(f"the record ({time[0]:g} to {end:g} s) holds no tail from {start:g} s "
                         f"and a final window of {window:g} s")
    final = measure.time_average(time, value, end - window, end)
    begin = float(np.interp(start, time, value)) - final
    if not abs(begin) > 1e-3 * np.max(np.abs(value)):
        raise ModelError("the tail does not move")

    after = time >= start
    remaining = (value[after] - final) / begin
    below_half = np.flatnonzero(remaining <= 0.5)
    below_floor = np.flatnonzero(remaining < 0.05)
    if len(below_half) == 0 or len(below_floor) == 0:
        raise ModelError("the tail does not fall to 5% of its swing")
    first, last = below_half[0], below_floor[0]
    if last - first < 5:
        raise ModelError(f"the tail holds {max(last - first, 0)} points from 50% to 5%, "
                         "the fit needs five")
    t, logarithm = time[after][first:last], np.log(remaining[first:last])
    slope, intercept = np.polyfit(t, logarithm, 1)
    if not slope < 0:
        raise ModelError("the tail does not decay")
    misfit = float(np.max(np.abs(logarithm - (slope * t + intercept))))
    if misfit > tolerance:
        raise ModelError(f"the tail departs {100 * misfit:.1f}% from one exponential")
    tau = -1 / slope
    if end - window - start < 8 * tau:
        raise ModelError(f"the record ends {(end - start) * 1e9:.1f} ns after the tail starts, "
                         f"too soon for a {tau * 1e9:.2f} ns pole")
    return float(tau)


def thermal_time_constant(response):
    """The slower thermal pole of the stage devices, read from their base-emitter voltage."""
    if not response["vbe"]:
        raise ModelError("no stage device in the thermal response")
    start = response["edge"] + THERMAL_SETTLED
    return max(tail_time_constant(response["time"], vbe, start, FINAL_WINDOW)
               for vbe in response["vbe"].values())


def wakeup_margin(estimate, transistor):
    """Estimate less the slower band state of the transistor wake-up."""
    if not transistor:
        raise ModelError("no transistor wake-up to compare")
    return estimate - max(transistor.values())


def wakeup_estimate(step, thermal):
    """Enable delay, the slowest bias pole settled on a base voltage, and the thermal pole.

    The poles follow one another, so their settling times are added. This is
    not a bound on the transistor figure: wakeup_margin_ns says how far above
    it the estimate lies, and it can be negative.
    """
    time = step["time"]
    delay = crossing(time, step["enable"], 0.5) - step["edge"]
    bias = max(time_constant(time, value) for value in step["bias"].values())
    total = delay + BASE_SETTLING * bias + CURRENT_SETTLING * thermal
    return delay, bias, total


# the amplifier

# switch at the limits it is sized for: ron when on, c_off behind r_off when off
SWITCH_RON = 12.0
SWITCH_ROFF = 12.0
SWITCH_COFF = 20e-15
PEAK_BAND = (110e9, 170e9)

def sections(design, data, state, temperature, limit_switch=False):
    """The amplifier's two-ports from input to output."""
    freq = data["stages"][state]["freq"]
    kit_freq, kit = data["passives"]
    if not same_points(kit_freq, freq):
        raise ModelError("kit devices and stages were simulated on different sweeps")
    sweep = Sweep(freq, data["noise"]["stage1"]["freq"])
    omega = 2 * np.pi * freq
    check_top(design)
    loads = design.wire_loads()

    def wire(node):
        if node not in loads:
            return series_element(noiseless(np.zeros(len(freq))), sweep)
        return shunt_element(noiseless(1 / (1j * omega * loads[node])), sweep)

    def network(name):
        return Network(design, name, kit, sweep, temperature)

    supply = network("lna_supply")
    vcc = parallel(supply.capacitor("xcdec", ("vcc", "gnd")),
                   series(supply.resistor("xrdamp", ("vcc", "nd", "gnd")),
                          supply.capacitor("xcdamp", ("nd", "gnd"))))
    supply.finish()

    imn = network("lna_imn")
    input_network = cascade(
        shunt_element(series(imn.resistor("xrdc", ("rfin", "n3", "gnd")),
                             imn.inductor("xldc", ("n3", "gnd"))), sweep),
        series_element(imn.capacitor("xcin", ("rfin", "n1")), sweep),
        imn.line("xl1", ("n1", "base", "gnd")),
        shunt_element(series(imn.inductor("xl2", ("base", "n2")),
                             imn.capacitor("xcg", ("n2", "gnd"))), sweep))
    imn.finish()

    ismn = network("lna_ismn")
    stub = series(ismn.inductor("xl6", ("a", "vstub")),
                  parallel(ismn.capacitor("xcstub", ("vstub", "gnd")),
                           series(ismn.resistor("xrstub", ("vstub", "vcc", "gnd")), vcc)))
    switch_node = design.core_node("w")
    switch_noise = data["switch"][state]
    if not same_points(switch_noise["freq"], sweep.noise_freq):
        raise ModelError("the switch and the stages' noise were simulated at different points")
    switch = OnePort(data["stages"][state]["switch"],
                     on_sweep(freq, switch_noise["freq"], switch_noise["voltage2"]))
    if limit_switch:
        switch = thermal(SWITCH_RON if state == "high"
                         else SWITCH_ROFF + 1 / (1j * omega * SWITCH_COFF), temperature)
    ground = [ismn.inductor("xl11", ("w", "gnd")), switch]
    if switch_node in loads:
        ground.append(noiseless(1 / (1j * omega * loads[switch_node])))
    band = series(ismn.capacitor("xcsb", ("a", "n2")),
                  ismn.inductor("xlsw", ("n2", "w")),
                  parallel(*ground))
    interstage = cascade(
        shunt_element(stub, sweep),
        shunt_element(band, sweep),
        series_element(ismn.capacitor("xcis", ("a", "n1")), sweep),
        ismn.line("xl5", ("n1", "in2", "gnd")),
        shunt_element(series(ismn.inductor("xl9", ("in2", "n3")),
                             ismn.capacitor("xc9", ("n3", "gnd"))), sweep))
    ismn.finish()

    omn = network("lna_omn")
    output_network = cascade(
        shunt_element(series(omn.inductor("xl8", ("b", "vstub")),
                             parallel(omn.capacitor("xcstub", ("vstub", "gnd")),
                                      series(omn.resistor("xrstub", ("vstub", "vcc", "gnd")),
                                             vcc))), sweep),
        omn.line("xl7", ("b", "n1", "gnd")),
        series_element(omn.capacitor("xcout", ("n1", "rfout")), sweep))
    omn.finish()

    in1, out1, in2, out2, _ = blocks.rf_ports(design)
    stages = data["stages"][state]
    return [input_network, wire(in1),
            stage_twoport(stages["stage1"], data["noise"]["stage1"], sweep),
            wire(out1), interstage, wire(in2),
            stage_twoport(stages["stage2"], data["noise"]["stage2"], sweep),
            wire(out2), output_network]


def amplifier(design, data, state, temperature, limit_switch=False):
    return cascade(*sections(design, data, state, temperature, limit_switch))


# ledger: where the gain and the noise go

LEDGER = (("input", slice(0, 2)), ("stage1", slice(2, 3)), ("interstage", slice(3, 6)),
          ("stage2", slice(6, 7)), ("output", slice(7, 9)))


def available_gain(s, source):
    """Available gain of a two-port fed from a source reflection, and its output reflection."""
    out = s[1, 1] + s[0, 1] * s[1, 0] * source / (1 - s[0, 0] * source)
    gain = (abs(s[1, 0]) ** 2 * (1 - abs(source) ** 2)
            / (abs(1 - s[0, 0] * source) ** 2 * (1 - abs(out) ** 2)))
    return gain, out


def ledger(parts, frequency):
    """Each part's available gain from the chain before it, its noise factor from that source,
    and its share of the whole noise factor (Friis), at one noise point; then the loss of the
    output's mismatch to Z0 and the whole noise factor.

    parts: (name, network) in chain order, from a Z0 source into a Z0 load.
    """
    source, gain, total = 0j, 1.0, 0.0
    rows = []
    for name, network in parts:
        index, = on_grid(network.f, [frequency])
        point, = on_grid(network.noise_freq.f, [frequency])
        part_gain, out = available_gain(network.s[index], source)
        factor = float(np.real(noise_factor(network, Z0 * (1 + source) / (1 - source))[point]))
        share = factor if not rows else (factor - 1) / gain
        if not (np.isfinite(part_gain) and np.isfinite(factor)) or part_gain <= 0 or factor < 1:
            raise ModelError(f"{name}: available gain {part_gain:g}, noise factor {factor:g}")
        rows.append((name, float(part_gain), factor, share))
        gain *= part_gain
        total += share
        source = out
    return rows, 1 - abs(source) ** 2, total


def ledger_figures(sectioned, state, frequency):
    parts = [(name, cascade(*sectioned[where])) for name, where in LEDGER]
    rows, mismatch, total = ledger(parts, frequency)
    figures = {}
    for name, gain, _, share in rows:
        figures[f"ledger_{name}_ga_{state}_db"] = 10 * math.log10(gain)
        figures[f"ledger_{name}_noise_share_{state}"] = share
    figures[f"ledger_output_mismatch_{state}_db"] = 10 * math.log10(mismatch)
    figures[f"ledger_nf_{state}_db"] = 10 * math.log10(total)
    return figures


def noise_figure_db(network, frequency):
    index = np.flatnonzero(np.isclose(network.noise_freq.f, frequency, rtol=1e-9))
    if len(index) != 1:
        raise ModelError(f"no model noise at {frequency:g} Hz")
    factor = noise_factor(network, Z0)[index[0]]
    if not np.isfinite(factor) or factor < 1:
        raise ModelError(f"model noise factor at {frequency:g} Hz is {factor:g}")
    return 10 * math.log10(factor)


def peak(freq, s21):
    return measure.peak(freq, abs(s21), *PEAK_BAND)


def figures(design, data, temperature):
    """The printed figures, and the model of each band state."""
    values, models = {}, {}
    model_gain = {}
    for state, centre in CENTRE.items():
        sectioned = sections(design, data, state, temperature)
        whole = models[state] = cascade(*sectioned)
        values.update(ledger_figures(sectioned, state, centre))
        freq, s = whole.f, whole.s
        f_peak, _ = peak(freq, s[:, 1, 0])
        values[f"model_f_peak_{state}_ghz"] = f_peak / 1e9
        limit = amplifier(design, data, state, temperature, limit_switch=True)
        f_peak, _ = peak(limit.f, limit.s[:, 1, 0])
        values[f"limit_f_peak_{state}_ghz"] = f_peak / 1e9
        values[f"limit_s21_{state}_db"] = measure.db20(
            measure.magnitude_at(limit.f, limit.s[:, 1, 0], centre))
        model_gain[state] = measure.db20(measure.magnitude_at(freq, s[:, 1, 0], centre))
        values[f"model_s21_{state}_db"] = model_gain[state]
        values[f"model_s11_{state}_db"] = measure.db20(measure.magnitude_at(freq, s[:, 0, 0],
                                                                            centre))
        values[f"model_nf_{state}_db"] = noise_figure_db(whole, centre)

        lna = data["lna"][state]
        values[f"lna_s21_{state}_db"] = measure.db20(measure.magnitude_at(lna["freq"],
                                                                          lna["s21"], centre))
        values[f"lna_s11_{state}_db"] = measure.db20(measure.magnitude_at(lna["freq"],
                                                                          lna["s11"], centre))
        values[f"lna_nf_{state}_db"] = lna["nf_db"]
        values[f"gain_error_{state}_db"] = abs(model_gain[state] - values[f"lna_s21_{state}_db"])
        values[f"nf_error_{state}_db"] = values[f"model_nf_{state}_db"] - lna["nf_db"]
    values["gain_delta_db"] = abs(model_gain["low"] - model_gain["high"])
    return values, models


def write_touchstone(network, path, state, corner):
    """S-parameters on the sweep and noise parameters at the noise points, Touchstone 1.0."""
    if not network.noisy:
        raise ModelError(f"{path.name}: the model has no noise")
    network = network.copy()
    network.frequency.unit = "ghz"
    network.noise_freq.unit = "ghz"
    network.comments = (f" lna, {state} band state, {corner}\n"
                        " from the cascade model (lna.model) on the extracted core lna_core\n"
                        " noise parameters at the band centres, Rn normalised to 50 ohm")
    network.write_touchstone(str(path), skrf_comment=False)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        celsius = float(environment("SIGNOFF_TEMP"))
        temperature = celsius + 273.15
        corner_name = (f"corner {environment('SIGNOFF_CORNER')}, "
                       f"{float(environment('SIGNOFF_VDD')):g} V, {celsius:g} C")
        design = blocks.Design.read()
        (folder / ".spiceinit").write_text(blocks.spiceinit(header))
        corner = blocks.Corner(folder, header, netlist, design)

        # the transistor wake-up takes as long as the other runs together, so it runs
        # beside them and the model holds two cores for that time
        wakeup = blocks.start_lna_wakeup(corner)
        try:
            data = dict(passives=blocks.simulate_passives(corner),
                        stages=blocks.simulate_stages(corner),
                        noise=blocks.simulate_stage_noise(corner),
                        switch=blocks.simulate_switch_noise(corner),
                        lna=blocks.simulate_lna(corner))
            step = blocks.simulate_wakeup(corner)
            heating = blocks.simulate_thermal(corner, blocks.stage_currents(folder),
                                              blocks.stage_sizes(netlist))
            transistor = blocks.finish_lna_wakeup(wakeup)
        finally:
            blocks.stop(wakeup)
        values, models = figures(design, data, temperature)
        thermal = thermal_time_constant(heating)
        delay, bias, total = wakeup_estimate(step, thermal)
        values.update(wakeup_delay_ns=delay * 1e9, wakeup_bias_tau_ns=bias * 1e9,
                      wakeup_thermal_tau_ns=thermal * 1e9, wakeup_estimate_ns=total * 1e9)
        for state, settle in transistor.items():
            values[f"lna_wakeup_{state}_ns"] = settle * 1e9
        values["wakeup_margin_ns"] = wakeup_margin(total, transistor) * 1e9
        measure.checked(values)
        for state, network in models.items():
            write_touchstone(network, folder / f"lna_{state}.s2p", state, corner_name)
    except (ModelError, NetlistError, MeasureError) as error:
        print(f"lna.model: {error}", file=sys.stderr)
        return 1

    measure.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
