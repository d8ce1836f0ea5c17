#!/usr/bin/env python3
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ccsense.measure import MeasureError, final_value, plateau_ends, read_table, rising_edges  # noqa: E402
from sweeps.tables import netlists, number, own_corners, parse_bench, parse_rows, row_specs, table  # noqa: E402

GENERATOR = "doc/datasheet.py"
DATASHEET = ROOT / "doc" / "datasheet.rst"
CONFIG = "signoff/ccsense.toml"
LIMITS = "signoff/ccsense.limits.toml"
CORE_CONFIG = "signoff/ccsense_core.toml"
PENDING = ROOT / "signoff" / "pending"
MODEL_TEXT = ROOT / "build" / "model-corners" / "model.txt"
BUILD = "build/datasheet"
JOBS = "2"

BENCHES = ["function", "transfer", "bandwidth", "wakeup", "wakeup_rearm", "from_zero", "enable_z", "recovery",
           "overrange", "stability", "startup", "powerdown", "active", "xres", "supply", "noref"]
VY_SWEEP = [0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5]
WAKEUP_VY = [0.05, 0.1, 0.3]
CORNERS = [corner["name"] for corner in own_corners(LIMITS)]
MISMATCH_PLACE = "*Corner crossings and mismatch*, section Mismatch (``make mismatch``)"

ROWS = ["function", "function_tt", "transfer", "transfer_fine", "bandwidth", "offset", "transfer_mismatch",
        "transfer_mismatch_50", "wakeup", "wakeup_rearm", "wakeup_low", "from_zero", "enable_z", "enable_z_device",
        "recovery", "overrange", "stability", "startup", "powerdown", "active", "supply_rejection", "xres", "aid_off",
        "noref", "noref_hold", "model_bandwidth", "model_rx"]
MISMATCH_ROWS = f"they are 50-sample mismatch rows, whose figures at every corner are kept in {MISMATCH_PLACE}"
GAIN_ROWS = "they are judged at every gain code by ``signoff run``, and this datasheet shows the default gain code"
TRIM_ROWS = "they are 50-sample mismatch rows of the trim, which ``signoff run`` judges"
ROWS_NOT_RUN = {
    "offset": MISMATCH_ROWS,
    "transfer_mismatch": MISMATCH_ROWS,
    "transfer_mismatch_50": MISMATCH_ROWS,
    "aid_off": "it is a 50-sample mismatch row at ss_hot, which ``signoff run`` judges",
    "gain": GAIN_ROWS,
    "y_current": GAIN_ROWS,
    "bandwidth_gain": GAIN_ROWS,
    "gain_step": GAIN_ROWS,
    "transfer_trimmed": TRIM_ROWS,
    "transfer_trimmed_gain2": TRIM_ROWS,
    "transfer_trimmed_fine": TRIM_ROWS,
    "trim_step": TRIM_ROWS,
    "trim_range_low": TRIM_ROWS,
    "trim_range_high": TRIM_ROWS,
}
MODEL_BESIDE = {"bandwidth": "f3db_model_mhz"}

BESIDE = [
    ("bandwidth at vy 0.1 V (MHz)", "bandwidth", "vy=0.3", "f3db_vy010_mhz"),
    ("bandwidth at vy 0.05 V (MHz)", "bandwidth", "vy=0.3", "f3db_vy005_mhz"),
    ("iZ overshoot after Y returns from -0.3 to 0.3 V (%)", "recovery", "vy=0.3", "overshoot_pct"),
    ("Y current while Y is held at -0.3 V, into the pin (uA)", "recovery", "vy=0.3", "iy_ua"),
    ("iZ settling after Y returns from -0.3 to 0.05 V (ns)", "recovery", "vy=0.3", "settle_low_ns"),
    ("iZ overshoot after Y returns from -0.3 to 0.05 V (%)", "recovery", "vy=0.3", "overshoot_low_pct"),
    ("iZ below final 50 ns after Y steps from 0 to 0.05 V (%)", "from_zero", "vy=0.05", "iz_low_pct_50ns"),
    ("iZ below final 50 ns after Y steps from 0 to 0.3 V (%)", "from_zero", "vy=0.3", "iz_low_pct_50ns"),
    ("time of the lowest Z after the EN edge, vy 0.05 V (ns)", "enable_z", "tiref=0.0 vy=0.05", "z_min_ns"),
    ("lowest Z, IREF 10 ns after the EN edge, vy 0.05 V (V)", "enable_z", "tiref=1.1e-07 vy=0.05", "z_min_v"),
    ("lowest Z, IREF 500 ns after the EN edge, vy 0.05 V (V)", "enable_z", "tiref=6e-07 vy=0.05", "z_min_v"),
    ("largest source-drain voltage of MP6C, vy 0.05 V (V)", "enable_z", "tiref=0.0 vy=0.05", "mp6c_vsd_max_v"),
    ("largest gate-drain voltage of MP6C, vy 0.05 V (V)", "enable_z", "tiref=0.0 vy=0.05", "mp6c_vgd_max_v"),
    ("largest voltage across the buffer's follower, vy 0.3 V (V)", "enable_z", "tiref=0.0 vy=0.3", "follower_max_v"),
    ("largest voltage across the follower's cascode, vy 0.3 V (V)", "enable_z", "tiref=0.0 vy=0.3", "cascode_max_v"),
    ("OUT/VDD at 1 MHz (dB)", "supply", "", "psrr_out_1mhz_db"),
    ("OUT/VDD at 10 MHz (dB)", "supply", "", "psrr_out_10mhz_db"),
    ("Z/VDD at 1 MHz (dB)", "supply", "", "psrr_z_1mhz_db"),
    ("Z/VDD at 10 MHz (dB)", "supply", "", "psrr_z_10mhz_db"),
]

