import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna import measure, post

STATES = {"low": ("low state, 125 GHz", "tab:blue"), "high": ("high state, 140 GHz", "tab:red")}


def sparam_curves(folder):
    curves = {}
    for state in STATES:
        sweeps = [post.read(path, "frequency", post.SPARAMS)
                  for path in post.state_files(folder, f"sp_{state}_*.txt")]
        curves[state] = measure.merge_sweeps(sweeps)
    return curves


def plot_sparam(folder, output, title):
    curves = sparam_curves(Path(folder))
    figure, (gain_axis, match_axis) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for state, (freq, s) in curves.items():
        label, colour = STATES[state]
        ghz = freq / 1e9
        gain_axis.plot(ghz, measure.db20(s["s_2_1"]), color=colour, label=f"S21, {label}")
        match_axis.plot(ghz, measure.db20(s["s_1_1"]), color=colour, label=f"S11, {label}")
        match_axis.plot(ghz, measure.db20(s["s_2_2"]), color=colour, linestyle="--", label=f"S22, {label}")

    for centre in (125, 140):
        for axis in (gain_axis, match_axis):
            axis.axvline(centre, color="0.6", linewidth=0.8)
    gain_axis.axhline(12, color="0.3", linewidth=0.8, linestyle=":")
    match_axis.axhline(-7, color="0.3", linewidth=0.8, linestyle=":")
    gain_axis.set_ylim(-30, 25)
    match_axis.set_ylim(-30, 5)
    match_axis.set_xlim(60, 220)
    gain_axis.set_ylabel("S21 (dB)")
    match_axis.set_ylabel("S11, S22 (dB)")
    match_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_title(title, fontsize=10)
    for axis in (gain_axis, match_axis):
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def netlist_of(folder):
    """Whether signoff simulated the extracted core or its schematic in a run folder."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise measure.MeasureError(f"{cells}: no such file")
    return "extracted core" if "extracted by" in cells.read_text() else "schematic"


def main(argv):
    if len(argv) != 4 or argv[1] != "sparam":
        print("usage: python3 -m lna.plots sparam RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv[2], argv[3]
    try:
        plot_sparam(folder, output, f"{netlist_of(folder)}, tt, run folder {folder}")
    except measure.MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
