#!/usr/bin/env python3
# ------------------------------------------------------------
# figures_table.py   Datasheet table of every row at each corner
# ------------------------------------------------------------
"""Usage: figures_table.py RUN_LABEL OUT.rst CONFIG=RUNDIR [CONFIG=RUNDIR ...]
       figures_table.py --model RUN_LABEL OUT.rst RUNDIR

CONFIG is a sign-off configuration (signoff/madcap.toml), RUNDIR the
folder of its whole run (build/signoff/madcap). Each row of the
configuration and its includes gets its value at each corner from the
run's spec/values.csv; a row with samples gets the worst sample, or its
statistic where it has one."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow_cold", "fast_hot"]


def fail(message):
    sys.stderr.write(f"figures_table: {message}\n")
    sys.exit(1)


def load_rows(config):
    """Rows of a configuration and of the files it includes, in order."""
    path = Path(config)
    if not path.is_file():
        fail(f"no configuration {config}")
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        rows += load_rows(name)
    for row in data.get("spec", []):
        row = dict(row)
        row["own"] = "limits" not in path.name
        rows.append(row)
    return rows


def load_values(rundir):
    path = Path(rundir) / "spec" / "values.csv"
    if not path.is_file():
        fail(f"no {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value", "netlist"):
            if field not in (reader.fieldnames or []):
                fail(f"{path} has no column {field}")
        for record in reader:
            where = record["where"].split()
            corner = where[0].rstrip(",")
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path}: {record['row']} at {record['where']} is '{record['value']}'")
            # a statistic over samples comes as one value that names its count
            counted = re.search(r"of (\d+) samples", record["where"])
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (value, record["netlist"], int(counted.group(1)) if counted else None))
    return values


# What each bench simulates. The sign-off names a run's netlist
# "schematic" wherever one cell in it stays a schematic, so the drawn
# blocks inside are named here.
SOURCES = {
    "swing": "extracted pixel and comparator in the column",
    "column": "extracted pixel and comparator in the column",
    "margin": "extracted pixel and comparator in the short column",
    "reset_read": "extracted pixel and comparator in the short column",
    "ctrl": "controller through d_cosim with a scripted stand-in column",
    "model": "model against the extracted pixel and comparator",
    "stability": "extracted pixel",
    "bias_start": "extracted pixel, schematic bias",
    "window": "extracted pixel and comparator on the column core",
    "switches": "extracted pixel",
    "pixel_read": "extracted pixel and comparator on the column core",
    "comparator": "extracted comparator",
    "dac_dc": "schematic",
    "dac_settle": "schematic",
    "logic_bench": "RTL with the model",
    "logic_reset": "RTL",
    "flow": "routed layout of the trim logic",
}


# Words added to a locked row's title where the figure covers less than
# the title says
SCOPE = {
    "supply_current": "controller logic not included (its flow estimate is in section 7)",
}


def worst(row, numbers):
    """The worst of a corner's values against the row's bound."""
    if "min" in row and "max" not in row:
        return min(numbers)
    if "max" in row and "min" not in row:
        return max(numbers)
    # a window: the value farthest from the window's middle
    middle = (row["min"] + row["max"]) / 2
    return max(numbers, key=lambda number: abs(number - middle))


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


MODEL_PARAMETERS = [
    ("vpre_v", "V_pre", "V"), ("vx_v", "V_x", "V"), ("vr_v", "V_r", "V"),
    ("cx_ff", "C_X", "fF"), ("cg_ff", "C_g", "fF"), ("crep_ff", "replica load", "fF"),
    ("gain", "G", ""), ("os_v", "V_os", "V"),
    ("tau_pre_ns", "precharge time constant", "ns"),
    ("tau_share_ns", "share time constant", "ns"),
    ("tau_amp_ns", "amplify time constant", "ns"),
    ("cmp_offset_v", "comparator offset", "V"), ("cmp_delay_ns", "comparator delay", "ns"),
    ("dac_error0_v", "DAC error, code 0", "V"), ("dac_error32_v", "DAC error, code 32", "V"),
    ("dac_error63_v", "DAC error, code 63", "V"), ("bias_ns", "bias start", "ns"),
]


def model_table(label, out, rundir):
    values = {}
    for corner in CORNERS:
        path = Path(rundir) / "spec" / "model" / corner / "model.params"
        if not path.is_file():
            fail(f"no {path}")
        values[corner] = {}
        for line in path.read_text().splitlines():
            if not line.strip() or line.startswith("#"):
                continue
            name, value = line.split()
            values[corner][name] = float(value)
    text = [".. Generated by scripts/figures_table.py from the sign-off run named below;",
            "   do not edit by hand.", "",
            f"The model's parameters at each corner come from {label}.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Parameter", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for name, title, unit in MODEL_PARAMETERS:
        text.append(f"   * - {title}")
        text.append(f"     - {unit}")
        for corner in CORNERS:
            if name not in values[corner]:
                fail(f"{corner}: model.params has no {name}")
            text.append(f"     - {values[corner][name]:.4g}")
    Path(out).write_text("\n".join(text) + "\n")


def main(arguments):
    if arguments[:1] == ["--model"]:
        if len(arguments) != 4:
            fail(__doc__)
        model_table(*arguments[1:])
        return
    if len(arguments) < 3:
        fail(__doc__)
    label, out = arguments[0], arguments[1]
    lines = []
    for pair in arguments[2:]:
        if "=" not in pair:
            fail(f"'{pair}' is not CONFIG=RUNDIR")
        config, rundir = pair.split("=", 1)
        rows = load_rows(config)
        values = load_values(rundir)
        for row in rows:
            cells = []
            sources = set()
            verdicts = []
            for corner in CORNERS:
                runs = values.get(row["name"], {}).get(corner)
                corners = row.get("corners", CORNERS)
                if corner not in corners:
                    cells.append("")
                    continue
                if not runs:
                    cells.append("not run")
                    verdicts.append(False)
                    continue
                # the sign-off gives a row's statistic as one value with its count
                counts = [count for _, _, count in runs if count]
                if counts:
                    value = runs[0][0]
                    samples = f" ({counts[0]})"
                elif row.get("statistic"):
                    fail(f"{row['name']} at {corner}: no statistic in the run's values")
                else:
                    value = worst(row, [number for number, _, _ in runs])
                    samples = f" ({len(runs)})" if len(runs) > 1 else ""
                sources.update(netlist for _, netlist, _ in runs)
                cells.append(f"{value:.4g}{samples}")
                verdicts.append(met(row, value))
            if row.get("stretch"):
                status = "stretch, met" if all(verdicts) else "stretch, unmet"
            else:
                status = "met" if all(verdicts) else "unmet"
            source = ", ".join(sorted("extracted layout" if s == "layout" else s for s in sources))
            bench = row["figure"].split(".")[0]
            if sources == {"schematic"} or sources == {"configured"}:
                source = SOURCES.get(bench, source)
            kind = "own" if row["own"] else ("stretch" if row.get("stretch") else "binding")
            title = row.get("about", row["name"])
            if row["name"] in SCOPE:
                title = f"{title}, {SCOPE[row['name']]}"
            lines.append([f"{title} ({row['name']})", kind,
                          limit_text(row), *cells, source or "none", status])

    header = ["Row", "Kind", "Limit", "typical", "slow_cold", "fast_hot", "Source", "Status"]
    text = [".. Generated by scripts/figures_table.py from the sign-off run named below;",
            "   do not edit by hand.", "",
            f"The figures below come from {label}. A number in parentheses counts the "
            "mismatch samples behind a figure, which is then the worst sample or the "
            "row's statistic.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + lines:
        text.append(f"   * - {record[0]}")
        text += [f"     - {cell}" for cell in record[1:]]
    Path(out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
