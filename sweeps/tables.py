#!/usr/bin/env python3
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "crossings.rst"
JOBS = "3"

SWEEPS = {
    "crossings": {
        "config": "sweeps/crossings.toml",
        "corners_from": "sweeps/crossings.toml",
        "benches": ["function", "transfer", "bandwidth", "offset", "wakeup", "stability", "startup", "recovery",
                    "gain", "bandwidth_gain"],
        "rows": ["function", "transfer", "transfer_fine", "bandwidth", "offset", "wakeup", "stability", "startup",
                 "recovery", "gain", "y_current", "bandwidth_gain"],
        "options": [],
    },
    "mismatch": {
        "config": "signoff/ccsense.toml",
        "corners_from": "signoff/ccsense.limits.toml",
        "benches": ["offset", "transfer_mismatch"],
        "rows": ["offset", "transfer_mismatch", "transfer_mismatch_50"],
        "options": ["--samples", "50"],
    },
}
SAMPLES = 50

ROW_LINE = re.compile(r"^row (\S+), (.+?): (.*)$")
JUDGED = re.compile(r"^(met|missed) on the (.+?)( \(stretch\))?$")
FIGURE = re.compile(r"^(\S+)(?: ([^\s(]+))? \(([^)]*)\) at (.+)$")
SECTION = re.compile(r"^\.\. section: (\w+)$", re.MULTILINE)


def parse_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        name, status, rest = match.groups()
        row = {"status": status, "detail": rest}
        judged = JUDGED.match(status)
        figure = FIGURE.match(rest)
        if judged and figure:
            row.update(status=judged.group(1), netlist=judged.group(2), stretch=bool(judged.group(3)),
                       value=float(figure.group(1)), unit=figure.group(2) or "", limit=figure.group(3),
                       where=figure.group(4))
        rows[name] = row
    return rows


def parse_bench(stdout, bench):
    for line in stdout.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            pairs = line.split(": ", 1)[1].split(", ")
            return {key: float(value) for key, value in (pair.split("=", 1) for pair in pairs)}
    raise ValueError(f"no figures of {bench} in the output")


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for entry in reader:
            place, _, statistic = entry["where"].partition(", ")
            corner, _, at = place.partition(" ")
            samples = re.fullmatch(r"3sigma of (\d+) samples", statistic)
            if not samples:
                raise ValueError(f"{path}: no sample count in {entry['where']!r}")
            key = (entry["row"], corner, at, int(samples.group(1)))
            values.setdefault(key, []).append(float(entry["value"]))
    return values


def spread(pair):
    if len(pair) != 2:
        raise ValueError(f"expected mean - 3 sigma and mean + 3 sigma, got {len(pair)} values")
    low, high = sorted(pair)
    return (low + high) / 2, (high - low) / 6, low, high


def row_specs(paths=("signoff/ccsense.limits.toml", "signoff/ccsense.toml")):
    """Every [[spec]] row of the configuration, by name."""
    specs = {}
    for path in paths:
        with open(ROOT / path, "rb") as handle:
            specs.update((spec["name"], spec) for spec in tomllib.load(handle).get("spec", []))
    return specs


def stretch_rows():
    """Names of the stretch rows, from the configuration, since signoff's row lines do not mark them."""
    return {name for name, spec in row_specs().items() if spec.get("stretch")}


