import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from skrf.network import a2s, s2a

from lna import blocks, measure
from lna.blocks import CENTRE, NetlistError
from lna.measure import BOLTZMANN, T0, Z0, MeasureError


class ModelError(ValueError):
    pass


# one-ports with their open-circuit noise voltage (V^2/Hz)

@dataclass
class OnePort:
    z: np.ndarray
    noise: np.ndarray


def thermal(z, temperature):
    z = np.asarray(z, dtype=complex)
    return OnePort(z, 4 * BOLTZMANN * temperature * z.real)


def noiseless(z):
    z = np.asarray(z, dtype=complex)
    return OnePort(z, np.zeros(z.shape))


def series(*parts):
    return OnePort(sum(p.z for p in parts), sum(p.noise for p in parts))


def parallel(*parts):
    y = sum(1 / p.z for p in parts)
    current = sum(p.noise / abs(p.z) ** 2 for p in parts)
    return OnePort(1 / y, current / abs(y) ** 2)


# two-ports as chain matrices with their chain noise correlation matrix
# (Hillbrand and Russer), one-sided, in V^2/Hz, V A/Hz and A^2/Hz

@dataclass
class TwoPort:
    abcd: np.ndarray
    noise: np.ndarray


def identity(count):
    return np.tile(np.eye(2, dtype=complex), (count, 1, 1))


def series_element(part):
    abcd = identity(len(part.z))
    abcd[:, 0, 1] = part.z
    noise = np.zeros_like(abcd)
    noise[:, 0, 0] = part.noise
    return TwoPort(abcd, noise)


def shunt_element(part):
    abcd = identity(len(part.z))
    abcd[:, 1, 0] = 1 / part.z
    noise = np.zeros_like(abcd)
    noise[:, 1, 1] = part.noise / abs(part.z) ** 2
    return TwoPort(abcd, noise)


def cascade(*stages):
    abcd, noise = stages[0].abcd, stages[0].noise
    for stage in stages[1:]:
        noise = noise + abcd @ stage.noise @ np.conj(np.swapaxes(abcd, 1, 2))
        abcd = abcd @ stage.abcd
    return TwoPort(abcd, noise)


def correlation(fmin, rn, yopt):
    """Chain correlation matrix of a two-port from its noise parameters."""
    cross = (fmin - 1) / 2 - rn * np.conj(yopt)
    return 4 * BOLTZMANN * T0 * np.array([[rn, cross], [np.conj(cross), rn * abs(yopt) ** 2]])


def noise_factor(noise, zs):
    """F of a chain correlation matrix fed from a source impedance zs."""
    zs = np.asarray(zs, dtype=complex)
    power = (noise[..., 0, 0] + 2 * np.real(np.conj(zs) * noise[..., 0, 1])
             + abs(zs) ** 2 * noise[..., 1, 1])
    return 1 + np.real(power) / (4 * BOLTZMANN * T0 * zs.real)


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

    def __init__(self, design, name, kit, freq, temperature):
        self.design = design
        self.subckt = design.subckts[name]
        self.kit = kit
        self.omega = 2 * np.pi * freq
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
            shunt_element(noiseless(1 / (1j * self.omega * values["c1"]))),
            series_element(thermal(1j * self.omega * values["l1"] + values["r1"],
                                   self.temperature)),
            shunt_element(noiseless(1 / (1j * self.omega * values["c2"]))))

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

def stage_twoport(s, noise):
    return TwoPort(s2a(s, Z0), noise)


def stage_noise(data, freq):
    """Chain correlation of a stage on freq, NaN where no noise was simulated."""
    noise = np.full((len(freq), 2, 2), np.nan, dtype=complex)
    for index, f in enumerate(data["freq"]):
        match = np.flatnonzero(np.isclose(freq, f, rtol=1e-9))
        if len(match) != 1:
            raise ModelError(f"noise point {f:g} Hz is not on the sweep")
        fmin, rn, yopt = fit_noise(1 / data["impedance"][index], data["factor"][index])
        noise[match[0]] = correlation(fmin, rn, yopt)
    return noise


