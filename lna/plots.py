import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from lna import measure, post
from lna.measure import MeasureError

STATES = {"low": ("low state, 125 GHz", "tab:blue"), "high": ("high state, 140 GHz", "tab:red")}
CORNER_LINES = ("-", "--")
GAIN_FLOOR_DB = {"tt": 12.0}
GAIN_FLOOR_CORNERS_DB = 10.0
S11_CEILING_DB = -7.0
NF_CEILING_DB = 9.0
WAKEUP_LIMIT = 100e-9
NOISE_SPAN = (110e9, 160e9)
NOISE_READINGS_GHZ = {"low": (120, 125, 130), "high": (135, 140, 145)}
BANDWIDTH_DROP_DB = 3.0
DPI = 90

USAGE = """usage: python3 -m lna.plots sparam OUTPUT.png RUN_FOLDER
       python3 -m lna.plots noise OUTPUT.png RUN_FOLDER...
       python3 -m lna.plots wakeup OUTPUT.png RUN_FOLDER...

Each RUN_FOLDER is a corner's folder of signoff sim (OUT/spec/BENCH/CORNER), and the corner is
read from its name. make plots writes doc/sparam_tt.png, doc/sparam_slow_hot.png, doc/nf.png and
doc/wakeup.png this way, and make sparam writes doc/sparam_tt.png, so the PNGs are generated files."""