def own_corners(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def netlists(folder):
    files = sorted(folder.glob("*.spice"))
    schematic = [path.name.removesuffix(".schematic.spice") for path in files if path.name.endswith(".schematic.spice")]
    extracted = [path.stem for path in files if not path.name.endswith(".schematic.spice")]
    if not files:
        raise ValueError(f"no netlists in {folder}")
    parts = [f"{label} of {', '.join(cells)}" for label, cells in
             (("schematic", schematic), ("extracted layout", extracted)) if cells]
    return "; ".join(parts)


def run(sweep, corner, extra):
    out = f"build/sweeps/{sweep['name']}/{corner}"
    command = ["signoff", "sim", sweep["config"], *sweep["benches"], "--corner", corner,
               *sweep["options"], *extra, "-j", JOBS, "--out", out]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(result.stdout + result.stderr)
    print(result.stdout + result.stderr, end="", flush=True)

    record = {"command": " ".join(command), "rows": parse_rows(result.stdout), "problems": []}
    stretch = stretch_rows()
    for name, row in record["rows"].items():
        if "value" in row:
            row["stretch"] = row["stretch"] or name in stretch
    problems = record["problems"]
    if result.returncode not in (0, 1):
        problems.append(f"signoff sim exited with {result.returncode}")
    for name in sweep["rows"]:
        status = record["rows"].get(name, {}).get("status")
        if status not in ("met", "missed"):
            problems.append(f"row {name}: {status or 'no verdict'}")
    missed = [row for row in record["rows"].values() if row["status"] == "missed" and not row["stretch"]]
    if result.returncode == 1 and not missed:
        problems.append("signoff sim failed with no missed row")

    record["netlists"] = "unknown"
    try:
        record["netlists"] = netlists(ROOT / out / "netlists")
        if sweep["name"] == "crossings":
            record["function"] = parse_bench(result.stdout, "function")
        else:
            record["values"] = read_values(ROOT / out / "spec" / "values.csv")
    except (OSError, ValueError) as error:
        problems.append(str(error))
    return record


def number(value):
    return f"{value:.3g}"


def cell(row):
    if row.get("status") not in ("met", "missed"):
        return "not measured"
    text = number(row["value"])
    return text + " (missed)" if row["status"] == "missed" else text


def table(header, rows):
    widths = [max(len(line[index]) for line in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def limit_of(records, name):
    for record in records.values():
        row = record["rows"].get(name, {})
        if "limit" in row:
            unit = f" {row['unit']}" if row["unit"] else ""
            return row["limit"] + unit + (", stretch" if row["stretch"] else "")
    return "unknown"


def verdicts(names, records, place):
    sentences = []
    for name in names:
        missed = [f"{corner} ({number(record['rows'][name]['value'])})" for corner, record in records.items()
                  if record["rows"].get(name, {}).get("status") == "missed"]
        if missed:
            sentences.append(f"{name} is missed at {', '.join(missed)}.")
    met = [name for name in names if all(record["rows"].get(name, {}).get("status") == "met"
                                         for record in records.values())]
    if met:
        sentences.append(f"{', '.join(met)} {'is' if len(met) == 1 else 'are'} met at every {place}.")
    return " ".join(sentences)


def runs_text(records):
    commands = "\n".join("   " + record["command"] for record in records.values())
    sources = table(["Corner", "Netlists"], [[corner, record["netlists"]] for corner, record in records.items()])
    return f"The runs were made from the project root with::\n\n{commands}\n\n{sources}\n"


def crossings_text(sweep, records, corners):
    passives = {("high", "high"): "high", ("low", "low"): "low"}
    corner_rows = [[c["name"], c["process"], f"{c['vdd']} V", f"{c['temp']} C",
                    passives.get((c.get("res"), c.get("cap")), "nominal")] for c in corners]
    figure_rows = [[name, limit_of(records, name), *(cell(record["rows"].get(name, {})) for record in records.values())]
                   for name in sweep["rows"]]
    keys = ["plateaus", "worst_offset_mv", "worst_transfer_pct", "worst_gain_pct"]
    function_rows = [[corner, *(number(record.get("function", {}).get(key, float("nan"))) for key in keys)]
                     for corner, record in records.items()]
    summary = verdicts(sweep["rows"], records, "crossing")
    return f"""Crossings
---------

The locked corners pair slow transistors with high resistors and capacitors at 1.7 V, and fast
transistors with low ones at 1.9 V. The crossings below are combinations that the specification's
ranges (VDD 1.7 to 1.9 V, -40 to 125 C, resistors and capacitors high or low) allow and the locked
corners do not hold. They are defined in ``sweeps/crossings.toml``, which includes
``signoff/ccsense.toml``, so the testbenches, rows and netlists are those of sign-off.

{table(["Corner", "Process", "VDD", "Temperature", "Resistors, capacitors"], corner_rows)}

The function testbench exercises bias, core and buffer together. The bias block is further shown by
wakeup (enable and kick) and startup (supply ramp), the core by transfer, offset, stability and
recovery (Y held below ground), and the buffer by bandwidth. Every figure is one nominal run at the
row's vy, except offset, which is the worst of mean plus and minus 3 sigma over {SAMPLES} mismatch
samples at vy 0.05 and 0.5 V, as in its row.

{table(["Row", "Limit", *records], figure_rows)}

{summary}

The function testbench also prints the worst of each of its checks over the plateaus from 0.05 to
0.5 V (limits 10 mV, 2% and 5%).

{table(["Corner", "Plateaus", "Offset (mV)", "Transfer (%)", "Gain (%)"], function_rows)}

IREF stays at 10 uA. Every testbench sets it with a fixed current source and no parameter, so 8 and
12 uA cannot be run without changing a testbench, and were not run.

{runs_text(records)}"""


def mismatch_text(sweep, records, corners):
    figure_rows = []
    for name in sweep["rows"]:
        limit = limit_of(records, name)
        for corner, record in records.items():
            row = record["rows"].get(name, {})
            status = row.get("status") if row.get("status") in ("met", "missed") else "not measured"
            points = sorted(key for key in record.get("values", {}) if key[0] == name and key[1] == corner)
            if not points:
                figure_rows.append([name, corner, "", "", "", "", limit, "not measured"])
                record["problems"].append(f"no values of {name}")
            for key in points:
                if key[3] != SAMPLES:
                    record["problems"].append(f"{name} ran {key[3]} samples")
                mean, sigma, low, high = spread(record["values"][key])
                figure_rows.append([f"{name} {key[2]}".strip(), corner, number(mean), number(sigma),
                                    number(low), number(high), limit, status])
    summary = verdicts(sweep["rows"], records, "corner")
    return f"""Mismatch
--------

The offset testbench (vy 0.05 and 0.5 V) and the transfer_mismatch testbench run {SAMPLES} mismatch
samples with signoff's fixed seeds at each locked corner. Mean and sigma are recovered from the
mean minus and plus 3 sigma that signoff writes to ``spec/values.csv``. The row's verdict covers
every vy at that corner, and a missed row names its worst value.

{table(["Figure", "Corner", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Limit", "Row"], figure_rows)}

{summary}

{runs_text(records)}"""


HEADER = """Corner crossings and mismatch
=============================

.. generated by sweeps/tables.py

This file is generated by ``sweeps/tables.py``. ``make crossings`` (``python3 sweeps/tables.py
crossings``) and ``make mismatch`` (``python3 sweeps/tables.py mismatch``) each rewrite their own
section, and neither runs in CI. A figure marked "missed" lies outside its row's limit, and "not
measured" marks a run that gave no figure, after which the command exits non-zero. Each section
ends with its runs and says for each whether a block was simulated from its schematic or from its
extracted layout. The option ``--schematic`` (``make crossings SWEEP_OPTIONS=--schematic``) holds
every block to its schematic where signoff/ccsense.toml names a layout.
"""


def report(records, doc):
    """Exit status of a sweep: every corner's problems printed, and 1 if there were any."""
    problems = [f"{corner}: {problem}" for corner, record in records.items() for problem in record["problems"]]
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    print(f"wrote {doc}")
    return 1 if problems else 0


def write_section(name, text):
    sections = {key: f"{key.capitalize()}\n{'-' * len(key)}\n\nNot run yet.\n" for key in SWEEPS}
    if DOC.exists():
        parts = SECTION.split(DOC.read_text())
        sections.update((key, body.strip("\n") + "\n") for key, body in zip(parts[1::2], parts[2::2]))
    sections[name] = text
    DOC.write_text(HEADER + "".join(f"\n.. section: {key}\n\n{sections[key]}" for key in SWEEPS))


def main(argv):
    if not argv or argv[0] not in SWEEPS or set(argv[1:]) - {"--schematic"}:
        print(f"usage: tables.py {'|'.join(SWEEPS)} [--schematic]", file=sys.stderr)
        return 2
    name = argv[0]
    sweep = dict(SWEEPS[name], name=name)
    corners = own_corners(sweep["corners_from"])
    records = {corner["name"]: run(sweep, corner["name"], argv[1:]) for corner in corners}
    render = crossings_text if name == "crossings" else mismatch_text
    write_section(name, render(sweep, records, corners))

    return report(records, DOC)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
