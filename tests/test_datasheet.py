import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# bench lines

def test_bench_line_by_corner_and_vy():
    stdout = case("datasheet_sim.txt")
    assert datasheet.bench_figures(stdout, "bandwidth", "tt", "vy=0.3")["f3db_mhz"] == 37.933
    assert datasheet.bench_figures(stdout, "bandwidth", "tt", "vy=0.05")["f3db_mhz"] == 7.834
    figures = datasheet.bench_figures(stdout, "recovery", "tt", "vy=0.3")
    assert list(figures) == ["settle_ns", "overshoot_pct", "iy_ua"]
    assert figures["iy_ua"] == -114.41
    assert datasheet.bench_figures(stdout, "function", "tt")["out_1_v"] == 0.70689


@pytest.mark.parametrize("bench, corner, at, message", [
    ("bandwidth", "ss_hot", "vy=0.3", "unparsed"),
    ("bandwidth", "ff_hot", "vy=0.3", "2 lines"),
    ("bandwidth", "ss_cold", "vy=0.3", "0 lines"),
    ("bandwidth", "tt", "vy=0.1", "0 lines"),
    ("wakeup", "tt", "vy=0.3", "0 lines"),
])
def test_bench_line_missing_repeated_or_garbled_fails(bench, corner, at, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.bench_figures(case("datasheet_sim.txt"), bench, corner, at)


# model figures

def no_log(corner):
    raise AssertionError(f"log of {corner} read")


def test_model_figures_in_printed_order():
    names, figures = datasheet.model_figures(case("datasheet_model.txt"), datasheet.CORNERS, no_log)
    assert names == ["bw_error_pct", "f3db_mhz", "f3db_model_mhz", "alpha", "offset_mv", "rx_ohm", "ry_ohm"]
    assert figures["ss_cold"]["offset_mv"] == -2.5
    assert figures["ff_hot"]["ry_ohm"] == 12
    assert "ry_ohm" not in figures["tt"]


def test_model_figures_missing_corner_or_garbled_fail():
    text = case("datasheet_model.txt")
    with pytest.raises(DatasheetError, match="0 lines"):
        datasheet.model_figures(text, ["tt", "sf_hot"], no_log)
    with pytest.raises(DatasheetError, match="unparsed"):
        datasheet.model_figures(text.replace("alpha=0.998", "alpha=O.998", 1), ["tt"], no_log)


def test_model_line_cut_short_is_read_from_its_log():
    text = case("datasheet_model_cut.txt")
    names, figures = datasheet.model_figures(text, ["tt", "ss_cold"], lambda corner: case("datasheet_model_tt.log"))
    assert figures["tt"]["rx_ohm"] == 30.8716
    assert figures["ss_cold"]["f3db_model_mhz"] == 50.1
    assert names == ["bw_error_pct", "f3db_mhz", "alpha", "offset_mv", "rx_ohm", "f3db_model_mhz"]
    with pytest.raises(datasheet.TruncatedLine):
        datasheet.bench_figures(text, "model", "tt")


@pytest.mark.parametrize("log, message", [
    ("bw_error_pct = 1.34189\nf3db_mhz = 37.9328\nalpha = 0.995593\noffset_mv = 3.07646\n", "holds 4"),
    ("bw_error_pct = 2.5\nf3db_mhz = 37.9328\nalpha = 0.995593\noffset_mv = 3.07646\nrx_ohm = 30.8\n", "as printed"),
    ("bw_error_pct = 1.34189\nf3db_mhz = 37.9328\nalpha = 0.995593\noffset_mv = 3.07646\nrx_ohm 30.8\n", "unparsed"),
    ("", "holds 0"),
])
def test_model_log_must_match_the_cut_line(log, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.model_figures(case("datasheet_model_cut.txt"), ["tt"], lambda corner: log)


def test_units_from_names():
    assert datasheet.unit_of("f3db_model_mhz") == "MHz"
    assert datasheet.unit_of("bw_error_pct") == "%"
    assert datasheet.unit_of("rx_ohm") == "ohm"
    assert datasheet.unit_of("alpha") == ""
    assert datasheet.unit_of("gy_us") == "uS"
    assert datasheet.unit_of("gain_lf") == ""


# pending list and markers

def test_pending_items():
    items = datasheet.pending_items("a:spec:b   7.4% at tt\n\nmodel  not built yet\n")
    assert items == [("a:spec:b", "7.4% at tt"), ("model", "not built yet")]
    with pytest.raises(DatasheetError):
        datasheet.pending_items("model\n")
    with pytest.raises(DatasheetError):
        datasheet.pending_items("\n")


TEXT = """Title
=====

hand text

.. begin generated: one

old one

.. end generated: one

more hand text

.. begin generated: two

.. end generated: two
"""


def test_blocks_replaced_and_prose_kept():
    text = datasheet.replace_blocks(TEXT, {"one": "new one\n", "two": "new two"})
    assert "old one" not in text
    assert "hand text" in text and "more hand text" in text
    assert ".. begin generated: one\n\nnew one\n\n.. end generated: one" in text
    assert ".. begin generated: two\n\nnew two\n\n.. end generated: two" in text
    assert datasheet.replace_blocks(text, {"one": "new one", "two": "new two"}) == text


@pytest.mark.parametrize("text, blocks", [
    (TEXT.replace(".. end generated: one\n", ""), {"one": "", "two": ""}),
    (TEXT + "\n.. begin generated: two\n.. end generated: two\n", {"one": "", "two": ""}),
    (TEXT, {"one": ""}),
    (TEXT, {"one": "", "two": "", "three": ""}),
])
def test_bad_markers_fail(text, blocks):
    with pytest.raises(DatasheetError):
        datasheet.replace_blocks(text, blocks)


# curves

def test_transfer_curve_known_error_and_sign():
    ix = np.linspace(0, 80e-6, 161)
    current, error = datasheet.transfer_curve({"ix": ix, "iz": ix * 1.01})
    assert current.min() >= 1 and 59 < current.max() <= 60
    assert error == pytest.approx(np.full_like(error, 1.0))
    error = datasheet.transfer_curve({"ix": ix, "iz": ix * 0.98})[1]
    assert error == pytest.approx(np.full_like(error, -2.0))
    with pytest.raises(DatasheetError):
        datasheet.transfer_curve({"ix": ix * 1e-3, "iz": ix * 1e-3})


def step(t, start, final, tau=20e-9):
    return np.where(t >= start, final * (1 - np.exp(-(t - start) / tau)), 0.0)


def test_wakeup_curve_from_the_rising_edge():
    t = np.linspace(0, 1.1e-6, 5501)
    en = np.where(t >= 100e-9, 1.8, 0.0)
    iz = step(t, 100e-9, 30e-6)
    since, current, ratio = datasheet.wakeup_curve({"time": t, "en": en, "iz": iz, "vdd": np.full_like(t, 1.8)})
    assert np.interp(0.0, since, t) == pytest.approx(100e-9, abs=0.3e-9)
    assert current.max() == pytest.approx(30, rel=1e-3)
    assert ratio[-1] == pytest.approx(1.0, abs=1e-6)
    assert np.interp(20.0, since, ratio) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_wakeup_curve_needs_a_rising_edge():
    t = np.linspace(0, 1e-6, 1001)
    falling = np.where(t >= 100e-9, 0.0, 1.8)
    with pytest.raises(DatasheetError):
        datasheet.wakeup_curve({"time": t, "en": falling, "iz": np.full_like(t, 1e-5), "vdd": np.full_like(t, 1.8)})


@pytest.mark.parametrize("corners", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_wakeup_settles_by_corner_and_vy(corners):
    settles = datasheet.wakeup_settles(case("datasheet_wakeup.txt"), corners, [0.05, 0.1, 0.3])
    assert len(settles) == 6
    assert settles["tt", 0.05] == 482.45 and settles["tt", 0.1] == 204.46 and settles["tt", 0.3] == 69.452
    assert settles["ss_cold", 0.05] == 805.2 and settles["ss_cold", 0.3] == 98.4


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("wakeup tt vy=0.1: settle_ns=204.46\n", ""), "0 lines"),
    (lambda text: text + "wakeup ss_cold vy=0.1: settle_ns=390.7\n", "2 lines"),
    (lambda text: text.replace("settle_ns=98.4", "settle_ns=9B.4"), "unparsed"),
    (lambda text: text.replace("vy=0.05: settle_ns=482.45", "vy=0.05: overshoot_pct=3"), "no settle_ns"),
])
def test_wakeup_settles_missing_repeated_or_garbled_fail(edit, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.wakeup_settles(edit(case("datasheet_wakeup.txt")), ["tt", "ss_cold"], [0.05, 0.1, 0.3])


@pytest.mark.parametrize("order", [[("a", 0.05), ("b", 0.3)], [("b", 0.3), ("a", 0.05)]])
def test_wakeup_span_follows_the_slowest_in_both_orders(order):
    slow = {("a", 0.05): 500.0, ("b", 0.3): 70.0}
    assert datasheet.wakeup_span({key: slow[key] for key in order}) == pytest.approx(575.0)
    fast = {("a", 0.05): 90.0, ("b", 0.3): 60.0}
    assert datasheet.wakeup_span({key: fast[key] for key in order}) == 300.0
    stuck = {("a", 0.05): 2000.0, ("b", 0.3): 60.0}
    assert datasheet.wakeup_span({key: stuck[key] for key in order}) == 1000.0
    with pytest.raises(DatasheetError):
        datasheet.wakeup_span({})


def staircase(levels, width=600e-9, rise=10e-9):
    times, values = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        begin = index * (width + rise)
        times += [begin + rise, begin + rise + width] if index else [width]
        values += [level, level] if index else [level]
    t = np.arange(0, times[-1], 1e-9)
    return {"time": t, "vsrc": np.interp(t, times, values)}


def test_out_plateaus_pair_levels_with_printed_out():
    data = staircase([0.0, 0.05, 0.5, 0.05])
    figures = {"misses": 0, "out_0_v": 0.6, "out_1_v": 0.7, "out_2_v": 0.9, "out_3_v": 0.71}
    assert datasheet.out_plateaus(data, figures) == [(0.0, 0.6), (0.05, 0.7), (0.5, 0.9), (0.05, 0.71)]


@pytest.mark.parametrize("figures", [
    {"out_0_v": 0.6, "out_1_v": 0.7, "out_2_v": 0.9},
    {"out_0_v": 0.6, "out_1_v": 0.7, "out_2_v": 0.9, "out_4_v": 0.71},
    {},
])
def test_out_plateaus_count_must_match(figures):
    with pytest.raises(DatasheetError):
        datasheet.out_plateaus(staircase([0.0, 0.05, 0.5, 0.05]), figures)


@pytest.mark.parametrize("first, second", [("fast", "slow"), ("slow", "fast")])
def test_level_shift_in_both_orders(first, second):
    corners = {
        "fast": [(0.0, 0.30), (0.05, 0.50), (0.3, 0.62), (0.5, 0.72), (0.05, 0.51)],
        "slow": [(0.0, 0.80), (0.05, 0.85), (0.3, 1.00), (0.5, 1.10), (0.05, 0.86)],
    }
    shift = datasheet.level_shift({first: corners[first], second: corners[second]})
    assert shift["lowest"] == (0.50, "fast", 0.05)
    assert shift["highest"] == (1.10, "slow", 0.5)
    assert shift["spread"][0] == pytest.approx(0.38) and shift["spread"][1] == 0.5
    assert shift["span"]["fast"] == pytest.approx(0.22) and shift["span"]["slow"] == pytest.approx(0.25)


def test_level_shift_needs_both_ends():
    with pytest.raises(DatasheetError):
        datasheet.level_shift({"tt": [(0.0, 0.6), (0.05, 0.7), (0.3, 0.8)]})


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_worst_picks_in_both_orders(order):
    bandwidths = {"a": 37.9, "b": 27.9, "c": 29.6}
    assert datasheet.slowest({name: bandwidths[name] for name in order}) == "b"
    currents = {"a": -114.0, "b": 105.0, "c": -126.0}
    assert datasheet.worst_magnitude({name: currents[name] for name in order}) == (-126.0, "c")
    with pytest.raises(DatasheetError):
        datasheet.slowest({})
    with pytest.raises(DatasheetError):
        datasheet.worst_magnitude({})


def test_plain_text_escapes_markup():
    assert datasheet.plain("worst |iZ/iX - 1| at 2*Rz") == "worst \\|iZ/iX - 1\\| at 2\\*Rz"


# start from a light load

@pytest.mark.parametrize("corners", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_start_figures_by_corner(corners):
    values = datasheet.start_figures(case("datasheet_start.txt"), corners)
    assert len(values) == len(datasheet.START) * 2
    assert values["wake-up from the EN edge, vy 0.05 V (ns)", "tt"] == 132.89
    assert values["wake-up from the EN edge, vy 0.1 V (ns)", "ss_cold"] == 120.6
    assert values["step from 1 us at 0 V to 0.3 V (ns)", "tt"] == 38.75
    assert values["iZ below final 50 ns after the step to 0.05 V (%)", "ss_cold"] == 41.2
    assert values["return from -0.3 V to 0.05 V (ns)", "tt"] == 269.25


def test_start_lowest_z_over_levels_in_both_orders():
    values = datasheet.start_figures(case("datasheet_start.txt"), ["tt", "ss_cold"])
    label = "lowest Z during enable, IREF present or late (V)"
    assert values[label, "tt"] == -0.020811
    assert values[label, "ss_cold"] == -0.05


@pytest.mark.parametrize("order", [1, -1])
def test_start_worst_follows_the_line_in_both_orders(order):
    levels = [0.05, 0.3][::order]
    points = ["tiref=0.0 vy=0.3", "tiref=6e-07 vy=0.05"][::order]
    lines = [("slowest", "from_zero", levels, "settle_ns", None, max),
             ("lowest", "enable_z", points, "z_min_v", None, min)]
    values = datasheet.start_figures(case("datasheet_start.txt"), ["tt", "ss_cold"], lines)
    assert values["slowest", "tt"] == 98.75 and values["slowest", "ss_cold"] == 142.5
    assert values["lowest", "tt"] == -0.020811 and values["lowest", "ss_cold"] == -0.05


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("from_zero ss_cold vy=0.3: settle_ns=55.25, iz_low_pct_50ns=2.75, rest_ns=1002\n", ""),
     "0 lines"),
    (lambda text: text + "enable_z tt tiref=0.0 vy=0.3: z_min_v=-0.02, z_device_max_v=1.8\n", "2 lines"),
    (lambda text: text.replace("z_min_v=-0.05", "z_min_v=-0.O5"), "unparsed"),
    (lambda text: text.replace(", settle_low_ns=181.5", ""), "printed no settle_low_ns"),
    (lambda text: text.replace("wakeup tt vy=0.1:", "wakeup tt vy=0.15:"), "0 lines"),
])
def test_start_missing_repeated_or_garbled_fails(edit, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.start_figures(edit(case("datasheet_start.txt")), ["tt", "ss_cold"])


def test_start_lines_name_their_rows():
    specs = datasheet.row_specs()
    for label, bench, levels, key, row, _ in datasheet.START:
        assert bench in datasheet.BENCHES
        if row is not None:
            assert specs[row]["figure"] == f"{bench}.{key}"
            swept = specs[row].get("at", {})
            for level in levels:
                point = dict(part.split("=") for part in level.split()) if isinstance(level, str) else {"vy": level}
                for name, value in point.items():
                    assert float(value) in set(np.atleast_1d(swept.get(name)).astype(float))
