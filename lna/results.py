import csv
import math
import sys
import tomllib
from pathlib import Path

START = "<!-- results: written by make results -->"
END = "<!-- end of results -->"


class ResultsError(ValueError):
    pass


def read_rows(config):
    """Rows of the configuration and of the files it includes, in order. Paths count from the project root."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += tomllib.loads(Path(name).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError(f"{path}: row {line['row']} has no number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}: row {line['row']} is {value}")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def margin(row, value):
    """Distance inside the limit: positive when met, negative when missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ResultsError(f"row {row['name']} has no limit")
    return min(sides)


def design_margin(row, value):
    """As margin, but a floor of 0 under a maximum only keeps the sign, so the maximum decides."""
    if row.get("min") == 0 and "max" in row:
        return row["max"] - value
    return margin(row, value)


def worst(row, measured):
    return min(measured, key=lambda item: design_margin(row, item[1]))


# signoff names the netlist that a row was simulated on: the schematic, or the core's layout
# extraction, which the configuration's layout key makes the configured netlist
NETLISTS = {"schematic": "schematic", "configured": "extracted", "extracted": "extracted"}


def source(row, netlist):
    if netlist not in NETLISTS:
        raise ResultsError(f"row {row['name']}: unknown netlist {netlist!r}")
    kind = NETLISTS[netlist]
    return f"model on the {kind} core" if row["figure"].startswith("model.") else kind


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def table(rows, values):
    lines = ["| Row | Figure | Limit | Typical | Worst | Where | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"])
        kind = " (stretch)" if row.get("stretch") else ""
        if not measured:
            lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | | | | | not measured{kind} |")
            continue
        where, value, netlist = worst(row, measured)
        typical = next((f"{v:.4g}" for w, v, _ in measured if w == "tt"), "")
        status = ("met" if margin(row, value) >= 0 else "missed") + kind
        lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | {typical} | "
                     f"{value:.4g} | {where} | {source(row, netlist)} | {status} |")
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise ResultsError("the results markers are missing or repeated")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n{block}\n{END}{tail}"


# the model's noise figure and wake-up estimate against the testbenches it reruns, at every corner

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COMPARED = ("model_nf_low_db", "lna_nf_low_db", "model_nf_high_db", "lna_nf_high_db",
            "wakeup_thermal_tau_ns", "wakeup_estimate_ns", "lna_wakeup_low_ns", "lna_wakeup_high_ns")


def read_printed(path):
    """The figures that a command bench printed, one "name = number" a line."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.isidentifier() or not math.isfinite(value):
            raise ResultsError(f"{path}:{number}: not a figure: {line.strip()!r}")
        figures[name] = value
    missing = [name for name in COMPARED if name not in figures]
    if missing:
        raise ResultsError(f"{path}: no {', '.join(missing)}")
    return figures


def shortfall(margins):
    """A sentence on the corners where the wake-up estimate lies under the testbench."""
    short = [f"{corner} by {-margin:.1f} ns" for corner, margin in margins.items() if margin < 0]
    if not short:
        return ("The wake-up estimate lies over the testbench at every corner. It is a first-order "
                "figure, not a bound, and the testbench figure is the one to design against.")
    listed = short[0] if len(short) == 1 else ", ".join(short[:-1]) + " and " + short[-1]
    return (f"The wake-up estimate falls short of the testbench at {listed}. It is a first-order "
            "figure, not a bound, and the testbench figure is the one to design against.")


def comparison(folder):
    lines = ["| Corner | NF 125 GHz, model | NF 125 GHz, testbench | NF 140 GHz, model | NF 140 GHz, testbench "
             "| Thermal pole | Wake-up estimate | Wake-up testbench, slower state | Estimate less testbench |",
             "|---|---|---|---|---|---|---|---|---|"]
    margins = {}
    for corner in CORNERS:
        figures = read_printed(Path(folder) / corner / "command.log")
        slower = max(figures["lna_wakeup_low_ns"], figures["lna_wakeup_high_ns"])
        estimate = figures["wakeup_estimate_ns"]
        margins[corner] = estimate - slower
        lines.append(f"| {corner} | {figures['model_nf_low_db']:.2f} dB | {figures['lna_nf_low_db']:.2f} dB | "
                     f"{figures['model_nf_high_db']:.2f} dB | {figures['lna_nf_high_db']:.2f} dB | "
                     f"{figures['wakeup_thermal_tau_ns']:.2f} ns | "
                     f"{estimate:.1f} ns | {slower:.1f} ns | {estimate - slower:+.1f} ns |")
    return "\n".join(lines) + "\n\n" + shortfall(margins)


def main(argv):
    if len(argv) == 3 and argv[1] == "comparison":
        try:
            print(f"Model against the testbenches, from {argv[2]}\n")
            print(comparison(argv[2]))
        except (ResultsError, OSError) as error:
            print(f"lna.results: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 5:
        print("usage: python3 -m lna.results CONFIG VALUES_CSV RUN_NAME DOCUMENT\n"
              "       python3 -m lna.results comparison MODEL_RUN_FOLDER", file=sys.stderr)
        return 2
    config, values_path, run, document = argv[1:]
    try:
        block = (f"Figures of `{run}`, read from its `spec/values.csv`. Typical is the tt corner, worst is the "
                 f"value nearest its limit (or past it) over corners and samples.\n\n"
                 + table(read_rows(config), read_values(values_path)))
        path = Path(document)
        path.write_text(replace_block(path.read_text(), block))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"lna.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