def on_sweep(freq, points, values):
    out = np.full(len(freq), np.nan)
    for f, value in zip(points, values):
        match = np.flatnonzero(np.isclose(freq, f, rtol=1e-9))
        if len(match) != 1:
            raise ModelError(f"noise point {f:g} Hz is not on the sweep")
        out[match[0]] = value
    return out


# wake-up

THERMAL_TIME_CONSTANT = 5e-9
CURRENT_SETTLING = math.log(1 / 0.03)
BASE_SETTLING = 6.3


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


def wakeup_margin(estimate, transistor):
    """Estimate less the slower band state of the transistor wake-up."""
    if not transistor:
        raise ModelError("no transistor wake-up to compare")
    return estimate - max(transistor.values())


def wakeup_estimate(step):
    """Enable delay, the slowest bias pole settled on a base voltage, and the thermal pole.

    The poles follow one another, so their settling times are added, which
    bounds the transistor figure from above.
    """
    time = step["time"]
    delay = crossing(time, step["enable"], 0.5) - step["edge"]
    bias = max(time_constant(time, value) for value in step["bias"].values())
    total = delay + BASE_SETTLING * bias + CURRENT_SETTLING * THERMAL_TIME_CONSTANT
    return delay, bias, total


# the amplifier

# switch at the limits it is sized for: ron when on, c_off behind r_off when off
SWITCH_RON = 12.0
SWITCH_ROFF = 12.0
SWITCH_COFF = 20e-15
PEAK_BAND = (110e9, 170e9)

def amplifier(design, data, state, temperature, limit_switch=False):
    freq = data["stages"][state]["freq"]
    kit_freq, kit = data["passives"]
    if not np.allclose(kit_freq, freq, rtol=1e-9):
        raise ModelError("kit devices and stages were simulated on different sweeps")
    omega = 2 * np.pi * freq
    check_top(design)
    loads = design.wire_loads()

    def wire(node):
        if node not in loads:
            return TwoPort(identity(len(freq)), np.zeros((len(freq), 2, 2), dtype=complex))
        return shunt_element(noiseless(1 / (1j * omega * loads[node])))

    def network(name):
        return Network(design, name, kit, freq, temperature)

    supply = network("lna_supply")
    vcc = parallel(supply.capacitor("xcdec", ("vcc", "gnd")),
                   series(supply.resistor("xrdamp", ("vcc", "nd", "gnd")),
                          supply.capacitor("xcdamp", ("nd", "gnd"))))
    supply.finish()

    imn = network("lna_imn")
    input_network = cascade(
        series_element(imn.capacitor("xcin", ("rfin", "n1"))),
        imn.line("xl1", ("n1", "base", "gnd")),
        shunt_element(series(imn.inductor("xl2", ("base", "n2")),
                             imn.capacitor("xcg", ("n2", "gnd")))))
    imn.finish()

    ismn = network("lna_ismn")
    stub = series(ismn.inductor("xl6", ("a", "vstub")),
                  parallel(ismn.capacitor("xcstub", ("vstub", "gnd")),
                           series(ismn.resistor("xrstub", ("vstub", "vcc", "gnd")), vcc)))
    switch_node = design.core_node("w")
    switch = OnePort(data["stages"][state]["switch"],
                     on_sweep(freq, data["switch"][state]["freq"],
                              data["switch"][state]["voltage2"]))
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
        shunt_element(stub),
        shunt_element(band),
        series_element(ismn.capacitor("xcis", ("a", "n1"))),
        ismn.line("xl5", ("n1", "in2", "gnd")))
    ismn.finish()

    omn = network("lna_omn")
    output_network = cascade(
        shunt_element(series(omn.inductor("xl8", ("b", "vstub")),
                             parallel(omn.capacitor("xcstub", ("vstub", "gnd")),
                                      series(omn.resistor("xrstub", ("vstub", "vcc", "gnd")),
                                             vcc)))),
        omn.line("xl7", ("b", "n1", "gnd")),
        series_element(omn.capacitor("xcout", ("n1", "rfout"))))
    omn.finish()

    in1, out1, in2, out2, _ = blocks.rf_ports(design)
    stages = data["stages"][state]
    whole = cascade(
        input_network, wire(in1),
        stage_twoport(stages["stage1"], stage_noise(data["noise"]["stage1"], freq)),
        wire(out1), interstage, wire(in2),
        stage_twoport(stages["stage2"], stage_noise(data["noise"]["stage2"], freq)),
        wire(out2), output_network)
    return freq, a2s(whole.abcd, Z0), noise_factor(whole.noise, Z0)