# label, bench, levels (vy, or a whole swept point), figure, row that judges it, and the worst of the levels
START = [
    ("wake-up from the EN edge, vy 0.05 V (ns)", "wakeup", [0.05], "settle_ns", "wakeup_low", max),
    ("wake-up from the EN edge, vy 0.1 V (ns)", "wakeup", [0.1], "settle_ns", "wakeup_low", max),
    ("wake-up from the EN edge, vy 0.3 V (ns)", "wakeup", [0.3], "settle_ns", "wakeup", max),
    ("step from 1 us at 0 V to 0.05 V (ns)", "from_zero", [0.05], "settle_ns", "from_zero", max),
    ("step from 1 us at 0 V to 0.3 V (ns)", "from_zero", [0.3], "settle_ns", "from_zero", max),
    ("iZ below final 50 ns after the step to 0.05 V (%)", "from_zero", [0.05], "iz_low_pct_50ns", None, max),
    ("iZ below final 50 ns after the step to 0.3 V (%)", "from_zero", [0.3], "iz_low_pct_50ns", None, max),
    ("return from -0.3 V to 0.05 V (ns)", "recovery", [0.3], "settle_low_ns", None, max),
    ("lowest Z during enable, IREF present or late (V)", "enable_z",
     [f"tiref={tiref} vy={vy:g}" for tiref in ("0.0", "1.1e-07", "6e-07") for vy in (0.05, 0.3)], "z_min_v", "enable_z",
     min),
]

MODEL_WORDS = {
    "bw_error_pct": "model bandwidth against the transistors, |ratio - 1|",
    "f3db_transistors_mhz": "bandwidth of the transistors in the same run, vy 0.3 V",
    "f3db_model_mhz": "bandwidth of the model, vy 0.3 V",
    "alpha": "current gain from X to Z",
    "z_offset_na": "Z current at zero X current",
    "beta": "voltage gain from Y to the open X port",
    "f_beta_mhz": "pole of the voltage gain's doublet",
    "f_beta_zero_mhz": "zero of the voltage gain's doublet",
    "f_beta2_mhz": "far pole of the voltage gain",
    "offset_mv": "offset of Vx at zero Vy and iX",
    "rx_ohm": "resistance seen into X at low frequency",
    "lx_uh": "first inductive section of X",
    "rp_ohm": "resistance across lx",
    "l2_uh": "second inductive section of X",
    "r2_ohm": "resistance across l2",
    "cx_ff": "capacitance across the X port",
    "gy_us": "conductance seen into Y",
    "cy_ff": "capacitance at Y",
    "ro_mohm": "resistance seen into Z",
    "co_ff": "capacitance at Z",
    "f_d2_mhz": "pole pair of the mirror's diode node",
    "q_d2": "quality factor of that pole pair",
    "f_zero_mhz": "right-half-plane zero of the current gain",
    "buffer_gain": "buffer gain, Z to OUT",
    "f_buffer_mhz": "first pole of the buffer into 1 pF",
    "f_buffer2_mhz": "second pole of the buffer",
    "cgs_buffer_ff": "gate-source capacitance of the buffer's follower",
    "rx_load_kohm": "Rx",
    "rz_load_kohm": "Rz",
    "transfer_error_pct": "worst |iZ/iX - 1|, 5 to 50 uA",
    "follower_noise_nv": "noise of the follower pair, in series with X",
    "mirror_noise_pa": "noise current of the mirror into Z",
    "buffer_noise_nv": "noise of the buffer, at its input",
    "bias_noise_nv": "noise of the bias lines, at OUT",
    "rx_noise_ratio": "Rx noise against 4kT Rx",
    "rz_noise_ratio": "Rz noise against 4kT/Rz",
    "noise_transistors_1mhz_nv": "noise at OUT at 1 MHz, transistors",
    "noise_model_1mhz_nv": "noise at OUT at 1 MHz, model",
    "noise_error_10mhz_pct": "model noise against the transistors at 10 MHz",
    "noise_transistors_uv": "noise at OUT from 1 kHz to 100 MHz, transistors",
    "noise_model_uv": "noise at OUT from 1 kHz to 100 MHz, model",
    "fit_error_pct": "worst error of the port fits below 100 MHz",
}
UNITS = {"pct": "%", "mhz": "MHz", "khz": "kHz", "hz": "Hz", "mv": "mV", "uv": "uV", "nv": "nV/sqrt(Hz)", "v": "V",
         "ohm": "ohm", "kohm": "kohm", "mohm": "Mohm", "ns": "ns", "ua": "uA", "na": "nA", "pa": "pA/sqrt(Hz)", "ma": "mA",
         "db": "dB", "pf": "pF", "ff": "fF", "nh": "nH", "uh": "uH"}

TRUNCATED = re.compile(r"^(.*) and (\d+) more$")
NAMED_UNITS = {"gy_us": "uS"}

BEGIN = re.compile(r"^\.\. begin generated: (\w+)$", re.MULTILINE)
END = re.compile(r"^\.\. end generated: (\w+)$", re.MULTILINE)


class DatasheetError(Exception):
    pass


class TruncatedLine(DatasheetError):
    def __init__(self, line, shown, more):
        super().__init__(f"line cut short after {len(shown)} figures, {more} more: {line[:80]}...")
        self.shown = shown
        self.more = more


@dataclass
class Run:
    command: str
    folder: Path
    stdout: str = ""
    rows: dict = field(default_factory=dict)
    netlists: str = "unknown"
    problems: list = field(default_factory=list)


# parsing

def bench_figures(stdout, bench, corner, at=""):
    """Figures of one bench line, picked by bench, corner and swept value, in printed order."""
    head = " ".join(part for part in (bench, corner, at) if part) + ":"
    lines = [line for line in stdout.splitlines() if line.startswith(head + " ")]
    if len(lines) != 1:
        raise DatasheetError(f"{len(lines)} lines of '{head[:-1]}' in the output, wanted one")
    line = lines[0]
    cut = TRUNCATED.match(line)
    try:
        if cut:
            raise TruncatedLine(line, parse_bench(cut.group(1), bench), int(cut.group(2)))
        return parse_bench(line, bench)
    except ValueError:
        raise DatasheetError(f"unparsed line: {line}") from None


