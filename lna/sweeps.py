import sys
import tomllib
from pathlib import Path

from lna import measure, post, results
from lna.measure import MeasureError
from lna.results import ResultsError

LOOP_STEPS_PH = (0, 5, 10, 15, 20, 25, 30)

CROSSING_ROWS = (
    "gain_low", "gain_high", "s11_low", "s11_high", "nf_low", "nf_high",
    "mu_low", "mup_low", "mu_high", "mup_high",
    "wakeup_low", "wakeup_high", "power_low", "power_high",
    "vce_stage1_ce_low", "vce_stage1_ce_high", "vce_stage1_cb_low", "vce_stage1_cb_high",
    "vce_stage2_ce_low", "vce_stage2_ce_high", "vce_stage2_cb_low", "vce_stage2_cb_high",
    "idd_off_low_corners", "idd_off_high_corners", "idd_vddl_off_low", "idd_vddl_off_high",
    "idd_open", "base_off_low", "base_off_high")


def bypass(folder):
    """Least mu and mu-prime over the stability band and S21 at the centre, per loop step."""
    figures = {}
    for state, centre in post.CENTRE.items():
        for step in LOOP_STEPS_PH:
            freq, s = post.sweep(folder, f"loop{step}ph", state)
            mu, mu_prime = post.least_stability(freq, s)
            figures[f"mu_{state}_{step}ph_min"] = mu
            figures[f"mup_{state}_{step}ph_min"] = mu_prime
            figures[f"s21_{state}_{step}ph_db"] = measure.db20(
                measure.magnitude_at(freq, s["s_2_1"], centre))
    return measure.checked(figures)