def peak(freq, s21):
    return measure.peak(freq, abs(s21), *PEAK_BAND)


def figures(design, data, temperature):
    values = {}
    model_gain = {}
    for state, centre in CENTRE.items():
        freq, s, factor = amplifier(design, data, state, temperature)
        f_peak, _ = peak(freq, s[:, 1, 0])
        values[f"model_f_peak_{state}_ghz"] = f_peak / 1e9
        limit_freq, limit_s, _ = amplifier(design, data, state, temperature, limit_switch=True)
        f_peak, _ = peak(limit_freq, limit_s[:, 1, 0])
        values[f"limit_f_peak_{state}_ghz"] = f_peak / 1e9
        values[f"limit_s21_{state}_db"] = measure.db20(
            measure.magnitude_at(limit_freq, limit_s[:, 1, 0], centre))
        model_gain[state] = measure.db20(measure.magnitude_at(freq, s[:, 1, 0], centre))
        values[f"model_s21_{state}_db"] = model_gain[state]
        values[f"model_s11_{state}_db"] = measure.db20(measure.magnitude_at(freq, s[:, 0, 0],
                                                                            centre))
        index = np.flatnonzero(np.isclose(freq, centre, rtol=1e-9))
        if len(index) != 1 or not np.isfinite(factor[index[0]]):
            raise ModelError(f"no model noise at {centre:g} Hz")
        values[f"model_nf_{state}_db"] = 10 * math.log10(factor[index[0]])

        lna = data["lna"][state]
        values[f"lna_s21_{state}_db"] = measure.db20(measure.magnitude_at(lna["freq"],
                                                                          lna["s21"], centre))
        values[f"lna_s11_{state}_db"] = measure.db20(measure.magnitude_at(lna["freq"],
                                                                          lna["s11"], centre))
        values[f"lna_nf_{state}_db"] = lna["nf_db"]
        values[f"gain_error_{state}_db"] = abs(model_gain[state] - values[f"lna_s21_{state}_db"])
        values[f"nf_error_{state}_db"] = values[f"model_nf_{state}_db"] - lna["nf_db"]
    values["gain_delta_db"] = abs(model_gain["low"] - model_gain["high"])
    return values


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
        temperature = float(environment("SIGNOFF_TEMP")) + 273.15
        design = blocks.Design.read()
        (folder / ".spiceinit").write_text(blocks.spiceinit(header))
        corner = blocks.Corner(folder, header, netlist, design)

        # the transistor wake-up is the longest run, so it goes alongside the others
        wakeup = blocks.start_lna_wakeup(corner)
        try:
            data = dict(passives=blocks.simulate_passives(corner),
                        stages=blocks.simulate_stages(corner),
                        noise=blocks.simulate_stage_noise(corner),
                        switch=blocks.simulate_switch_noise(corner),
                        lna=blocks.simulate_lna(corner))
            step = blocks.simulate_wakeup(corner)
            transistor = blocks.finish_lna_wakeup(wakeup)
        finally:
            blocks.stop(wakeup)
        values = figures(design, data, temperature)
        delay, bias, total = wakeup_estimate(step)
        values.update(wakeup_delay_ns=delay * 1e9, wakeup_bias_tau_ns=bias * 1e9,
                      wakeup_estimate_ns=total * 1e9)
        for state, settle in transistor.items():
            values[f"lna_wakeup_{state}_ns"] = settle * 1e9
        values["wakeup_margin_ns"] = wakeup_margin(total, transistor) * 1e9
        measure.checked(values)
    except (ModelError, NetlistError, MeasureError) as error:
        print(f"lna.model: {error}", file=sys.stderr)
        return 1

    measure.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