def logged_figures(text, shown, more):
    """Every figure of a command bench's log, which must hold the ones printed and exactly ``more`` besides."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise DatasheetError(f"unparsed line in the log: {line}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"unparsed line in the log: {line}") from None
    if len(figures) != len(shown) + more:
        raise DatasheetError(f"the log holds {len(figures)} figures, the output {len(shown)} and {more} more")
    for name, value in shown.items():
        if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"the log does not hold {name} = {value:g} as printed")
    return figures


def model_figures(text, corners, log_of):
    """Model figures at each corner, from the log that ``log_of(corner)`` reads where the printed line is cut short."""
    figures = {}
    for corner in corners:
        try:
            figures[corner] = bench_figures(text, "model", corner)
        except TruncatedLine as cut:
            figures[corner] = logged_figures(log_of(corner), cut.shown, cut.more)
    names = []
    for values in figures.values():
        names += [name for name in values if name not in names]
    return names, figures


def model_log(corner):
    logs = sorted(MODEL_TEXT.parent.glob(f"**/spec/model/{corner}/command.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{MODEL_TEXT.name} cuts the model figures short at {corner}, and {len(logs)} logs "
                             f"of that run lie under {MODEL_TEXT.parent}, wanted one")
    return logs[0].read_text()


def plain(text):
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*")


def unit_of(name):
    if name in NAMED_UNITS:
        return NAMED_UNITS[name]
    suffix = name.rsplit("_", 1)[-1]
    return UNITS.get(suffix, "") if "_" in name else ""


def pending_items(text):
    items = []
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"pending: no reason in {line!r}")
        items.append((parts[0], parts[1].strip()))
    if not items:
        raise DatasheetError("pending: empty list")
    return items


def replace_blocks(text, blocks):
    """The text with every generated block replaced, each named once by a begin and an end marker."""
    begins = BEGIN.findall(text)
    ends = END.findall(text)
    if begins != ends:
        raise DatasheetError(f"unmatched markers: begin {begins}, end {ends}")
    if len(set(begins)) != len(begins):
        raise DatasheetError(f"repeated markers in {begins}")
    if set(begins) != set(blocks):
        raise DatasheetError(f"markers {sorted(begins)} do not match the blocks {sorted(blocks)}")
    for name, body in blocks.items():
        pattern = re.compile(rf"(^\.\. begin generated: {name}\n).*?(^\.\. end generated: {name}$)",
                             re.MULTILINE | re.DOTALL)
        text = pattern.sub(lambda match: match.group(1) + "\n" + body.strip("\n") + "\n\n" + match.group(2), text)
    return text


# figures

def transfer_curve(data, low=1e-6, high=60e-6):
    """iX in uA and iZ/iX - 1 in % over iX from low to high."""
    ix, iz = data["ix"], data["iz"]
    inside = (ix >= low) & (ix <= high)
    if inside.sum() < 2:
        raise DatasheetError(f"transfer: fewer than two points from {low * 1e6:g} to {high * 1e6:g} uA")
    return ix[inside] * 1e6, 100 * (iz[inside] / ix[inside] - 1)


def wakeup_curve(data):
    """Time from the EN edge in ns, iZ in uA and iZ over its final value."""
    t = data["time"]
    edges = rising_edges(t, data["en"], 0.5 * float(np.max(data["vdd"])))
    if not edges:
        raise DatasheetError("wakeup: no rising edge on EN")
    final = final_value(t, data["iz"], edges[0], 0.1, "wakeup")[1]
    return (t - edges[0]) * 1e9, data["iz"] * 1e6, data["iz"] / final


def wakeup_settles(stdout, corners, levels):
    """Settling time in ns of the wakeup testbench at each (corner, vy), from the runs' output."""
    settles = {}
    for corner in corners:
        for vy in levels:
            figures = bench_figures(stdout, "wakeup", corner, f"vy={vy:g}")
            if "settle_ns" not in figures:
                raise DatasheetError(f"wakeup at {corner}, vy {vy:g} V printed no settle_ns")
            settles[corner, vy] = figures["settle_ns"]
    return settles


def start_figures(stdout, corners, lines=START):
    """Each start line's figure at each corner, the worst of its levels, from the runs' output."""
    values = {}
    for label, bench, levels, key, _, worst in lines:
        for corner in corners:
            found = []
            for level in levels:
                at = level if isinstance(level, str) else f"vy={level:g}"
                figures = bench_figures(stdout, bench, corner, at)
                if key not in figures:
                    raise DatasheetError(f"{bench} at {corner}, {at} printed no {key}")
                found.append(figures[key])
            values[label, corner] = worst(found)
    return values


def wakeup_span(settles, least=300.0, most=1000.0):
    """End of the time axis in ns, past the slowest settling but within the testbench's 1 us after the edge."""
    if not settles:
        raise DatasheetError("no wake-up settling time to show")
    return min(most, max(least, 1.15 * max(settles.values())))


def out_plateaus(data, figures):
    """(Y source level, OUT) at each plateau of the staircase, OUT as the bench printed it."""
    levels = [level for level, _ in plateau_ends(data["time"], data["vsrc"])]
    printed = sorted((int(match.group(1)), value) for name, value in figures.items()
                     if (match := re.fullmatch(r"out_(\d+)_v", name)))
    if [index for index, _ in printed] != list(range(len(printed))):
        raise DatasheetError(f"function: OUT printed at plateaus {[index for index, _ in printed]}")
    if len(printed) != len(levels) or len(levels) < 2:
        raise DatasheetError(f"function: {len(levels)} plateaus in the data, OUT printed at {len(printed)}")
    return [(round(level, 6), value) for level, (_, value) in zip(levels, printed)]


