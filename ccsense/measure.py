"""Figures of the ccsense testbenches, computed from the data that each deck writes.

Each bench writes one table with wrdata (single scale, vector names on the first
line) into its run folder. ``python3 -m ccsense.measure BENCH`` reads that table
from $SIGNOFF_DIR and prints the bench's figures as ``name = value`` lines.
Anything missing, garbled or out of range raises MeasureError and exits non-zero.
"""

import itertools
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata table, by vector name, checked against ``names``."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}, header {header}")

    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: rows[:, header.index(name.lower())] for name in names}


def interpolate_at(x, y, target):
    """y where the monotonic-in-segment curve x first reaches target."""
    for index in range(len(x) - 1):
        low, high = x[index], x[index + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            share = (target - low) / (high - low)
            return y[index] + share * (y[index + 1] - y[index])
    raise MeasureError(f"curve never reaches {target:g}")


# transfer

def worst_over_range(ix, values, low, high, name):
    """Worst |value| over iX from low to high, with the values at both ends interpolated.

    The points must reach both ends of the range, or the figure would judge only part of it.
    """
    ix = np.asarray(ix, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(ix) != len(values) or len(ix) < 2:
        raise MeasureError(f"{name}: sweep too short")
    if ix.min() > low:
        raise MeasureError(f"{name}: iX never falls to {low * 1e6:g} uA (least {ix.min() * 1e6:.3g} uA)")
    if ix.max() < high:
        raise MeasureError(f"{name}: iX never reaches {high * 1e6:g} uA (most {ix.max() * 1e6:.3g} uA)")
    at_low = interpolate_at(ix, values, low)
    at_high = interpolate_at(ix, values, high)
    inside = (ix >= low) & (ix <= high)
    worst = float(np.max(np.abs(np.concatenate([values[inside], [at_low, at_high]]))))
    return worst, at_low, at_high


def transfer_errors(ix, iz, low=5e-6, high=50e-6):
    """Worst |iZ/iX - 1| in % over iX from low to high, and the signed errors at both ends."""
    ix = np.asarray(ix, dtype=float)
    iz = np.asarray(iz, dtype=float)
    if len(ix) != len(iz):
        raise MeasureError("transfer: columns of unequal length")
    error = 100 * (iz / np.where(ix == 0, np.nan, ix) - 1)
    return worst_over_range(ix, error, low, high, "transfer")


# frequency response

def f3db(freq, mag):
    """First frequency where mag falls 3 dB below its value at the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if len(freq) < 2 or mag[0] <= 0:
        raise MeasureError("f3db: no usable response")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("f3db: frequencies not ascending")
    level = mag[0] / math.sqrt(2)
    below = np.nonzero(mag < level)[0]
    if len(below) == 0:
        raise MeasureError(f"f3db: response stays within 3 dB up to {freq[-1]:g} Hz")
    index = below[0]
    low_f, high_f = math.log(freq[index - 1]), math.log(freq[index])
    low_m, high_m = math.log(mag[index - 1]), math.log(mag[index])
    share = (math.log(level) - low_m) / (high_m - low_m)
    return math.exp(low_f + share * (high_f - low_f))


def peaking_db(mag):
    """Rise of the response above its low-frequency value, in dB (0 when it never rises)."""
    mag = np.asarray(mag, dtype=float)
    if len(mag) < 2 or mag[0] <= 0:
        raise MeasureError("peaking: no usable response")
    return max(0.0, 20 * math.log10(mag.max() / mag[0]))


# transients

def rising_edges(t, v, threshold):
    """Times of every upward crossing of threshold."""
    edges = []
    for index in range(1, len(t)):
        if v[index - 1] < threshold <= v[index]:
            share = (threshold - v[index - 1]) / (v[index] - v[index - 1])
            edges.append(t[index - 1] + share * (t[index] - t[index - 1]))
    return edges


def final_value(t, y, start, tail, name):
    """Mask of the last ``tail`` share of the record after start, and the mean of y there."""
    if start >= t[-1]:
        raise MeasureError(f"{name}: start lies past the record")
    last = t >= t[-1] - tail * (t[-1] - start)
    final = float(np.mean(y[last]))
    if final == 0:
        raise MeasureError(f"{name}: final value is zero")
    return last, final


def settle_time(t, y, start, tolerance=0.01, tail=0.1):
    """Time from start until y stays within tolerance of its final value.

    The final value is the mean of the last ``tail`` share of the record, which must
    itself lie inside the band, so a record that ends still moving fails.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    last, final = final_value(t, y, start, tail, "settle")
    outside = np.abs(y - final) > tolerance * abs(final)
    if np.any(outside[last]):
        raise MeasureError("settle: still moving at the end of the record")
    after = t >= start
    outside_after = np.nonzero(outside & after)[0]
    if len(outside_after) == 0:
        return 0.0
    return float(t[outside_after[-1] + 1] - start)


def overshoot_pct(t, y, start, tail=0.1):
    """Peak of y after start above its final value, in % of the final value (0 when it never passes it)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    final = final_value(t, y, start, tail, "overshoot")[1]
    peak = float(np.max(y[t >= start] / final))
    return max(0.0, 100 * (peak - 1))


def window_mean(t, y, begin, end):
    """Time average of y over [begin, end]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= begin < end <= t[-1]):
        raise MeasureError(f"window {begin:g} to {end:g} lies outside the record")
    inside = (t >= begin) & (t <= end)
    if inside.sum() < 2:
        raise MeasureError("window holds fewer than two points")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def value_at(t, y, when):
    t = np.asarray(t, dtype=float)
    if not (t[0] <= when <= t[-1]):
        raise MeasureError(f"time {when:g} lies outside the record")
    return float(np.interp(when, t, y))


# function

def function_checks(plateaus, offset_limit=10e-3, transfer_limit=0.02, gain_limit=0.05):
    """Misses of the whole macro over a staircase on Y.

    ``plateaus`` holds one dict per checked plateau (Y from 0.05 to 0.5 V), in time
    order, with vy, vx, ix, iz, vz and out read at the plateau's end. A plateau
    misses on offset when |Vx - Vy| exceeds offset_limit, on transfer when
    |iZ/iX - 1| exceeds transfer_limit, and between two plateaus on direction when
    OUT does not move the way Y moved, and on gain when the OUT step differs from
    the Z step by more than gain_limit.
    """
    if len(plateaus) < 2:
        raise MeasureError("function: fewer than two plateaus to check")
    misses = 0
    worst = {"offset_mv": 0.0, "transfer_pct": 0.0, "gain_pct": 0.0}

    for plateau in plateaus:
        offset = plateau["vx"] - plateau["vy"]
        if abs(offset) > offset_limit:
            misses += 1
        worst["offset_mv"] = max(worst["offset_mv"], abs(offset) * 1e3)
        if plateau["ix"] <= 0:
            transfer = math.inf
        else:
            transfer = abs(plateau["iz"] / plateau["ix"] - 1)
        if transfer > transfer_limit:
            misses += 1
        worst["transfer_pct"] = max(worst["transfer_pct"], transfer * 100)

    for before, after in zip(plateaus, plateaus[1:]):
        step_y = after["vy"] - before["vy"]
        step_out = after["out"] - before["out"]
        step_z = after["vz"] - before["vz"]
        if step_y == 0:
            continue
        if step_out * step_y <= 0:
            misses += 1
        if step_z == 0:
            gain = math.inf
        else:
            gain = abs(step_out / step_z - 1)
        if gain > gain_limit:
            misses += 1
        worst["gain_pct"] = max(worst["gain_pct"], gain * 100)
    return misses, worst


# bench readers

def _env_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def bench_transfer(path):
    data = read_table(path, ["vy", "ix", "iz", "iy"])
    error, at_low, at_high = transfer_errors(data["ix"], data["iz"])
    inside = (data["ix"] >= 5e-6) & (data["ix"] <= 50e-6)
    return {
        "error_pct": error,
        "err5_pct": at_low,
        "err50_pct": at_high,
        "iy_max_ua": float(np.max(np.abs(data["iy"][inside]))) * 1e6,
    }


def bench_core(path):
    data = read_table(path, ["vy", "ix", "iz"])
    return {"transfer_error_pct": transfer_errors(data["ix"], data["iz"])[0]}


def bench_bandwidth(path):
    data = read_table(path, ["frequency", "hout", "hz", "hout_010", "hout_005"])
    return {
        "f3db_mhz": f3db(data["frequency"], data["hout"]) / 1e6,
        "f3db_z_mhz": f3db(data["frequency"], data["hz"]) / 1e6,
        "f3db_vy010_mhz": f3db(data["frequency"], data["hout_010"]) / 1e6,
        "f3db_vy005_mhz": f3db(data["frequency"], data["hout_005"]) / 1e6,
        "gain_lf": float(data["hout"][0]),
    }


def bench_stability(path):
    data = read_table(path, ["frequency", "hout", "hx"])
    out = peaking_db(data["hout"])
    x = peaking_db(data["hx"])
    return {"peaking_db": max(out, x), "peaking_out_db": out, "peaking_x_db": x}


def bench_wakeup(path, edge_index=0):
    data = read_table(path, ["time", "en", "iz", "vdd"])
    threshold = 0.5 * float(np.max(data["vdd"]))
    edges = rising_edges(data["time"], data["en"], threshold)
    if len(edges) <= edge_index:
        raise MeasureError(f"wakeup: {len(edges)} enable edges, wanted edge {edge_index + 1}")
    start = edges[edge_index]
    return {"settle_ns": settle_time(data["time"], data["iz"], start) * 1e9}


def excursions(t, source, name, upward, count=1):
    """Every excursion of the Y source away from its level, in time order.

    Each is (back, stop, begin, end): the return edge, where the source crosses halfway from the
    held level to the level it returns to, the last point at that level before the next
    excursion or the end of the record, and the window in which the source is held away.
    """
    t = np.asarray(t, dtype=float)
    source = np.asarray(source, dtype=float)
    low, high = float(np.min(source)), float(np.max(source))
    if high - low < 0.1:
        raise MeasureError(f"{name}: Y source moves by {high - low:.3g} V only")

    threshold = 0.5 * (low + high)
    rises = rising_edges(t, source, threshold)
    falls = rising_edges(t, -source, -threshold)
    away, back = (rises, falls) if upward else (falls, rises)
    turns = sorted(away + back)
    alternate = turns == [edge for pair in zip(away, back) for edge in pair]
    if len(away) != count or len(back) != count or not alternate:
        raise MeasureError(
            f"{name}: {len(away)} Y edges away and {len(back)} back, wanted {count} of each in turn"
        )

    level = high if upward else low
    band = 0.01 * (high - low)
    found = []
    for index in range(count):
        held = np.nonzero((t > away[index]) & (t < back[index]) & (np.abs(source - level) <= band))[0]
        if len(held) == 0:
            raise MeasureError(f"{name}: Y source never rests at {level:g} V in excursion {index + 1}")

        following = away[index + 1] if index + 1 < count else math.inf
        after = (t > back[index]) & (t < following)
        if not np.any(after):
            raise MeasureError(f"{name}: record ends at return {index + 1}")
        returned = float(np.median(source[after]))
        rested = np.nonzero(after & (np.abs(source - returned) <= band))[0]
        if len(rested) == 0:
            raise MeasureError(f"{name}: Y source never rests after return {index + 1}")

        ramp = slice(held[-1], rested[0] + 1)
        middle = 0.5 * (level + returned)
        sign = -1.0 if upward else 1.0
        edges = rising_edges(t[ramp], sign * source[ramp], sign * middle)
        if len(edges) != 1:
            raise MeasureError(f"{name}: return {index + 1} crosses {middle:g} V {len(edges)} times")
        found.append((edges[0], float(t[rested[-1]]), float(t[held[0]]), float(t[held[-1]])))
    return found


def settling_until(t, y, start, stop):
    """Settle time and overshoot of y after start, judged on the record up to stop."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    window = t <= stop
    return settle_time(t[window], y[window], start), overshoot_pct(t[window], y[window], start)


def bench_recovery(path):
    """Settling of the Z current after each return of Y from below ground, and the Y current while low.

    The first return is to the row's vy and the second to the bottom of the range.
    """
    data = read_table(path, ["time", "vsrc", "iy", "iz"])
    t = data["time"]
    first, second = excursions(t, data["vsrc"], "recovery", upward=False, count=2)
    settle, overshoot = settling_until(t, data["iz"], first[0], first[1])
    settle_low, overshoot_low = settling_until(t, data["iz"], second[0], second[1])
    return {
        "settle_ns": settle * 1e9,
        "overshoot_pct": overshoot,
        "iy_ua": window_mean(t, data["iy"], first[2], first[3]) * 1e6,
        "settle_low_ns": settle_low * 1e9,
        "overshoot_low_pct": overshoot_low,
    }


def bench_overrange(path):
    """Y, OUT and the currents while Y is held at the supply, and the settling of iZ after it returns."""
    data = read_table(path, ["time", "vsrc", "vpin", "out", "iy", "iz"])
    t = data["time"]
    [(back, stop, begin, end)] = excursions(t, data["vsrc"], "overrange", upward=True)
    return {
        "settle_ns": settling_until(t, data["iz"], back, stop)[0] * 1e9,
        "iy_ua": window_mean(t, data["iy"], begin, end) * 1e6,
        "iz_ua": window_mean(t, data["iz"], begin, end) * 1e6,
        "y_v": window_mean(t, data["vpin"], begin, end),
        "out_v": window_mean(t, data["out"], begin, end),
    }


def enable_edge(t, en, vdd, name):
    edges = rising_edges(t, en, 0.5 * float(np.max(vdd)))
    if len(edges) != 1:
        raise MeasureError(f"{name}: {len(edges)} enable edges, wanted one")
    return edges[0]


def bench_from_zero(path, rest=1e-6, late=50e-9, ramp=20e-9):
    """Settling of the Z current after the Y source steps up from a rest at 0 V after enable."""
    data = read_table(path, ["time", "en", "vdd", "vsrc", "iz"])
    t = data["time"]
    source = data["vsrc"]
    enabled = enable_edge(t, data["en"], data["vdd"], "from_zero")

    low, high = float(np.min(source)), float(np.max(source))
    if high - low < 0.01:
        raise MeasureError(f"from_zero: Y source moves by {high - low:.3g} V only")
    if abs(low) > 1e-3:
        raise MeasureError(f"from_zero: Y source rests at {low:.3g} V, not at 0 V")
    threshold = 0.5 * (low + high)
    rises = rising_edges(t, source, threshold)
    falls = rising_edges(t, -source, -threshold)
    if len(rises) != 1 or falls:
        raise MeasureError(f"from_zero: {len(rises)} Y edges up and {len(falls)} down, wanted one up")
    step = rises[0]

    band = 0.01 * (high - low)
    between = t[(np.abs(source - low) > band) & (np.abs(source - high) > band)]
    if len(between) and between[-1] - between[0] > ramp:
        spread = (between[-1] - between[0]) * 1e9
        raise MeasureError(f"from_zero: Y source is not a single step, {spread:.0f} ns between levels")
    if step - enabled < rest:
        raise MeasureError(
            f"from_zero: Y steps {(step - enabled) * 1e9:.0f} ns after the enable edge, short of the rest"
        )

    final = final_value(t, data["iz"], step, 0.1, "from_zero")[1]
    return {
        "settle_ns": settle_time(t, data["iz"], step) * 1e9,
        "iz_low_pct_50ns": 100 * (1 - value_at(t, data["iz"], step + late) / final),
        "rest_ns": (step - enabled) * 1e9,
    }


def largest_difference(columns, terminals):
    """Largest |a - b| over the record between any two of the named terminals, and that pair."""
    worst, pair = -math.inf, None
    for first, second in itertools.combinations(terminals, 2):
        difference = float(np.max(np.abs(columns[first] - columns[second])))
        if difference > worst:
            worst, pair = difference, (first, second)
    if pair is None:
        raise MeasureError(f"fewer than two terminals in {terminals}")
    return worst, pair


# terminals of every 1.8 V device on Z, as columns of the enable_z table
Z_DEVICES = {
    "mp6c": ("z", "vcp", "s6"),
    "follower": ("bootstrap", "z", "level"),
    "cascode": ("return", "z", "bootstrap"),
}


def bench_enable_z(path, span=300e-9):
    """Z at the enable edge, and the largest voltages across the devices on Z."""
    nodes = sorted({node for terminals in Z_DEVICES.values() for node in terminals})
    data = read_table(path, ["time", "en", "vdd"] + nodes)
    t = data["time"]
    enabled = enable_edge(t, data["en"], data["vdd"], "enable_z")
    if t[-1] - enabled < span:
        raise MeasureError(f"enable_z: record ends {(t[-1] - enabled) * 1e9:.0f} ns after the enable edge")

    after = np.nonzero(t >= enabled)[0]
    lowest = after[np.argmin(data["z"][after])]
    figures = {
        "z_min_v": float(data["z"][lowest]),
        "z_min_ns": float(t[lowest] - enabled) * 1e9,
        "mp6c_vsd_max_v": float(np.max(data["s6"] - data["z"])),
        "mp6c_vgd_max_v": float(np.max(np.abs(data["vcp"] - data["z"]))),
    }
    worst = -math.inf
    for device, terminals in Z_DEVICES.items():
        largest = largest_difference(data, terminals)[0]
        figures[f"{device}_max_v"] = largest
        worst = max(worst, largest)
    figures["z_device_max_v"] = worst
    return figures


def bench_supply(path, scale, name):
    data = read_table(path, ["time", "idd", "iy"])
    end = data["time"][-1]
    begin = end * 0.8
    idd = window_mean(data["time"], data["idd"], begin, end)
    iy = window_mean(data["time"], data["iy"], begin, end)
    return {name: idd * scale, "iy_ua": iy * 1e6}


def gain_at_db(freq, mag, target):
    """20 log10 of mag at target, interpolated in log frequency and log magnitude."""
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if len(freq) < 2 or len(freq) != len(mag):
        raise MeasureError("gain: no usable response")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("gain: frequencies not ascending")
    if not (freq[0] <= target <= freq[-1]):
        raise MeasureError(f"gain: {target:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(mag <= 0):
        raise MeasureError("gain: zero magnitude")
    level = np.interp(math.log(target), np.log(freq), np.log10(mag))
    return 20 * float(level)


def bench_supply_rejection(path):
    data = read_table(path, ["frequency", "hout", "hz"])
    figures = {}
    for node in ("out", "z"):
        for label, target in (("1mhz", 1e6), ("10mhz", 10e6)):
            figures[f"psrr_{node}_{label}_db"] = gain_at_db(data["frequency"], data[f"h{node}"], target)
    return figures


def plateau_ends(t, source, least=50e-9):
    """Level and end time of each flat stretch of the staircase source."""
    t = np.asarray(t, dtype=float)
    source = np.asarray(source, dtype=float)
    flat = np.abs(np.diff(source)) < 1e-6
    plateaus = []
    first = None
    for segment, is_flat in enumerate(np.append(flat, False)):
        if is_flat and first is None:
            first = segment
        elif not is_flat and first is not None:
            if t[segment] - t[first] >= least:
                plateaus.append((float(source[segment]), float(t[segment])))
            first = None
    return plateaus


def bench_function(path):
    columns = ["time", "vsrc", "vy", "vx", "ix", "iz", "vz", "out"]
    data = read_table(path, columns)
    stairs = plateau_ends(data["time"], data["vsrc"])
    if len(stairs) < 4:
        raise MeasureError(f"function: {len(stairs)} plateaus found in the staircase")

    checked = []
    figures = {}
    for number, (level, end) in enumerate(stairs):
        sample = {key: value_at(data["time"], data[key], end) for key in columns[2:]}
        figures[f"out_{number}_v"] = sample["out"]
        if 0.05 - 1e-6 <= level <= 0.5 + 1e-6:
            checked.append(sample)

    misses, worst = function_checks(checked)
    result = {"misses": misses, "plateaus": len(checked)}
    result.update({f"worst_{key}": value for key, value in worst.items()})
    result.update(figures)
    return result


def bench_noref(path, band=0.05):
    """OUT, the X and Z currents and the supply current over a staircase on Y with IREF open.

    The macro must hold OUT at VDD. The gap is VDD - OUT at the end of the plateau where it
    is largest either way. The hold time runs from the enable edge until OUT stays no more
    than ``band`` below the VDD pin, and a record that ends further below fails. OUT may pass
    above VDD for a moment when Y steps, which still reads as a high current.
    """
    columns = ["time", "en", "vsrc", "vdd", "out", "vz", "ix", "iz", "idd"]
    data = read_table(path, columns)
    t = data["time"]
    edges = rising_edges(t, data["en"], 0.5 * float(np.max(data["vdd"])))
    if len(edges) != 1:
        raise MeasureError(f"noref: {len(edges)} enable edges, wanted one")
    stairs = plateau_ends(t, data["vsrc"])
    if len(stairs) < 4:
        raise MeasureError(f"noref: {len(stairs)} plateaus found in the staircase")

    figures = {}
    gaps = []
    for number, (_, end) in enumerate(stairs):
        vdd = value_at(t, data["vdd"], end)
        out = value_at(t, data["out"], end)
        gaps.append(vdd - out)
        figures[f"out_{number}_v"] = out
        figures[f"ix_{number}_ua"] = value_at(t, data["ix"], end) * 1e6
        figures[f"iz_{number}_ua"] = value_at(t, data["iz"], end) * 1e6
        figures[f"idd_{number}_ua"] = window_mean(t, data["idd"], end - 200e-9, end) * 1e6

    below = data["vdd"] - data["out"] > band
    if below[-1]:
        raise MeasureError(f"noref: OUT ends {gaps[-1] * 1e3:.0f} mV below VDD, more than {band * 1e3:g} mV")
    after = np.nonzero(below & (t >= edges[0]))[0]
    hold = 0.0 if len(after) == 0 else float(t[after[-1] + 1] - edges[0])
    figures["out_gap_mv"] = max(gaps, key=abs) * 1e3
    figures["hold_ns"] = hold * 1e9
    return figures


def bench_xres(path):
    data = read_table(path, ["ix", "rx", "rx_hf"])
    low_frequency = worst_over_range(data["ix"], data["rx"], 5e-6, 50e-6, "xres")[0]
    high_frequency = worst_over_range(data["ix"], data["rx_hf"], 5e-6, 50e-6, "xres")[0]
    return {"rx_ohm": low_frequency, "rx_20mhz_ohm": high_frequency}


# gain code

def gain_code(vdd, g0, g1, name):
    """Gain code set by the levels of the code pins, each of which must sit at one rail throughout."""
    vdd = np.asarray(vdd, dtype=float)
    if len(vdd) == 0 or np.any(vdd <= 0):
        raise MeasureError(f"{name}: no supply level to read the code pins against")
    code = 0
    for weight, (pin, level) in enumerate((("g0", g0), ("g1", g1))):
        share = np.asarray(level, dtype=float) / vdd
        if np.all(share < 0.1):
            continue
        if np.all(share > 0.9):
            code += 2**weight
            continue
        raise MeasureError(
            f"{name}: code pin {pin} moves from {share.min():.2f} to {share.max():.2f} of VDD, not at one rail"
        )
    return code


def gain_of_code(code):
    return (code + 1) / 2


def bench_gain(path, low=5e-6, high=50e-6):
    """Transfer error against the gain that the code pins select, and the current into Y."""
    data = read_table(path, ["vy", "ix", "iz", "iy", "vdd", "g0", "g1"])
    ix = data["ix"]
    code = gain_code(data["vdd"], data["g0"], data["g1"], "gain")
    kg = gain_of_code(code)
    error, at_low, at_high = transfer_errors(ix, data["iz"] / kg, low, high)
    iy_share = 100 * data["iy"] / np.where(ix == 0, np.nan, ix)
    return {
        "error_pct": error,
        "err5_pct": at_low,
        "err50_pct": at_high,
        "iy_pct": worst_over_range(ix, iy_share, low, high, "y_current")[0],
        "code": code,
        "kg": kg,
    }


def bench_bandwidth_gain(path):
    data = read_table(path, ["frequency", "hout", "hz"])
    return {
        "f3db_mhz": f3db(data["frequency"], data["hout"]) / 1e6,
        "f3db_z_mhz": f3db(data["frequency"], data["hz"]) / 1e6,
        "gain_lf": float(data["hout"][0]),
    }


def code_edge(t, vdd, g0, g1, ramp, name):
    """Time of the code step, the first crossing of half VDD by a code pin.

    Each pin may cross once, and every crossing must fall within ``ramp`` of the first, so a
    code that passes through a third value on its way reads as one step.
    """
    threshold = 0.5 * float(np.max(vdd))
    crossings = []
    for pin, level in (("g0", g0), ("g1", g1)):
        edges = rising_edges(t, level, threshold) + rising_edges(t, -level, -threshold)
        if len(edges) > 1:
            raise MeasureError(f"{name}: code pin {pin} crosses half VDD {len(edges)} times")
        crossings += edges
    if not crossings:
        raise MeasureError(f"{name}: the gain code never changes")
    if max(crossings) - min(crossings) > ramp:
        raise MeasureError(f"{name}: code pins cross {(max(crossings) - min(crossings)) * 1e9:.1f} ns apart")
    return min(crossings), max(crossings)


def y_step(t, source, name):
    """Time of the single upward step of the Y source, or None when it holds one level."""
    low, high = float(np.min(source)), float(np.max(source))
    if high - low < 0.01:
        return None
    threshold = 0.5 * (low + high)
    rises = rising_edges(t, source, threshold)
    falls = rising_edges(t, -source, -threshold)
    if len(rises) != 1 or falls:
        raise MeasureError(f"{name}: {len(rises)} Y edges up and {len(falls)} down, wanted one up or none")
    return rises[0]


def bench_gain_step(path, ramp=20e-9, before=50e-9, late=100e-9):
    """Settling of the Z current after the gain code steps, with Y stepping at the same edge or held.

    The codes before and after come from the code pins. The final value of iZ is the mean of
    the end of the record, which must have settled.
    """
    data = read_table(path, ["time", "en", "vdd", "vsrc", "g0", "g1", "ix", "iz"])
    t = data["time"]
    enabled = enable_edge(t, data["en"], data["vdd"], "gain_step")
    first, last = code_edge(t, data["vdd"], data["g0"], data["g1"], ramp, "gain_step")
    if first - before <= enabled:
        raise MeasureError(f"gain_step: code steps {(first - enabled) * 1e9:.0f} ns after the enable edge")

    prior = (t >= enabled) & (t < first - ramp)
    after = t > last + ramp
    pins = [data[name] for name in ("vdd", "g0", "g1")]
    code_from = gain_code(*[pin[prior] for pin in pins], "gain_step")
    code_to = gain_code(*[pin[after] for pin in pins], "gain_step")

    iz = data["iz"]
    settle = settle_time(t, iz, first)
    coarse = settle_time(t, iz, first, tolerance=0.1)
    final_iz = final_value(t, iz, first, 0.1, "gain_step")[1]
    final_ix = final_value(t, data["ix"], first, 0.1, "gain_step")[1]
    start_iz = window_mean(t, iz, first - before, first)
    direction = 1.0 if final_iz >= start_iz else -1.0
    beyond = float(np.max(direction * (iz[t >= first] - final_iz))) / abs(final_iz)

    figures = {
        "settle_ns": settle * 1e9,
        "settle_10pct_ns": coarse * 1e9,
        "ix_settle_ns": settle_time(t, data["ix"], first) * 1e9,
        "code_from": code_from,
        "code_to": code_to,
        "iz_before_ua": start_iz * 1e6,
        "iz_final_ua": final_iz * 1e6,
        "iz_off_pct_100ns": 100 * (value_at(t, iz, first + late) / final_iz - 1),
        "overshoot_pct": max(0.0, 100 * beyond),
        "kg_error_pct": 100 * (final_iz / (gain_of_code(code_to) * final_ix) - 1),
        "enabled_ns": (first - enabled) * 1e9,
    }
    step = y_step(t, data["vsrc"], "gain_step")
    if step is not None:
        figures["y_step_ns"] = (step - first) * 1e9
    return figures


READERS = {
    "transfer": bench_transfer,
    "transfer_mismatch": bench_transfer,
    "core": bench_core,
    "bandwidth": bench_bandwidth,
    "stability": bench_stability,
    "wakeup": bench_wakeup,
    "wakeup_rearm": lambda path: bench_wakeup(path, edge_index=1),
    "powerdown": lambda path: bench_supply(path, 1e6, "idd_ua"),
    "active": lambda path: bench_supply(path, 1e3, "idd_ma"),
    "function": bench_function,
    "recovery": bench_recovery,
    "from_zero": bench_from_zero,
    "enable_z": bench_enable_z,
    "overrange": bench_overrange,
    "xres": bench_xres,
    "supply": bench_supply_rejection,
    "noref": bench_noref,
    "gain": bench_gain,
    "bandwidth_gain": bench_bandwidth_gain,
    "gain_step": bench_gain_step,
}


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: python3 -m ccsense.measure BENCH")
    bench = argv[1]
    if bench not in READERS:
        raise MeasureError(f"unknown bench {bench}")
    figures = READERS[bench](_env_path(f"{bench}.dat"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