def netlist_of(folder):
    """Whether signoff simulated the extracted core or its schematic in a run folder."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    return "extracted core" if "extracted by" in cells.read_text() else "schematic"


def source_of(folders):
    netlists = {netlist_of(folder) for folder in folders}
    if len(netlists) != 1:
        raise MeasureError("the runs are not all of one netlist: " + ", ".join(sorted(netlists)))
    return netlists.pop()


def corner_of(folder):
    return Path(folder).resolve().name


def corner_styles(folders):
    if len(folders) > len(CORNER_LINES):
        raise MeasureError(f"at most {len(CORNER_LINES)} run folders fit one figure")
    corners = [corner_of(folder) for folder in folders]
    if len(set(corners)) != len(corners):
        raise MeasureError("two run folders are of one corner")
    return list(zip(folders, corners, CORNER_LINES))


def corner_caption(styles):
    if len(styles) == 1:
        return styles[0][1]
    names = {"-": "solid", "--": "dashed"}
    return " and ".join(f"{corner} ({names[line]})" for _, corner, line in styles)


def finish(figure, output, folders, figures, bottom=0.03):
    """Lay out the figure with a footer naming its run folders, check its figures, and write it
    as a 256-colour PNG that names them too.

    The antialiased RGB image is several times larger for no visible gain.
    """
    figure.tight_layout(rect=(0, bottom, 1, 1))
    label = "run folder" if len(folders) == 1 else "run folders"
    figure.text(0.01, 0.005, f"{label} " + ", ".join(str(folder) for folder in folders),
                fontsize=6.5, color="0.35", ha="left", va="bottom")
    figures = measure.checked(figures)

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(
        colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Source", "lna.plots from " + ", ".join(str(folder) for folder in folders))
    image.save(output, format="PNG", optimize=True, dpi=(DPI, DPI), pnginfo=info)
    return figures


def mark_centres(axes):
    for centre in post.CENTRE.values():
        for axis in axes:
            axis.axvline(centre / 1e9, color="0.6", linewidth=0.8)


def limit_line(axis, value, text, vertical=False):
    style = dict(color="0.3", linewidth=0.8, linestyle=":")
    if vertical:
        axis.axvline(value, **style)
        axis.annotate(text, (value, 1), xycoords=("data", "axes fraction"), xytext=(3, -10),
                      textcoords="offset points", fontsize=7, color="0.3")
    else:
        axis.axhline(value, **style)
        axis.annotate(text, (1, value), xycoords=("axes fraction", "data"), xytext=(-3, 2),
                      textcoords="offset points", fontsize=7, color="0.3", ha="right")


# s-parameters

def sparam_figures(folder):
    """S21 peak, its 3 dB band and the four parameters at the centre, per state."""
    figures, curves = {}, {}
    for state, centre in post.CENTRE.items():
        freq, s = post.sweep(Path(folder), "sp", state)
        curves[state] = freq, s
        gain = measure.db20(s["s_2_1"])
        f_peak, top = measure.peak(freq, gain, *post.PEAK_BAND)
        lower, upper = measure.drop_edges(freq, gain, BANDWIDTH_DROP_DB, *post.PEAK_BAND)
        figures[f"f_peak_{state}_ghz"] = f_peak / 1e9
        figures[f"s21_peak_{state}_db"] = top
        figures[f"band_3db_{state}_lower_ghz"] = lower / 1e9
        figures[f"band_3db_{state}_upper_ghz"] = upper / 1e9
        figures[f"bandwidth_3db_{state}_ghz"] = (upper - lower) / 1e9
        for name in post.SPARAMS:
            short = name.replace("_", "")
            figures[f"{short}_{state}_db"] = measure.db20(measure.magnitude_at(freq, s[name], centre))
    return figures, curves


def plot_sparam(folder, output):
    figures, curves = sparam_figures(folder)
    corner = corner_of(folder)
    title = f"S-parameters, {netlist_of(folder)}, {corner}"

    figure, (gain_axis, match_axis, reverse_axis) = plt.subplots(
        3, 1, figsize=(6.4, 7.2), sharex=True, gridspec_kw={"height_ratios": [5, 5, 2.6]})
    for state, (freq, s) in curves.items():
        label, colour = STATES[state]
        ghz = freq / 1e9
        gain_axis.plot(ghz, measure.db20(s["s_2_1"]), color=colour, label=f"S21, {label}")
        match_axis.plot(ghz, measure.db20(s["s_1_1"]), color=colour, label=f"S11, {label}")
        match_axis.plot(ghz, measure.db20(s["s_2_2"]), color=colour, linestyle="--",
                        label=f"S22, {label}")
        reverse_axis.plot(ghz, measure.db20(s["s_1_2"]), color=colour, label=f"S12, {label}")

    mark_centres((gain_axis, match_axis, reverse_axis))
    floor = GAIN_FLOOR_DB.get(corner, GAIN_FLOOR_CORNERS_DB)
    limit_line(gain_axis, floor, f"{floor:g} dB")
    limit_line(match_axis, S11_CEILING_DB, f"S11 {S11_CEILING_DB:g} dB")
    gain_axis.set_ylim(-30, 25)
    match_axis.set_ylim(-30, 5)
    reverse_axis.set_ylim(-110, -40)
    reverse_axis.set_xlim(60, 220)
    gain_axis.set_ylabel("S21 (dB)")
    match_axis.set_ylabel("S11, S22 (dB)")
    reverse_axis.set_ylabel("S12 (dB)")
    reverse_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_title(title, fontsize=10)
    for axis in (gain_axis, match_axis):
        axis.legend(fontsize=7, loc="lower left")
    reverse_axis.legend(fontsize=7, loc="lower center", ncol=2)
    for axis in (gain_axis, match_axis, reverse_axis):
        axis.grid(True, linewidth=0.4)
    return finish(figure, output, [folder],
                  {f"{corner}_{name}": value for name, value in figures.items()}, bottom=0.02)


# noise figure

def noise_curves(folder):
    curves = {}
    for state in post.CENTRE:
        path = Path(folder) / f"noise_{state}.txt"
        freq, vectors = post.read(path, "frequency", ["inoise_spectrum"])
        order = np.argsort(freq)
        freq, inoise = freq[order], vectors["inoise_spectrum"][order]
        nf = 10 * np.log10(measure.noise_factor(inoise))
        try:
            measure.band_minimum(freq, nf, *NOISE_SPAN)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        curves[state] = freq, inoise, nf
    return curves


def plot_noise(folders, output):
    styles = corner_styles(folders)
    figures, span = {}, []
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for folder, corner, line in styles:
        for state, (freq, inoise, nf) in noise_curves(folder).items():
            span += [float(np.min(nf)), float(np.max(nf))]
            label, colour = STATES[state]
            axis.plot(freq / 1e9, nf, color=colour, linestyle=line, label=f"{label}, {corner}")
            centre = post.CENTRE[state]
            at_centre = measure.noise_figure_db(freq, inoise, centre)
            axis.plot(centre / 1e9, at_centre, marker="o", markersize=4, color=colour)
            for ghz in NOISE_READINGS_GHZ[state]:
                figures[f"{corner}_nf_{state}_{ghz}ghz_db"] = measure.noise_figure_db(
                    freq, inoise, ghz * 1e9)
            figures[f"{corner}_nf_{state}_least_db"] = measure.band_minimum(freq, nf, *NOISE_SPAN)

    mark_centres([axis])
    limit_line(axis, NF_CEILING_DB, f"{NF_CEILING_DB:g} dB")
    axis.set_xlim(NOISE_SPAN[0] / 1e9, NOISE_SPAN[1] / 1e9)
    # room under the curves for the legend
    axis.set_ylim(math.floor(min(span)) - 3, math.ceil(max(span)) + 0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(f"noise figure, {source_of(folders)}, {corner_caption(styles)}", fontsize=10)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    return finish(figure, output, folders, figures)


# wake-up

def wakeup_runs(folder):
    runs = {}
    for state in post.CENTRE:
        time, vectors = post.read(Path(folder) / f"wake_{state}.txt", "time", ["ic1", "ic2"])
        currents = [vectors["ic1"], vectors["ic2"]]
        settle, finals = measure.wakeup(time, currents, post.ENABLE_EDGE, post.FINAL_WINDOW,
                                        post.SETTLE_TOLERANCE)
        runs[state] = time, currents, settle, finals
    return runs


def plot_wakeup(folders, output):
    styles = corner_styles(folders)
    figures = {}
    corners = [wakeup_runs(folder) for folder, _, _ in styles]
    top = 1.18e3 * max(max(run[3]) for runs in corners for run in runs.values())
    figure, axes = plt.subplots(len(styles), 1, figsize=(6.4, 2.2 + 2.3 * len(styles)),
                                sharex=True, sharey=True, squeeze=False)
    for (folder, corner, _), runs, axis in zip(styles, corners, axes[:, 0]):
        for state, (time, currents, settle, finals) in runs.items():
            label, colour = STATES[state]
            width = 2.4 if state == "low" else 1.0
            after_edge = (time - post.ENABLE_EDGE) * 1e9
            for stage, (current, final) in enumerate(zip(currents, finals), start=1):
                axis.plot(after_edge, current * 1e3, color=colour, linewidth=width,
                          label=f"{label}" if stage == 1 else None)
                band = [final * (1 + sign * post.SETTLE_TOLERANCE) * 1e3 for sign in (-1, 1)]
                axis.axhspan(*band, color=colour, alpha=0.1, linewidth=0)
                for edge in band:
                    axis.axhline(edge, color="0.3", linewidth=0.7, linestyle=":")
                figures[f"{corner}_ic{stage}_{state}_ma"] = final * 1e3
            axis.axvline(settle * 1e9, color=colour, linewidth=width * 0.5, linestyle="--")
            figures[f"{corner}_settle_{state}_ns"] = settle * 1e9
        for stage, final in enumerate(runs["low"][3], start=1):
            axis.annotate(f"stage {stage} (ic{stage})", (-8, final * 1e3), xytext=(0, 8),
                          textcoords="offset points", fontsize=7)
        axis.axvline(0, color="0.6", linewidth=0.8)
        axis.annotate("EN", (0, 1), xycoords=("data", "axes fraction"), xytext=(3, -10),
                      textcoords="offset points", fontsize=7, color="0.3")
        limit_line(axis, WAKEUP_LIMIT * 1e9, f"{WAKEUP_LIMIT * 1e9:g} ns", vertical=True)
        settles = " and ".join(f"{figures[f'{corner}_settle_{state}_ns']:.1f} ns ({state})"
                               for state in post.CENTRE)
        axis.set_title(f"{source_of([folder])}, {corner}, settled within 3% at {settles}",
                       fontsize=9)
        axis.set_ylabel("collector current (mA)")
        axis.set_ylim(-0.04 * top, top)
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7, loc="lower right")
    axes[-1, 0].set_xlim(-10, 150)
    axes[-1, 0].set_xlabel("time after the EN edge (ns)")
    return finish(figure, output, folders, figures)


def main(argv):
    arguments = argv[1:]
    if len(arguments) < 3 or arguments[0] not in ("sparam", "noise", "wakeup") \
            or (arguments[0] == "sparam" and len(arguments) != 3):
        print(USAGE, file=sys.stderr)
        return 2
    kind, output, folders = arguments[0], arguments[1], arguments[2:]
    try:
        if kind == "sparam":
            figures = plot_sparam(folders[0], output)
        elif kind == "noise":
            figures = plot_noise(folders, output)
        else:
            figures = plot_wakeup(folders, output)
    except MeasureError as error:
        print(f"lna.plots {kind}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
