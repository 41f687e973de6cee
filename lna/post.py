import os
import sys
from pathlib import Path

import numpy as np

from lna import measure
from lna.measure import MeasureError

CENTRE = {"low": 125e9, "high": 140e9}
SPARAMS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
STABILITY_BAND = (1e9, 220e9)
PEAK_BAND = (100e9, 170e9)
ENABLE_EDGE = 50e-9
FINAL_WINDOW = 20e-9
SETTLE_TOLERANCE = 0.03
VCE_INPUT_DBM = -20.0
VCE = ("vce_ce1", "vce_cb1", "vce_ce2", "vce_cb2", "vce_switch")

# a level is read over its last 32 periods; runs shorter than 1.5 ns are the ramps between levels
LEAST_HOLD = 1.5e-9
READ_PERIODS = 32


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def state_files(folder, pattern):
    files = sorted(folder.glob(pattern))
    if not files:
        raise MeasureError(f"no file matches {pattern} in {folder}")
    return files


def read(path, scale, names):
    axis, vectors = measure.read_wrdata(path, scale)
    measure.require(vectors, names, path)
    return axis, vectors


def sweep(folder, prefix, state):
    sweeps = [read(path, "frequency", SPARAMS)
              for path in state_files(folder, f"{prefix}_{state}_*.txt")]
    return measure.merge_sweeps(sweeps)


def least_stability(freq, s):
    """Least mu and mu-prime over the stability band."""
    mu, mu_prime = measure.stability_mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    return (measure.band_minimum(freq, mu, *STABILITY_BAND),
            measure.band_minimum(freq, mu_prime, *STABILITY_BAND))


def sparam(folder):
    """Gain, match and peak at the estimated bypass loop, stability the worse of it and twice it."""
    figures = {}
    for state, centre in CENTRE.items():
        loops = {"loop": sweep(folder, "sp", state), "loop2x": sweep(folder, "loop2x", state)}
        freq, s = loops["loop"]
        figures[f"s21_{state}_db"] = measure.db20(measure.magnitude_at(freq, s["s_2_1"], centre))
        figures[f"s11_{state}_db"] = measure.db20(measure.magnitude_at(freq, s["s_1_1"], centre))
        figures[f"s22_{state}_db"] = measure.db20(measure.magnitude_at(freq, s["s_2_2"], centre))
        figures[f"s12_{state}_db"] = measure.db20(measure.magnitude_at(freq, s["s_1_2"], centre))

        f_peak, s21_peak = measure.peak(freq, abs(s["s_2_1"]), *PEAK_BAND)
        figures[f"f_peak_{state}_ghz"] = f_peak / 1e9
        figures[f"s21_peak_{state}_db"] = measure.db20(s21_peak)

        for loop, (freq, s) in loops.items():
            mu, mu_prime = least_stability(freq, s)
            figures[f"mu_{state}_{loop}_min"] = mu
            figures[f"mup_{state}_{loop}_min"] = mu_prime
        figures[f"mu_{state}_min"] = min(figures[f"mu_{state}_{loop}_min"] for loop in loops)
        figures[f"mup_{state}_min"] = min(figures[f"mup_{state}_{loop}_min"] for loop in loops)
    return figures


def noise(folder):
    figures = {}
    for state, centre in CENTRE.items():
        freq, vectors = read(folder / f"noise_{state}.txt", "frequency", ["inoise_spectrum"])
        figures[f"nf_{state}_db"] = measure.noise_figure_db(
            freq, vectors["inoise_spectrum"], centre)
    return figures


def wakeup(folder):
    figures = {}
    for state in CENTRE:
        time, vectors = read(folder / f"wake_{state}.txt", "time", ["ic1", "ic2", "power"])
        settle, finals = measure.wakeup(time, [vectors["ic1"], vectors["ic2"]],
                                        ENABLE_EDGE, FINAL_WINDOW, SETTLE_TOLERANCE)
        power = measure.time_average(time, vectors["power"], time[-1] - FINAL_WINDOW, time[-1])
        figures[f"settle_{state}_ns"] = settle * 1e9
        figures[f"power_{state}_mw"] = power * 1e3
        figures[f"ic1_{state}_ma"] = finals[0] * 1e3
        figures[f"ic2_{state}_ma"] = finals[1] * 1e3
    return figures


def levels(path, centre):
    """Input power, gain and the largest VCE of each device over the read window of each level."""
    time, vectors = read(path, "time", ["vsrc", "vout", *VCE])
    readings = []
    for start, end in measure.level_windows(time, vectors["vsrc"], centre, LEAST_HOLD, READ_PERIODS):
        span, part = measure.window(time, vectors, start, end)
        source = measure.fundamental(span, part["vsrc"], centre)
        load = measure.fundamental(span, part["vout"], centre)
        if abs(source) == 0 or abs(load) == 0:
            raise MeasureError(f"{path}: no signal at {centre / 1e9:g} GHz")
        input_dbm = measure.available_power_dbm(source)
        readings.append(dict(input_dbm=input_dbm, gain_db=measure.load_power_dbm(load) - input_dbm,
                             **{name: measure.peak_over(span, part[name], centre) for name in VCE}))
    return readings


def p1db(folder):
    """Input 1 dB compression, and the largest VCE of each device up to the stretch target input."""
    figures = {}
    for state, centre in CENTRE.items():
        readings = levels(folder / f"p1db_{state}.txt", centre)
        figures[f"ip1db_{state}_dbm"] = measure.compression_point(
            [r["input_dbm"] for r in readings], [r["gain_db"] for r in readings])
        figures[f"gain_{state}_db"] = min(readings, key=lambda r: r["input_dbm"])["gain_db"]
        below = [r for r in readings if r["input_dbm"] <= VCE_INPUT_DBM + 0.01]
        if not below:
            raise MeasureError(f"p1db_{state}: no level at {VCE_INPUT_DBM:g} dBm or less")
        for name in VCE:
            figures[f"{name}_peak_{state}_v"] = max(r[name] for r in below)
    return figures


def overload(folder):
    """The largest VCE of each device at the rated input, the highest level of each record."""
    figures = {}
    for state, centre in CENTRE.items():
        top = max(levels(folder / f"overload_{state}.txt", centre), key=lambda r: r["input_dbm"])
        figures[f"overload_input_{state}_dbm"] = top["input_dbm"]
        figures[f"overload_gain_{state}_db"] = top["gain_db"]
        for name in VCE:
            figures[f"{name}_overload_{state}_v"] = top[name]
        figures[f"vce_overload_{state}_v"] = max(top[name] for name in VCE)
    return figures


BENCHES = {"sparam": sparam, "noise": noise, "wakeup": wakeup, "p1db": p1db, "overload": overload}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lna.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    try:
        figures = measure.checked(BENCHES[bench](run_folder()))
    except MeasureError as error:
        print(f"lna.post {bench}: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