def level_shift(plateaus, low=0.05, high=0.5):
    """Range of OUT over the corners, its largest spread at one input, and the signal span at each corner.

    ``plateaus`` maps each corner to its (level, OUT) pairs. Levels outside low..high are left out, and a
    level visited twice counts by its first visit for the spread and the span.
    """
    inside = {corner: [(level, out) for level, out in pairs if low - 1e-6 <= level <= high + 1e-6]
              for corner, pairs in plateaus.items()}
    points = [(out, corner, level) for corner, pairs in inside.items() for level, out in pairs]
    if not points:
        raise DatasheetError(f"level shift: no plateau from {low:g} to {high:g} V")
    first = {corner: {} for corner in inside}
    for corner, pairs in inside.items():
        for level, out in pairs:
            first[corner].setdefault(level, out)
    levels = sorted(set.intersection(*(set(values) for values in first.values())))
    if low not in levels or high not in levels:
        raise DatasheetError(f"level shift: plateaus at {low:g} and {high:g} V are needed at every corner")
    spreads = [(max(first[c][level] for c in first) - min(first[c][level] for c in first), level)
               for level in levels]
    return {
        "lowest": min(points),
        "highest": max(points),
        "spread": max(spreads),
        "span": {corner: values[high] - values[low] for corner, values in first.items()},
    }


def slowest(bandwidths):
    """Corner with the least bandwidth."""
    if not bandwidths:
        raise DatasheetError("no bandwidth to compare")
    return min(bandwidths, key=bandwidths.get)


def worst_magnitude(values):
    """(value, corner) with the largest magnitude."""
    if not values:
        raise DatasheetError("no values to compare")
    corner = max(values, key=lambda name: abs(values[name]))
    return values[corner], corner


# runs

def config_benches(path):
    with open(ROOT / path, "rb") as handle:
        return [bench["name"] for bench in tomllib.load(handle).get("bench", [])]


def simulate(config, benches, corners, out, options=()):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), *options, "-j", JOBS,
               "--out", out]
    run = Run(" ".join(command), ROOT / out)
    print("$ " + run.command, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "sim.log").write_text(result.stdout + result.stderr)
    run.stdout = result.stdout
    run.rows = parse_rows(result.stdout)
    if result.returncode not in (0, 1):
        run.problems.append(f"signoff sim exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    try:
        run.netlists = netlists(run.folder / "netlists")
    except ValueError as error:
        run.problems.append(str(error))
    return run


def data_file(run, bench, corner, at=""):
    place = corner + ("_" + at.replace("=", "_") if at else "")
    path = run.folder / "spec" / bench / place / f"{bench}.dat"
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(ROOT)}: no such file")
    return path


def source(*groups):
    return " and ".join(f"the {group}" for group in groups) + " (`Runs`_)"


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}


def save(figure, name, origin):
    note = f"generated by {GENERATOR}, {origin}"
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(ROOT / "doc" / name, dpi=100, metadata={"Comment": note})
    pyplot().close(figure)


# the datasheet