def bypass_table(figures):
    lines = ["| Loop (pH) | mu low | mu' low | S21 low (dB) | mu high | mu' high | S21 high (dB) |",
             "|---|---|---|---|---|---|---|"]
    for step in LOOP_STEPS_PH:
        cells = [str(step)]
        for state in post.CENTRE:
            cells += [f"{figures[f'mu_{state}_{step}ph_min']:.3f}",
                      f"{figures[f'mup_{state}_{step}ph_min']:.3f}",
                      f"{figures[f's21_{state}_{step}ph_db']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


VCE_LIMIT = 1.6


def worst_vce(reading):
    """The device with the largest VCE in one reading, and that VCE."""
    device = max(post.VCE, key=lambda name: reading[name])
    return device, reading[device]


def vce_limit_input(readings, limit=VCE_LIMIT):
    """Largest input at which every VCE stays at or under limit, straight between levels.

    None when no level of the sweep reaches the limit.
    """
    readings = sorted(readings, key=lambda reading: reading["input_dbm"])
    worst = [worst_vce(reading)[1] for reading in readings]
    if worst[0] > limit:
        raise MeasureError(f"VCE is {worst[0]:.3f} V at {readings[0]['input_dbm']:.2f} dBm, "
                           f"the lowest level, over {limit:g} V")
    for index in range(1, len(readings)):
        if worst[index] > limit:
            low, high = readings[index - 1]["input_dbm"], readings[index]["input_dbm"]
            share = (limit - worst[index - 1]) / (worst[index] - worst[index - 1])
            return low + share * (high - low)
    return None


def compression(runs, limit=VCE_LIMIT):
    """Compression, small-signal gain, the input that takes a VCE to its limit and each level's
    readings, per corner and state, from each corner's run folder."""
    table = {}
    for corner, folder in runs.items():
        for state, centre in post.CENTRE.items():
            readings = post.levels(Path(folder) / f"p1db_{state}.txt", centre)
            inputs, gains = [r["input_dbm"] for r in readings], [r["gain_db"] for r in readings]
            small = gains[inputs.index(min(inputs))]
            reached = min(gains) <= small - 1
            table[corner, state] = dict(
                ip1db=measure.compression_point(inputs, gains) if reached else None,
                drop=small - min(gains), top=max(inputs), gain=small,
                vce_limit=vce_limit_input(readings, limit), readings=readings)
    return table


def run_arguments(arguments):
    """CORNER=FOLDER arguments as a dict, in their order."""
    runs = {}
    for argument in arguments:
        corner, _, folder = argument.partition("=")
        if not corner or not folder or not Path(folder).is_dir():
            raise MeasureError(f"{argument!r} is not CORNER=FOLDER of a run")
        runs[corner] = folder
    return runs


def compression_table(table, corners):
    lines = ["| Corner | State | Small-signal gain (dB) | Input P1dB (dBm) | VCE at 1.6 V from (dBm) "
             "| Largest VCE at each level |", "|---|---|---|---|---|---|"]
    for corner in corners:
        for state in post.CENTRE:
            entry = table[corner, state]
            limit = "over the sweep" if entry["vce_limit"] is None else f"{entry['vce_limit']:.2f}"
            ip1db = (f"{entry['ip1db']:.2f}" if entry["ip1db"] is not None
                     else f"over {entry['top']:.1f} (falls {entry['drop']:.2f} dB)")
            levels = ", ".join(f"{r['input_dbm']:.0f} dBm: {worst_vce(r)[1]:.3f} V ({worst_vce(r)[0][4:]})"
                               for r in sorted(entry["readings"], key=lambda r: r["input_dbm"]))
            lines.append(f"| {corner} | {state} | {entry['gain']:.2f} | {ip1db} | {limit} | {levels} |")
    limits = [(entry["vce_limit"], corner, state) for (corner, state), entry in table.items()
              if entry["vce_limit"] is not None]
    if limits:
        value, corner, state = min(limits)
        lines += ["", f"Every VCE stays at or under {VCE_LIMIT:g} V up to {value:.2f} dBm, "
                      f"set at {corner} in the {state} state."]
    else:
        lines += ["", f"No VCE reaches {VCE_LIMIT:g} V over the sweep."]
    return lines


def config_rows(config):
    """Rows of a configuration and of every file it includes, by name."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    included = data.get("include", [])
    rows = {}
    for name in [included] if isinstance(included, str) else included:
        rows.update(config_rows(name))
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def crossing_values(folder, cases):
    """Value of every crossing row at every case, and the reasons of those missing."""
    table, failures = {}, []
    for case in cases:
        try:
            values = results.read_values(Path(folder) / case / "spec" / "values.csv")
        except ResultsError as error:
            failures.append(f"{case}: {error}")
            continue
        for row in CROSSING_ROWS:
            entries = [value for where, value, _ in values.get(row, []) if where == case]
            if len(entries) == 1:
                table[row, case] = entries[0]
            else:
                failures.append(f"{case}: {len(entries) or 'no'} values of {row}")
    return table, failures


def crossing_table(rows, cases, table):
    unknown = [name for name in CROSSING_ROWS if name not in rows]
    if unknown:
        raise ResultsError(f"the configuration has no row {', '.join(unknown)}")
    lines = ["| Row | Limit | " + " | ".join(cases) + " |",
             "|---|---|" + "---|" * len(cases)]
    for name in CROSSING_ROWS:
        cells = [name, results.limit_text(rows[name])]
        cells += [f"{table[name, case]:.4g}" if (name, case) in table else "no value"
                  for case in cases]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


USAGE = """usage: python3 -m lna.sweeps bypass
       python3 -m lna.sweeps bypass-table FOLDER
       python3 -m lna.sweeps crossing-table CONFIG FOLDER CASE...
       python3 -m lna.sweeps compression-table CORNER=FOLDER..."""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command, arguments = (argv[0], argv[1:]) if argv else ("", [])

    try:
        if command == "bypass" and not arguments:
            measure.print_figures(bypass(post.run_folder()))
        elif command == "bypass-table" and len(arguments) == 1:
            print("\n".join(bypass_table(bypass(Path(arguments[0])))))
        elif command == "crossing-table" and len(arguments) >= 3:
            config, folder, cases = arguments[0], arguments[1], arguments[2:]
            table, failures = crossing_values(folder, cases)
            print("\n".join(crossing_table(config_rows(config), cases, table)))
            if failures:
                raise ResultsError("runs gave no value:\n" + "\n".join(failures))
        elif command == "compression-table" and arguments:
            runs = run_arguments(arguments)
            print("\n".join(compression_table(compression(runs), list(runs))))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (MeasureError, ResultsError) as error:
        print(f"lna.sweeps {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
