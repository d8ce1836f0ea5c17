#!/usr/bin/env python3
import os
import re
import statistics
import subprocess
import sys

from tables import ROOT, netlists, number, own_corners, report, table

DOC = ROOT / "doc" / "trim_codes.rst"
CONFIG = "signoff/ccsense.toml"
GAINS = (0, 1, 2, 3)
SAMPLES = int(os.environ.get("TRIM_SAMPLES", "50"))
JOBS = os.environ.get("TRIM_JOBS", "3")

RUN_FOLDER = re.compile(r"^(?P<corner>.+)_gain_(?P<gain>[0-9.]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SEARCH_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)$", re.MULTILINE)


def read_figures(path):
    """Figures printed by one sample's post step; an empty dict when it printed none."""
    if not path.is_file():
        return {}
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return {}
    return figures


def search_time(path):
    """Analysis time up to the end of the search, the first that the deck prints."""
    if not path.is_file():
        return None
    found = SEARCH_TIME.search(path.read_text(errors="replace"))
    return float(found.group(1)) if found else None


def collect(folder, corner, key, gains=GAINS, samples=SAMPLES):
    """Figures of every sample at every gain code, and how many samples gave no figure under key."""
    runs = {gain: {} for gain in gains}
    for run in sorted(folder.glob("*")):
        match = RUN_FOLDER.match(run.name)
        if not match or match.group("corner") != corner:
            continue
        gain = round(float(match.group("gain")))
        if gain not in runs:
            raise ValueError(f"{run}: gain code {gain} was not asked for")
        figures = read_figures(run / "post.log")
        figures["search_s"] = search_time(run / "run.log")
        runs[gain][int(match.group("sample"))] = figures

    results = {}
    for gain, found in runs.items():
        good = [figures for figures in found.values() if key in figures]
        results[gain] = {"good": good, "failed": samples - len(good)}
    return results


def spread(values):
    """Mean, sample sigma, mean + 3 sigma and largest value."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} samples, too few for a sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean + 3 * sigma, max(values)


def simulate(bench, corner, extra):
    """One bench over every gain code and sample at one corner; the run folders and a problem, if any."""
    out = f"build/trim-codes/{corner}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(SAMPLES),
               "--at", "gain=" + ",".join(map(str, GAINS)), "-j", JOBS, "--out", out, *extra]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(result.stdout + result.stderr)
    print(result.stdout + result.stderr, end="", flush=True)
    problem = None if result.returncode in (0, 1) else f"signoff sim {bench} exited with {result.returncode}"
    return " ".join(command), ROOT / out, problem


def run(corner, extra):
    record = {"commands": [], "problems": [], "netlists": "unknown", "trimmed": {}, "untrimmed": {}}
    for bench, key, name in (("trim", "trimmed_error_pct", "trimmed"), ("gain", "error_pct", "untrimmed")):
        command, out, problem = simulate(bench, corner, extra)
        record["commands"].append(command)
        if problem:
            record["problems"].append(problem)
        try:
            record["netlists"] = netlists(out / "netlists")
            record[name] = collect(out / "spec" / bench, corner, key, GAINS, SAMPLES)
        except (OSError, ValueError) as error:
            record["problems"].append(str(error))
    return record


def figure_rows(records):
    rows = []
    for gain in GAINS:
        for corner, record in records.items():
            cells = [str(gain), f"{(gain + 1) / 2:g}", corner]
            trimmed = record["trimmed"].get(gain)
            untrimmed = record["untrimmed"].get(gain)
            if trimmed is None or untrimmed is None:
                record["problems"].append(f"gain code {gain}: not measured")
                rows.append(cells + ["0", str(SAMPLES), *["not measured"] * 8])
                continue
            for result, label in ((trimmed, "trimmed"), (untrimmed, "untrimmed")):
                if result["failed"]:
                    record["problems"].append(
                        f"gain code {gain}: {result['failed']} of {SAMPLES} {label} samples gave no figures")
            cells += [str(len(trimmed["good"])), str(trimmed["failed"])]
            try:
                trimmed_spread = spread([figures["trimmed_error_pct"] for figures in trimmed["good"]])
                untrimmed_spread = spread([figures["error_pct"] for figures in untrimmed["good"]])
            except ValueError as error:
                record["problems"].append(f"gain code {gain}: {error}")
                rows.append(cells + ["not measured"] * 8)
                continue
            times = [figures["search_s"] for figures in trimmed["good"] if figures["search_s"] is not None]
            cells += [number(value) for value in trimmed_spread]
            cells += [str(untrimmed["failed"]), number(untrimmed_spread[2]), number(untrimmed_spread[3]),
                      number(statistics.fmean(times)) if times else "not read"]
            rows.append(cells)
    return rows


def document(records):
    header = ["Gain code", "kG", "Corner", "Samples", "Failed", "Trimmed mean", "Sigma", "Mean + 3 sigma", "Worst",
              "Untrimmed failed", "Untrimmed mean + 3 sigma", "Untrimmed worst", "Search (s)"]
    commands = "\n".join("   " + command for record in records.values() for command in record["commands"])
    sources = table(["Corner", "Netlists"], [[corner, record["netlists"]] for corner, record in records.items()])
    return f"""Trim at every gain code
=======================

.. generated by sweeps/trim_codes.py

The trim search of the trim testbench runs at 27 C and 1.8 V in each mismatch sample. It sets the
row's gain code, finds the trim code whose worse error of iZ/(kG iX) - 1 at vy 0.05 and 0.5 V is
least, and then sweeps Y at the corner's own temperature and supply with that code. The figures
below are the worst \\|iZ/(kG iX) - 1\\| from 5 to 50 uA at the corner over {SAMPLES} samples with
signoff's fixed seeds, in %, with kG read from the gain pins. The untrimmed columns hold the gain
testbench's figure, the same error at the mid code 292, over the same samples, since both benches
draw each sample from the same seed. Sigma is the sample standard deviation, as in signoff's
3sigma statistic.

{table(header, figure_rows(records))}

A failed sample is one whose run or post step gave no figures, and it is left out of the mean and
sigma. The search time is ngspice's analysis time up to the end of the search, from the sample's
log. This file is written by ``make trim-codes`` (``python3 sweeps/trim_codes.py``), which does not
run in CI. The runs were made from the project root with::

{commands}

{sources}
"""


def main(argv):
    if set(argv) - {"--schematic"}:
        print("usage: trim_codes.py [--schematic]", file=sys.stderr)
        return 2
    records = {corner["name"]: run(corner["name"], argv) for corner in own_corners("signoff/ccsense.limits.toml")}
    text = document(records)
    DOC.write_text(text)

    return report(records, DOC)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