class Datasheet:
    def __init__(self):
        self.problems = []
        self.specs = row_specs()
        self.corners = own_corners(LIMITS)
        self.known = config_benches(CONFIG)
        self.benches = [bench for bench in BENCHES if bench in self.known]
        self.absent = {bench: f"the {bench} testbench is not in {CONFIG}" for bench in BENCHES
                       if bench not in self.known}
        self.schematic = {}
        self.extracted = {}
        self.sweep = None
        self.junction = None
        self.noise = None
        self.groups = {}

    def fail(self, text):
        self.problems.append(text)

    def simulate(self):
        for corner in CORNERS:
            self.schematic[corner] = simulate(CONFIG, self.benches, [corner], f"{BUILD}/schematic/{corner}",
                                              ["--schematic"])
            self.extracted[corner] = simulate(CONFIG, self.benches, [corner], f"{BUILD}/extracted/{corner}")
        if "bandwidth" in self.known:
            self.sweep = simulate(CONFIG, ["bandwidth"], CORNERS, f"{BUILD}/bandwidth_vy",
                                  ["--at", "vy=" + ",".join(f"{vy:g}" for vy in VY_SWEEP)])
        if "junction" in config_benches(CORE_CONFIG):
            self.junction = simulate(CORE_CONFIG, ["junction"], CORNERS, f"{BUILD}/junction")
        if "model" in self.known:
            self.noise = simulate(CONFIG, ["model"], ["tt"], f"{BUILD}/model")
        self.groups = {"schematic runs": list(self.schematic.values()),
                       "extracted runs": list(self.extracted.values()),
                       "bandwidth sweep": [self.sweep],
                       "junction run": [self.junction], "noise run": [self.noise]}
        self.groups = {name: runs for name, runs in self.groups.items() if None not in runs}
        for runs in self.groups.values():
            for run in runs:
                self.problems += [f"{run.folder.relative_to(ROOT)}: {problem}" for problem in run.problems]

    def block_runs(self):
        parts = []
        for name, runs in self.groups.items():
            lists = " / ".join(sorted({run.netlists for run in runs}))
            commands = "\n".join("   " + run.command for run in runs)
            parts.append(f"The {name} ({lists})::\n\n{commands}\n")
        return "\n".join(parts)

    def figures(self, run, bench, corner, at=""):
        if bench in self.absent:
            return None
        try:
            return bench_figures(run.stdout, bench, corner, at)
        except DatasheetError as error:
            self.fail(f"{run.folder.relative_to(ROOT)}: {error}")
            return {}

    def cell(self, run, bench, corner, at, key):
        values = self.figures(run, bench, corner, at)
        if values is None:
            return "not run"
        if key not in values:
            if values:
                self.fail(f"{run.folder.relative_to(ROOT)}: {bench} at {corner} printed no {key}")
            return "not measured"
        return number(values[key])

    def model(self):
        if not MODEL_TEXT.is_file():
            self.fail(f"{MODEL_TEXT.relative_to(ROOT)} is missing: run make model-corners first")
            return None
        return model_figures(MODEL_TEXT.read_text(), CORNERS, model_log)

    # blocks

    def block_corners(self):
        passives = {("high", "high"): "high", ("low", "low"): "low"}
        rows = [[c["name"], c["process"], f"{c['vdd']} V", f"{c['temp']} C",
                 passives.get((c.get("res"), c.get("cap")), "nominal")] for c in self.corners]
        return table(["Corner", "Process", "VDD", "Temperature", "Resistors, capacitors"], rows)

    def limit(self, name):
        spec = self.specs[name]
        bounds = [f"{word} {number(spec[key])}" for word, key in (("at least", "min"), ("at most", "max")) if key in spec]
        text = ", ".join(bounds) + (f" {spec['unit']}" if spec.get("unit") else "")
        if spec.get("corners"):
            text += f" at {', '.join(spec['corners'])}"
        if spec.get("stretch"):
            text += ", stretch"
        return text

    def block_rows(self):
        rows = []
        for name in self.row_names():
            spec = self.specs[name]
            samples = f", {spec['samples']} mismatch samples" if spec.get("samples") else ""
            at = spec.get("at", {}).get("vy")
            where = f", vy {', '.join(f'{vy:g}' for vy in np.atleast_1d(at))} V" if at is not None else ""
            rows.append([name, self.limit(name), plain(spec.get("about", "") + where + samples)])
        return table(["Row", "Limit", "Definition"], rows)

    def row_names(self):
        return [name for name in ROWS if name in self.specs] + [name for name in self.specs if name not in ROWS]

    def row_bench(self, name):
        return self.specs[name]["figure"].split(".")[0]

    def row_cell(self, run, name, corner):
        bench = self.row_bench(name)
        if name in ROWS_NOT_RUN:
            return "not run"
        if bench == "model":
            return "model only"
        if bench not in self.benches:
            return "not run"
        row = run.rows.get(name)
        if not row or row["status"] not in ("met", "missed") or not row["where"].startswith(corner):
            self.fail(f"{run.folder.relative_to(ROOT)}: row {name}: {row['status'] if row else 'no verdict'}")
            return "not measured"
        judged = corner in self.specs[name].get("corners", [corner])
        return number(row["value"]) + (" (missed)" if row["status"] == "missed" and judged else "")

    def model_cell(self, model, name, corner):
        figure = self.specs[name]["figure"]
        key = figure.split(".", 1)[1] if figure.startswith("model.") else MODEL_BESIDE.get(name)
        if key is None:
            return ""
        if model is None:
            return "not run"
        if key not in model[1][corner]:
            self.fail(f"model at {corner} printed no {key}")
            return "not measured"
        return number(model[1][corner][key])

    def not_run_reasons(self):
        names = self.row_names()
        grouped = {}
        for name in names:
            bench = self.row_bench(name)
            if name in ROWS_NOT_RUN:
                grouped.setdefault(ROWS_NOT_RUN[name], []).append(name)
            elif bench in self.absent:
                grouped.setdefault(self.absent[bench], []).append(name)
            elif bench not in self.benches and bench != "model":
                reason = f"the {bench} testbench is not among those that {GENERATOR} runs"
                grouped.setdefault(reason, []).append(name)
                self.fail(f"row {name}: {reason}")
        sentences = []
        for reason, rows in grouped.items():
            listed = ", ".join(rows[:-1]) + " and " + rows[-1] if len(rows) > 1 else rows[0]
            sentences.append(f"{listed} {'are' if len(rows) > 1 else 'is'} not run here, because {reason}.")
        return " ".join(sentences)

    def block_electrical(self, model):
        parts = []
        for corner in self.corners:
            name = corner["name"]
            rows = [[row, self.limit(row), self.row_cell(self.schematic[name], row, name),
                     self.row_cell(self.extracted[name], row, name), self.model_cell(model, row, name)]
                    for row in self.row_names()]
            parts.append(f"**{name}** ({corner['vdd']} V, {corner['temp']} C), from the schematic and extracted "
                         f"runs at {name} (`Runs`_)\n\n" + table(["Row", "Limit", "Schematic", "Extracted", "Model"], rows))
        if model:
            model_source = f"The model column comes from ``{MODEL_TEXT.relative_to(ROOT)}`` (``make model-corners``)."
        else:
            model_source = (f"The model column reads \"not run\", because ``{MODEL_TEXT.relative_to(ROOT)}`` is "
                            "missing (``make model-corners`` has not been run).")
        return "\n\n".join(parts) + "\n\n" + self.not_run_reasons() + " " + model_source + "\n"

    def beside_table(self, rows, runs):
        lines = []
        for label, bench, at, key in rows:
            for netlist, by_corner in runs:
                lines.append([label, netlist, *(self.cell(by_corner[c], bench, c, at, key) for c in CORNERS)])
        return table(["Figure", "Netlist", *CORNERS], lines)

    def block_beside(self):
        text = self.beside_table(BESIDE, [("extracted", self.extracted), ("schematic", self.schematic)])
        text += f"\n\nFrom {source('extracted runs', 'schematic runs')}.\n"
        for bench, reason in self.absent.items():
            text += f"\nThe {bench} figures are not run, because {reason}.\n"
        return text

    def plateaus(self):
        result = {}
        for corner in CORNERS:
            run = self.extracted[corner]
            values = self.figures(run, "function", corner)
            try:
                result[corner] = out_plateaus(read_table(data_file(run, "function", corner), ["time", "vsrc"]),
                                              values)
            except (DatasheetError, MeasureError) as error:
                self.fail(f"{run.folder.relative_to(ROOT)}: {error}")
        return result

    def block_level(self):
        plateaus = self.plateaus()
        if len(plateaus) != len(CORNERS):
            return "Not measured: the function testbench gave no OUT plateaus at every corner.\n"
        count = {len(pairs) for pairs in plateaus.values()}
        levels = {tuple(level for level, _ in pairs) for pairs in plateaus.values()}
        if len(count) != 1 or len(levels) != 1:
            self.fail("function: the plateaus differ between corners")
            return "Not measured: the plateaus of the function testbench differ between corners.\n"
        rows = [[str(index + 1), f"{level:g}", *(f"{plateaus[c][index][1]:.3f}" for c in CORNERS)]
                for index, level in enumerate(next(iter(levels)))]
        try:
            shift = level_shift(plateaus)
        except DatasheetError as error:
            self.fail(str(error))
            return f"Not measured: {error}.\n"
        lowest, highest, spread = shift["lowest"], shift["highest"], shift["spread"]
        spans = shift["span"]
        return (table(["Plateau", "Y source (V)", *CORNERS], rows)
                + f"\n\nFrom 0.05 to 0.5 V on Y, OUT lies between {lowest[0]:.2f} V ({lowest[1]}, {lowest[2]:g} V) "
                f"and {highest[0]:.2f} V ({highest[1]}, {highest[2]:g} V). At one input the corners move OUT by up "
                f"to {spread[0]:.2f} V (at {spread[1]:g} V), while the whole input range moves it by "
                f"{min(spans.values()):.3f} to {max(spans.values()):.3f} V at any one corner.\n\n"
                f"OUT at the end of each plateau, from {source('extracted runs')}.\n")

    def block_sweep(self):
        if self.sweep is None:
            self.fail("bandwidth against vy: the bandwidth testbench is not in the configuration")
            return "Not run: the bandwidth testbench is not in the configuration.\n", None
        values = {}
        for corner in CORNERS:
            for vy in VY_SWEEP:
                figures = self.figures(self.sweep, "bandwidth", corner, f"vy={vy:g}")
                if figures and "f3db_mhz" in figures:
                    values[corner, vy] = figures["f3db_mhz"]
        self.check_sweep(values)
        rows = [[f"{vy:g}", *(number(values[c, vy]) if (c, vy) in values else "not measured" for c in CORNERS)]
                for vy in VY_SWEEP]
        return table(["Vy (V)", *(f"{c} (MHz)" for c in CORNERS)], rows) + "\n", values

    def check_sweep(self, values):
        # the bench alters vy to 0.1 and 0.05 V after the swept point, so both runs must agree there
        pairs = [(0.3, "f3db_mhz"), (0.1, "f3db_vy010_mhz"), (0.05, "f3db_vy005_mhz")]
        for corner in CORNERS:
            main = self.figures(self.extracted[corner], "bandwidth", corner, "vy=0.3") or {}
            for vy, key in pairs:
                if (corner, vy) in values and key in main and abs(values[corner, vy] / main[key] - 1) > 0.01:
                    self.fail(f"bandwidth at {corner}, vy {vy:g} V: {values[corner, vy]:.4g} MHz in the sweep "
                              f"against {main[key]:.4g} MHz in the main run")

    def block_powerdown(self):
        rows = [("supply current with EN low (uA)", "powerdown", "vy=0.5", "idd_ua"),
                ("Y current with EN low, into the pin (uA)", "powerdown", "vy=0.5", "iy_ua")]
        text = self.beside_table(rows, [("extracted", self.extracted), ("schematic", self.schematic)])
        text += f"\n\nFrom {source('extracted runs', 'schematic runs')}.\n"
        if self.junction is None:
            self.fail(f"the junction testbench is not in {CORE_CONFIG}")
            return text + f"\nThe well junction estimate is not run: the junction testbench is not in {CORE_CONFIG}.\n"
        junction = [("core devices (nA)", "core_idd_na"), ("p-well junction (nA)", "pwell_na"),
                    ("deep n-well junction (nA)", "deep_na")]
        lines = [[label, *(self.cell(self.junction, "junction", c, "", key) for c in CORNERS)] for label, key in junction]
        return (text + "\nMagic extracts the wells of the drawn core as capacitance only, so the power-down "
                "current above holds no well junction leakage. The junction testbench of the core estimates "
                "it from the kit's diodes at the drawn areas, with the core alone in power-down and Y at 0.5 V.\n\n"
                + table(["Current", *CORNERS], lines) + f"\n\nFrom {source('junction run')}.\n")

    def excursion(self, bench, words):
        """Worst Y current and recovery of one Y excursion testbench over the corners."""
        currents, settles = {}, {}
        for corner in CORNERS:
            figures = self.figures(self.extracted[corner], bench, corner, "vy=0.3" if bench == "recovery" else "")
            if figures and "iy_ua" in figures and "settle_ns" in figures:
                currents[corner], settles[corner] = figures["iy_ua"], figures["settle_ns"]
        if len(currents) != len(CORNERS):
            self.fail(f"ratings: the {bench} testbench gave no figures at every corner")
            return "not measured"
        current, current_corner = worst_magnitude(currents)
        settle, settle_corner = worst_magnitude(settles)
        return (f"up to {abs(current):.0f} uA {words} ({current_corner}), iZ back within 1% in at most "
                f"{settle:.0f} ns ({settle_corner})")

    def block_start(self):
        absent = [self.absent[bench] for bench in dict.fromkeys(line[1] for line in START) if bench in self.absent]
        if absent:
            self.fail(f"start: {'; '.join(absent)}")
            return f"Not run: {'; '.join(absent)}.\n"
        try:
            values = start_figures(self.extracted_output(), CORNERS)
        except DatasheetError as error:
            self.fail(f"start: {error}")
            return f"Not measured: {error}.\n"
        rows = [[label, self.limit(row) if row in self.specs else "", *(number(values[label, c]) for c in CORNERS)]
                for label, _, _, _, row, _ in START]
        return table(["Figure", "Limit", *CORNERS], rows) + f"\n\nFrom {source('extracted runs')}.\n"

    def block_ratings(self):
        rows = [
            ["VDD", "1.7 to 1.9 V", "the specification's range, no stress beyond it simulated"],
            ["EN", "VSS to VDD", "1.8 V CMOS input"],
            ["IREF", "10 uA into the pin", "8 and 12 uA not run"],
            ["Y, above range", "VDD through 1 kohm for 1 us", self.excursion("overrange", "into Y")],
            ["Y, below ground", "-0.3 V through 1 kohm for 1 us", self.excursion("recovery", "out of Y")],
        ]
        return (table(["Pin", "Rating", "Basis"], rows)
                + "\n\nThe Y rows come from the overrange and recovery testbenches, which return Y to 0.3 V after "
                f"the excursion, in {source('extracted runs')}.\n")

    def block_model(self, model):
        if model is None:
            return f"Not run: ``{MODEL_TEXT.relative_to(ROOT)}`` is missing (run ``make model-corners`` first).\n"
        names, figures = model
        rows = [[name, unit_of(name), plain(MODEL_WORDS.get(name, "")),
                 *(f"{figures[c][name]:.4g}" if name in figures[c] else "not printed" for c in CORNERS)]
                for name in names]
        return (table(["Figure", "Unit", "Meaning", *CORNERS], rows)
                + f"\n\nFrom ``{MODEL_TEXT.relative_to(ROOT)}``, the output of ``make model-corners``.\n")

    def block_pending(self):
        try:
            items = pending_items(PENDING.read_text())
        except (OSError, DatasheetError) as error:
            self.fail(str(error))
            return "Not read: signoff/pending could not be read.\n"
        return table(["Item", "Best figure and reason"], [[key, plain(reason)] for key, reason in items]) + "\n"

    # plot blocks

    def plot(self, name, draw, caption):
        try:
            origin = draw()
        except (DatasheetError, MeasureError, OSError, KeyError) as error:
            self.fail(f"{name}: {error}")
            (ROOT / "doc" / name).unlink(missing_ok=True)
            return f"Not drawn: {error}.\n"
        return f".. figure:: {name}\n\n   {caption} From {origin}.\n"

    def draw_transfer(self):
        plt = pyplot()
        figure, axes = plt.subplots(figsize=(6, 4))
        for corner in CORNERS:
            data = read_table(data_file(self.extracted[corner], "transfer", corner), ["ix", "iz"])
            ix, error = transfer_curve(data)
            axes.semilogx(ix, error, color=COLOURS[corner], label=corner)
        axes.axvspan(5, 50, color="0.92", zorder=0, label="5 to 50 uA")
        for limit in (-2, 2):
            axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axes.set(xlabel="iX (uA)", ylabel="iZ/iX - 1 (%)", xlim=(1, 60), ylim=(-3, 3))
        axes.xaxis.set_major_formatter(pyplot().ScalarFormatter())
        axes.set_xticks([1, 2, 5, 10, 20, 50])
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7, ncol=3, loc="lower right")
        save(figure, "transfer_error.png", "extracted core")
        return source("extracted runs")

    def draw_response(self, bandwidths):
        plt = pyplot()
        figure, axes = plt.subplots(figsize=(6, 4))
        corners = ["tt", slowest(bandwidths)]
        for corner in corners:
            for netlist, runs, style in (("schematic", self.schematic, "--"), ("extracted", self.extracted, "-")):
                data = read_table(data_file(runs[corner], "bandwidth", corner, "vy=0.3"), ["frequency", "hout"])
                decibels = 20 * np.log10(data["hout"])
                axes.semilogx(data["frequency"], decibels, style, color=COLOURS[corner], label=f"{corner}, {netlist}")
                f3db = bench_figures(runs[corner].stdout, "bandwidth", corner, "vy=0.3")["f3db_mhz"] * 1e6
                axes.plot([f3db], [decibels[0] - 3], "o", color=COLOURS[corner], markersize=4)
        axes.plot([], [], "o", color="0.4", markersize=4, label="-3 dB points")
        axes.set(xlabel="frequency (Hz)", ylabel="|OUT / Y source| (dB)", xlim=(1e4, 1e9), ylim=(-40, 0))
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7, loc="lower left")
        save(figure, "response.png", "schematic and extracted core")
        return source("schematic runs", "extracted runs")

    def draw_sweep(self, values):
        if values is None or len(values) != len(CORNERS) * len(VY_SWEEP):
            raise DatasheetError("the bandwidth sweep is incomplete")
        plt = pyplot()
        figure, axes = plt.subplots(figsize=(6, 4))
        for corner in CORNERS:
            axes.plot(VY_SWEEP, [values[corner, vy] for vy in VY_SWEEP], "o-", markersize=3, color=COLOURS[corner],
                      label=corner)
        axes.plot([0.3], [20], "v", color="tab:red", markersize=8, label="row: at least 20 MHz at 0.3 V")
        axes.axhline(20, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set(xlabel="Vy (V)", ylabel="-3 dB bandwidth, Y source to OUT (MHz)", xlim=(0, 0.52), ylim=(0, None))
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="upper left")
        save(figure, "bandwidth_vy.png", "extracted core")
        return source("bandwidth sweep")

    def draw_supply(self):
        if "supply" in self.absent:
            raise DatasheetError(self.absent["supply"])
        plt = pyplot()
        figure, axes = plt.subplots(figsize=(6, 4))
        for corner in CORNERS:
            data = read_table(data_file(self.extracted[corner], "supply", corner), ["frequency", "hout", "hz"])
            axes.semilogx(data["frequency"], 20 * np.log10(data["hout"]), "-", color=COLOURS[corner],
                          label=f"{corner}, OUT")
            axes.semilogx(data["frequency"], 20 * np.log10(data["hz"]), ":", color=COLOURS[corner],
                          label=f"{corner}, Z")
        axes.set(xlabel="frequency (Hz)", ylabel="|OUT / VDD|, |Z / VDD| (dB)", xlim=(1e3, 1e9))
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6, ncol=2, loc="best")
        save(figure, "supply_rejection.png", "extracted core")
        return source("extracted runs")

    def extracted_output(self):
        return "\n".join(self.extracted[corner].stdout for corner in CORNERS)

    def draw_wakeup(self):
        if "wakeup" in self.absent:
            raise DatasheetError(self.absent["wakeup"])
        settles = wakeup_settles(self.extracted_output(), CORNERS, WAKEUP_VY)
        plt = pyplot()
        figure, panels = plt.subplots(3, len(WAKEUP_VY), figsize=(9, 6), sharex=True)
        for column, vy in enumerate(WAKEUP_VY):
            upper, middle, lower = panels[:, column]
            for corner in CORNERS:
                data = read_table(data_file(self.extracted[corner], "wakeup", corner, f"vy={vy:g}"),
                                  ["time", "en", "iz", "vdd", "out"])
                since, current, ratio = wakeup_curve(data)
                upper.plot(since, current, color=COLOURS[corner], label=corner)
                middle.plot(since, 100 * (ratio - 1), color=COLOURS[corner])
                lower.plot(since, data["out"], color=COLOURS[corner])
                middle.axvline(settles[corner, vy], color=COLOURS[corner], linewidth=0.6, linestyle=":")
            middle.axhspan(-1, 1, color="0.9", zorder=0)
            for axes in (upper, middle, lower):
                axes.axvline(200, color="tab:red", linestyle="--", linewidth=1)
                axes.grid(True, linewidth=0.3)
            upper.set_title(f"vy {vy:g} V", fontsize=9)
            middle.set(ylim=(-5, 5))
            lower.set(xlabel="time from the EN edge (ns)", xlim=(-20, wakeup_span(settles)))
        panels[0, 0].set(ylabel="iZ (uA)")
        panels[1, 0].set(ylabel="iZ / final - 1 (%)")
        panels[2, 0].set(ylabel="OUT (V)")
        panels[0, -1].legend(fontsize=7, ncol=2, loc="lower right")
        save(figure, "wakeup.png", "extracted core")
        return source("extracted runs")

    def draw_noise(self):
        if self.noise is None:
            raise DatasheetError(f"the model testbench is not in {CONFIG}")
        try:
            bench_figures(self.noise.stdout, "model", "tt")
        except TruncatedLine:
            pass
        data = read_table(self.noise.folder / "spec" / "model" / "tt" / "noise.dat",
                          ["frequency", "onoise", "onoise_model"])
        inside = (data["frequency"] >= 1e3) & (data["frequency"] <= 1e8)
        if inside.sum() < 2:
            raise DatasheetError("noise.dat holds fewer than two points from 1 kHz to 100 MHz")
        plt = pyplot()
        figure, axes = plt.subplots(figsize=(6, 4))
        axes.loglog(data["frequency"][inside], data["onoise"][inside], color="black", label="transistors (.noise)")
        axes.loglog(data["frequency"][inside], data["onoise_model"][inside], "--", color="tab:blue", label="model")
        axes.set(xlabel="frequency (Hz)", ylabel="noise at OUT (V/sqrt(Hz))", xlim=(1e3, 1e8))
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
        save(figure, "noise.png", "transistors (.noise) and model, tt")
        return source("noise run")

    def blocks(self):
        model = None
        try:
            model = self.model()
        except DatasheetError as error:
            self.fail(f"model-corners: {error}")
        sweep_table, sweep_values = self.block_sweep()
        bandwidths = {c: (self.figures(self.extracted[c], "bandwidth", c, "vy=0.3") or {}).get("f3db_mhz")
                      for c in CORNERS}
        bandwidths = {c: value for c, value in bandwidths.items() if value is not None}
        return {
            "corners": self.block_corners(),
            "ratings": self.block_ratings(),
            "rows": self.block_rows(),
            "electrical": self.block_electrical(model),
            "beside": self.block_beside(),
            "level": self.block_level(),
            "transfer": self.plot("transfer_error.png", self.draw_transfer,
                                  "Transfer error against the X current at every corner, with the 5 to 50 uA window "
                                  "of the transfer row and its 2% limit."),
            "response": self.plot("response.png", lambda: self.draw_response(bandwidths),
                                  "Response from the Y source to OUT at vy 0.3 V, at tt and at the corner of least "
                                  "bandwidth, with each -3 dB point marked."),
            "sweep": sweep_table + "\n" + self.plot(
                "bandwidth_vy.png", lambda: self.draw_sweep(sweep_values),
                "Bandwidth from the Y source to OUT against the input level, with the 20 MHz floor of the "
                "bandwidth row at 0.3 V."),
            "supply": self.plot("supply_rejection.png", self.draw_supply,
                                "Gain from the VDD pin to OUT (solid) and to Z (dotted) at vy 0.3 V."),
            "noise": self.plot("noise.png", self.draw_noise,
                               "Output noise density at OUT at tt, from the transistors' .noise and from the model."),
            "wakeup": self.plot("wakeup.png", self.draw_wakeup,
                                "Z current after the rising edge of EN (top), its distance from the final value "
                                "with the 1% band (middle), and OUT (bottom), at vy 0.05, 0.1 and 0.3 V from left "
                                "to right. Dotted lines mark each corner's settling time, the dashed line the "
                                "200 ns limit."),
            "start": self.block_start(),
            "powerdown": self.block_powerdown(),
            "model": self.block_model(model),
            "pending": self.block_pending(),
            "runs": self.block_runs(),
        }


def main(argv):
    if argv:
        print("usage: datasheet.py", file=sys.stderr)
        return 2
    started = time.monotonic()
    if not DATASHEET.is_file():
        print(f"error: {DATASHEET} is missing", file=sys.stderr)
        return 1
    sheet = Datasheet()
    sheet.simulate()
    try:
        text = replace_blocks(DATASHEET.read_text(), sheet.blocks())
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    print(f"wrote {DATASHEET} in {(time.monotonic() - started) / 60:.1f} minutes")
    for problem in dict.fromkeys(sheet.problems):
        print(f"error: {problem}", file=sys.stderr)
    return 1 if sheet.problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
