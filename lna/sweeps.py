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
       python3 -m lna.sweeps crossing-table CONFIG FOLDER CASE..."""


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
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (MeasureError, ResultsError) as error:
        print(f"lna.sweeps {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
