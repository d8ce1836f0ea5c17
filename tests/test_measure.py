import math
import os
import subprocess
import sys

import numpy as np
import pytest

from ccsense import measure
from ccsense.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# transfer

def sweep(gain_low, gain_high):
    ix = np.linspace(0, 60e-6, 121)
    gain = np.interp(ix, [5e-6, 50e-6], [gain_low, gain_high])
    return ix, ix * gain


def test_transfer_known_error():
    ix, iz = sweep(1.01, 1.01)
    worst, at_low, at_high = measure.transfer_errors(ix, iz)
    assert worst == pytest.approx(1.0, abs=1e-6)
    assert at_low == pytest.approx(1.0, abs=1e-6)


def test_transfer_factor_two_and_sign():
    ix, iz = sweep(2.0, 2.0)
    assert measure.transfer_errors(ix, iz)[0] == pytest.approx(100.0)
    ix, iz = sweep(0.99, 0.99)
    assert measure.transfer_errors(ix, iz)[1] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(1.01, 0.97), (0.97, 1.01)])
def test_transfer_worst_in_both_orders(low, high):
    ix, iz = sweep(low, high)
    worst, at_low, at_high = measure.transfer_errors(ix, iz)
    assert worst == pytest.approx(3.0, abs=1e-6)
    assert at_low == pytest.approx((low - 1) * 100, abs=1e-6)
    assert at_high == pytest.approx((high - 1) * 100, abs=1e-6)


def test_transfer_error_outside_range_is_ignored():
    ix = np.linspace(0, 60e-6, 121)
    iz = ix.copy()
    iz[ix > 55e-6] *= 1.5
    assert measure.transfer_errors(ix, iz)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("top", [40e-6, 49e-6])
def test_transfer_sweep_short_of_50ua_fails(top):
    ix = np.linspace(1e-6, top, 50)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.transfer_errors(ix, ix)


def test_transfer_sweep_starting_above_5ua_fails():
    ix = np.linspace(6e-6, 60e-6, 50)
    with pytest.raises(MeasureError, match="never falls"):
        measure.transfer_errors(ix, ix)


def write_table(path, names, columns):
    """A table in the form that wrdata writes: vector names, then one row per point."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


# frequency response

def single_pole(pole):
    freq = np.logspace(3, 9, 241)
    return freq, 0.5 / np.sqrt(1 + (freq / pole) ** 2)


def test_f3db_single_pole():
    freq, mag = single_pole(20e6)
    assert measure.f3db(freq, mag) == pytest.approx(20e6, rel=0.01)


def test_f3db_is_relative_to_low_frequency_gain():
    freq, mag = single_pole(20e6)
    assert measure.f3db(freq, 7 * mag) == pytest.approx(measure.f3db(freq, mag), rel=1e-9)


def test_f3db_never_falling_fails():
    freq = np.logspace(3, 9, 10)
    with pytest.raises(MeasureError):
        measure.f3db(freq, np.ones(10))


def test_f3db_descending_frequency_fails():
    freq, mag = single_pole(20e6)
    with pytest.raises(MeasureError):
        measure.f3db(freq[::-1], mag[::-1])


def test_bandwidth_figures_follow_their_columns(tmp_path):
    freq, main = single_pole(30e6)
    columns = [main, single_pole(40e6)[1], single_pole(12e6)[1], single_pole(6e6)[1]]
    table = tmp_path / "bandwidth.dat"
    write_table(table, ["frequency", "hout", "hz", "hout_010", "hout_005"], [freq, *columns])
    figures = measure.bench_bandwidth(str(table))
    assert figures["f3db_mhz"] == pytest.approx(30, rel=0.01)
    assert figures["f3db_z_mhz"] == pytest.approx(40, rel=0.01)
    assert figures["f3db_vy010_mhz"] == pytest.approx(12, rel=0.01)
    assert figures["f3db_vy005_mhz"] == pytest.approx(6, rel=0.01)


def test_bandwidth_without_low_input_columns_fails(tmp_path):
    freq, mag = single_pole(30e6)
    table = tmp_path / "bandwidth.dat"
    write_table(table, ["frequency", "hout", "hz"], [freq, mag, mag])
    with pytest.raises(MeasureError, match="missing columns"):
        measure.bench_bandwidth(str(table))


def test_peaking_of_second_order_q_one():
    freq = np.logspace(5, 9, 4001)
    pole = 10e6
    s = 1j * freq / pole
    mag = np.abs(1 / (s * s + s / 1.0 + 1))
    expected = 20 * math.log10(1 / math.sqrt(1 - 1 / 4))
    assert measure.peaking_db(mag) == pytest.approx(expected, abs=0.01)


def test_peaking_of_falling_response_is_zero():
    freq, mag = single_pole(20e6)
    assert measure.peaking_db(mag) == 0.0


# transients

def exponential_step(start, tau, final=40e-6, end=1e-6):
    t = np.linspace(0, end, 20001)
    y = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, y


def test_settle_time_of_exponential():
    t, y = exponential_step(100e-9, 10e-9)
    expected = 10e-9 * math.log(100)
    assert measure.settle_time(t, y, 100e-9) == pytest.approx(expected, rel=0.02)


def test_settle_time_counts_from_the_given_start():
    t, y = exponential_step(100e-9, 10e-9)
    late = measure.settle_time(t, y, 50e-9)
    assert late == pytest.approx(50e-9 + 10e-9 * math.log(100), rel=0.02)


def test_settle_time_still_moving_fails():
    t, y = exponential_step(100e-9, 400e-9)
    with pytest.raises(MeasureError, match="still moving"):
        measure.settle_time(t, y, 100e-9)


def test_rising_edges_ignore_falling_edges():
    t = np.linspace(0, 100e-9, 1001)
    falling = np.where(t < 30e-9, 1.8, 0.0)
    assert measure.rising_edges(t, falling, 0.9) == []
    rising = np.where(t < 30e-9, 0.0, 1.8)
    edges = measure.rising_edges(t, rising, 0.9)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(30e-9, abs=0.2e-9)


def test_window_mean_of_known_signal():
    t = np.linspace(0, 1e-6, 1001)
    y = np.where(t < 0.5e-6, 1.0, 3.0)
    assert measure.window_mean(t, y, 0.6e-6, 1e-6) == pytest.approx(3.0)
    assert measure.window_mean(t, y, 0.0, 1e-6) == pytest.approx(2.0, abs=0.01)


def test_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(t, t, 0.5e-6, 2e-6)


@pytest.mark.parametrize("current", [0.33e-3, -0.33e-3])
def test_supply_current_keeps_its_sign(current, tmp_path):
    t = np.linspace(0, 2e-6, 201)
    idd = np.where(t < 0.2e-6, 5 * current, current)
    table = tmp_path / "supply.dat"
    write_table(table, ["time", "idd", "iy"], [t, idd, np.full_like(t, 0.5e-6)])
    figures = measure.bench_supply(str(table), 1e3, "idd_ma")
    assert figures["idd_ma"] == pytest.approx(current * 1e3)
    assert figures["iy_ua"] == pytest.approx(0.5)


RECOVERY_CORNERS = [0, 1000e-9, 1010e-9, 2010e-9, 2020e-9, 4000e-9, 4010e-9, 5010e-9, 5020e-9]


def write_recovery(path, tau, tau_low=10e-9, iy_low=-150e-6, rise_first=False, excursions=2):
    end = 7e-6 if excursions == 2 else 4e-6
    t = np.arange(0, end, 0.5e-9)
    levels = [0.3, 0.3, -0.3, -0.3, 0.3, 0.3, -0.3, -0.3, 0.05]
    if rise_first:
        levels = [-level for level in levels]
    corners = 1 + 4 * excursions
    source = np.interp(t, RECOVERY_CORNERS[:corners], levels[:corners])

    iz = np.where(t < 1000e-9, 30e-6, 0.0)
    iz = np.where(t >= 2020e-9, 30e-6 * (1 - np.exp(-(t - 2020e-9) / tau)), iz)
    if excursions == 2:
        iz = np.where(t >= 4005e-9, 0.0, iz)
        iz = np.where(t >= 5020e-9, 5e-6 * (1 - np.exp(-(t - 5020e-9) / tau_low)), iz)

    held = ((t > 1010e-9) & (t < 2010e-9)) | ((t > 4010e-9) & (t < 5010e-9))
    iy = np.where(held, iy_low, 0.0)
    write_table(path, ["time", "vsrc", "iy", "iz"], [t, source, iy, iz])


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_recovery_counts_from_the_return_edge(tau, tmp_path):
    table = tmp_path / "recovery.dat"
    write_recovery(table, tau)
    figures = measure.bench_recovery(str(table))
    assert figures["settle_ns"] == pytest.approx(5 + tau * 1e9 * math.log(100), rel=0.02)
    assert figures["overshoot_pct"] == 0.0
    assert figures["iy_ua"] == pytest.approx(-150, rel=1e-3)


@pytest.mark.parametrize("tau_low", [10e-9, 20e-9])
def test_recovery_low_return_counts_from_its_own_edge(tau_low, tmp_path):
    table = tmp_path / "recovery.dat"
    write_recovery(table, 20e-9, tau_low=tau_low)
    figures = measure.bench_recovery(str(table))
    assert figures["settle_low_ns"] == pytest.approx(5 + tau_low * 1e9 * math.log(100), rel=0.02)
    assert figures["settle_ns"] == pytest.approx(5 + 20 * math.log(100), rel=0.02)
    assert figures["overshoot_low_pct"] == 0.0


def test_excursions_find_both_returns_from_the_source():
    t = np.arange(0, 7e-6, 0.5e-9)
    source = np.interp(t, RECOVERY_CORNERS, [0.3, 0.3, -0.3, -0.3, 0.3, 0.3, -0.3, -0.3, 0.05])
    first, second = measure.excursions(t, source, "recovery", upward=False, count=2)
    assert first == pytest.approx((2015e-9, 4000e-9, 1010e-9, 2010e-9), abs=0.3e-9)
    assert second == pytest.approx((5015e-9, t[-1], 4010e-9, 5010e-9), abs=0.3e-9)


@pytest.mark.parametrize("bump", [0.05, 0.2])
def test_overshoot_of_known_bump(bump):
    t = np.linspace(0, 1e-6, 2001)
    y = 30e-6 * (1 - np.exp(-t / 10e-9)) + 30e-6 * bump * np.exp(-((t - 100e-9) / 20e-9) ** 2)
    assert measure.overshoot_pct(t, y, 0.0) == pytest.approx(100 * bump, rel=0.05)


def test_overshoot_of_rising_steps_is_zero():
    t = np.linspace(0, 1e-6, 2001)
    assert measure.overshoot_pct(t, 30e-6 * (1 - np.exp(-t / 10e-9)), 0.0) == 0.0
    assert measure.overshoot_pct(t, 30e-6 * (1 - 1.5 * np.exp(-t / 10e-9)), 0.0) == 0.0


def test_overshoot_counts_only_after_the_start():
    t = np.linspace(0, 1e-6, 2001)
    y = np.where(t < 200e-9, 60e-6, 30e-6)
    assert measure.overshoot_pct(t, y, 300e-9) == 0.0
    assert measure.overshoot_pct(t, y, 100e-9) == pytest.approx(100)


def test_recovery_with_edges_in_the_wrong_order_fails(tmp_path):
    table = tmp_path / "recovery.dat"
    write_recovery(table, 10e-9, rise_first=True)
    with pytest.raises(MeasureError, match="edges"):
        measure.bench_recovery(str(table))


def test_recovery_with_one_excursion_fails(tmp_path):
    table = tmp_path / "recovery.dat"
    write_recovery(table, 10e-9, excursions=1)
    with pytest.raises(MeasureError, match="1 Y edges away and 1 back"):
        measure.bench_recovery(str(table))


def test_excursions_with_a_third_excursion_fail():
    t = np.arange(0, 9e-6, 0.5e-9)
    corners = RECOVERY_CORNERS + [7000e-9, 7010e-9, 8000e-9, 8010e-9]
    levels = [0.3, 0.3, -0.3, -0.3, 0.3, 0.3, -0.3, -0.3, 0.05, 0.05, -0.3, -0.3, 0.05]
    source = np.interp(t, corners, levels)
    with pytest.raises(MeasureError, match="3 Y edges away"):
        measure.excursions(t, source, "recovery", upward=False, count=2)


def write_overrange(path, tau, fall_first=False):
    t = np.arange(0, 4e-6, 0.5e-9)
    levels = [0.3, 0.3, 1.8, 1.8, 0.3]
    if fall_first:
        levels = [1.8, 1.8, 0.3, 0.3, 1.8]
    source = np.interp(t, [0, 1000e-9, 1010e-9, 2010e-9, 2020e-9], levels)
    held = (t > 1010e-9) & (t < 2010e-9)
    iz = np.where(t < 2020e-9, 90e-6, 30e-6 + 60e-6 * np.exp(-(t - 2020e-9) / tau))
    iz = np.where(t < 1000e-9, 30e-6, iz)
    columns = [t, source, np.where(held, 1.7, 0.3), np.where(held, 1.13, 0.83), np.where(held, 95e-6, 0.0), iz]
    write_table(path, ["time", "vsrc", "vpin", "out", "iy", "iz"], columns)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_overrange_counts_from_the_return_edge(tau, tmp_path):
    table = tmp_path / "overrange.dat"
    write_overrange(table, tau)
    figures = measure.bench_overrange(str(table))
    held = {"iy_ua": 95, "iz_ua": 90, "y_v": 1.7, "out_v": 1.13}
    assert {name: figures[name] for name in held} == pytest.approx(held, rel=1e-2)
    assert figures["settle_ns"] == pytest.approx(5 + tau * 1e9 * math.log(200), rel=0.03)


def test_overrange_with_edges_in_the_wrong_order_fails(tmp_path):
    table = tmp_path / "overrange.dat"
    write_overrange(table, 10e-9, fall_first=True)
    with pytest.raises(MeasureError, match="edges"):
        measure.bench_overrange(str(table))


def test_overrange_with_a_missing_column_fails(tmp_path):
    table = tmp_path / "overrange.dat"
    write_table(table, ["time", "vsrc", "iy", "iz"], [np.arange(3.0)] * 4)
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_overrange(str(table))


def test_recovery_command(tmp_path):
    table = tmp_path / "recovery_good.dat"
    write_recovery(table, 20e-9)
    result = run_measure("recovery", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(5 + 20 * math.log(100), rel=0.02)
    assert float(figures["settle_low_ns"]) == pytest.approx(5 + 10 * math.log(100), rel=0.02)


def test_recovery_command_fails_on_bad_input(tmp_path):
    assert run_measure("recovery", None, tmp_path).returncode != 0
    table = tmp_path / "recovery_garbled.dat"
    write_recovery(table, 20e-9)
    assert_garbled_table_fails("recovery", table, 3000, "settle_ns", tmp_path / "second")


# function

def plateau(vy, offset=0.0, gain=1.0, out_gain=1.0, shift=0.9):
    ix = vy / 1e4
    vz = ix * gain * 5e3
    return {"vy": vy, "vx": vy + offset, "ix": ix, "iz": ix * gain, "vz": vz, "out": shift + out_gain * vz}


STAIRS = [0.05, 0.1, 0.2, 0.3, 0.5, 0.05]


def test_function_ideal_macro_has_no_miss():
    misses, worst = measure.function_checks([plateau(vy) for vy in STAIRS])
    assert misses == 0
    assert worst["gain_pct"] == pytest.approx(0.0, abs=1e-9)


def test_function_counts_offset_and_transfer_misses():
    plateaus = [plateau(vy) for vy in STAIRS]
    plateaus[2] = plateau(0.2, offset=0.011)
    plateaus[3] = plateau(0.3, offset=-0.011)
    misses, worst = measure.function_checks(plateaus)
    assert misses == 2
    assert worst["offset_mv"] == pytest.approx(11.0)
    plateaus = [plateau(vy) for vy in STAIRS]
    plateaus[0]["iz"] *= 1.03
    assert measure.function_checks(plateaus)[0] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_function_worst_transfer_in_both_orders(order):
    plateaus = [plateau(vy) for vy in STAIRS]
    plateaus[1]["iz"] *= 1 + 0.01 * order
    plateaus[4]["iz"] *= 1 - 0.015 * order
    assert measure.function_checks(plateaus)[1]["transfer_pct"] == pytest.approx(1.5, rel=1e-6)


def test_function_out_moving_the_wrong_way_misses():
    plateaus = [plateau(vy) for vy in STAIRS]
    plateaus[3]["out"] = plateaus[2]["out"] - 0.01
    misses, _ = measure.function_checks(plateaus)
    assert misses >= 2


def test_function_low_out_gain_misses_every_step():
    plateaus = [plateau(vy, out_gain=0.8) for vy in STAIRS]
    misses, worst = measure.function_checks(plateaus)
    assert misses == len(STAIRS) - 1
    assert worst["gain_pct"] == pytest.approx(20.0, rel=1e-6)


def test_function_dead_output_misses():
    plateaus = [plateau(vy, out_gain=0.0) for vy in STAIRS]
    assert measure.function_checks(plateaus)[0] == 2 * (len(STAIRS) - 1)


def test_function_zero_current_misses_transfer():
    plateaus = [plateau(vy) for vy in STAIRS]
    plateaus[0]["ix"] = 0.0
    assert measure.function_checks(plateaus)[0] == 1


def test_plateau_ends_of_staircase():
    t = np.linspace(0, 1e-6, 1001)
    source = np.interp(t, [0, 300e-9, 310e-9, 600e-9, 610e-9, 1e-6], [0, 0, 0.1, 0.1, 0.2, 0.2])
    ends = measure.plateau_ends(t, source)
    assert [level for level, _ in ends] == pytest.approx([0.0, 0.1, 0.2])
    assert [end for _, end in ends] == pytest.approx([300e-9, 600e-9, 1e-6])


# tables and the command line

def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure.read_table(str(tmp_path / "none.dat"), ["ix"])


def test_read_table_missing_column_fails():
    with pytest.raises(MeasureError, match="missing columns"):
        measure.read_table(os.path.join(CASES, "transfer_good.dat"), ["ix", "nothing"])


def test_read_table_garbled_row_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        measure.read_table(os.path.join(CASES, "transfer_garbled.dat"), ["ix"])


def assert_garbled_table_fails(bench, table, line, figure, folder):
    """One number of the table spoiled: the command must stop and print no figure."""
    lines = table.read_text().splitlines()
    lines[line] = lines[line].replace("e-", "x-", 1)
    table.write_text("\n".join(lines) + "\n")
    folder.mkdir()
    result = run_measure(bench, str(table), folder)
    assert result.returncode != 0
    assert "unparsed" in result.stderr
    assert figure not in result.stdout


def run_measure(bench, table, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    if table is not None:
        with open(os.path.join(CASES, table)) as source:
            (folder / f"{bench}.dat").write_text(source.read())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "ccsense.measure", bench],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_command_prints_transfer_figures(tmp_path):
    result = run_measure("transfer", "transfer_good.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["iy_max_ua"]) == pytest.approx(0.2, abs=1e-6)


def test_command_prints_core_transfer(tmp_path):
    result = run_measure("core", "transfer_good.dat", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["transfer_error_pct"]) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("bench", ["transfer", "core"])
@pytest.mark.parametrize("table", [None, "transfer_garbled.dat", "transfer_short.dat"])
def test_command_fails_on_bad_input(bench, table, tmp_path):
    result = run_measure(bench, table, tmp_path)
    assert result.returncode != 0
    assert "measure error" in result.stderr
    assert "error_pct" not in result.stdout


def test_command_unknown_bench_fails(tmp_path):
    result = run_measure("nothing", None, tmp_path)
    assert result.returncode != 0


# supply rejection

def rising_ripple(floor, zero):
    freq = np.logspace(3, 9, 241)
    return freq, floor * np.sqrt(1 + (freq / zero) ** 2)


def write_supply(path, hout, hz, freq=None, names=("frequency", "hout", "hz")):
    if freq is None:
        freq = np.logspace(3, 9, len(hout))
    write_table(path, list(names), [freq, hout, hz])


def test_supply_rejection_of_known_responses(tmp_path):
    freq, hout = rising_ripple(0.01, 1e6)
    hz = np.full_like(freq, 0.005)
    table = tmp_path / "supply.dat"
    write_supply(table, hout, hz, freq)
    figures = measure.bench_supply_rejection(str(table))
    assert figures["psrr_out_1mhz_db"] == pytest.approx(-40 + 10 * math.log10(2), abs=0.05)
    assert figures["psrr_out_10mhz_db"] == pytest.approx(-40 + 10 * math.log10(101), abs=0.05)
    assert figures["psrr_z_1mhz_db"] == pytest.approx(-46.02, abs=0.01)
    assert figures["psrr_z_10mhz_db"] == pytest.approx(-46.02, abs=0.01)


def test_supply_rejection_follows_its_columns(tmp_path):
    freq = np.logspace(3, 9, 241)
    table = tmp_path / "supply.dat"
    write_supply(table, np.full_like(freq, 0.1), np.full_like(freq, 0.001), freq, names=("frequency", "hz", "hout"))
    figures = measure.bench_supply_rejection(str(table))
    assert figures["psrr_out_1mhz_db"] == pytest.approx(-60.0)
    assert figures["psrr_z_1mhz_db"] == pytest.approx(-20.0)


def test_supply_gain_above_one_is_positive():
    freq = np.logspace(3, 9, 61)
    assert measure.gain_at_db(freq, np.full_like(freq, 2.0), 1e6) == pytest.approx(6.02, abs=0.01)


def test_supply_sweep_short_of_10mhz_fails(tmp_path):
    freq = np.logspace(3, 6.5, 100)
    table = tmp_path / "supply.dat"
    write_supply(table, np.full_like(freq, 0.01), np.full_like(freq, 0.01), freq)
    with pytest.raises(MeasureError, match="outside"):
        measure.bench_supply_rejection(str(table))


def test_supply_zero_response_fails():
    freq = np.logspace(3, 9, 61)
    mag = np.full_like(freq, 0.01)
    mag[20] = 0.0
    with pytest.raises(MeasureError, match="zero"):
        measure.gain_at_db(freq, mag, 1e6)


def test_supply_command_fails_on_bad_input(tmp_path):
    assert run_measure("supply", None, tmp_path).returncode != 0
    freq, hout = rising_ripple(0.01, 1e6)
    table = tmp_path / "supply_garbled.dat"
    write_supply(table, hout, hout, freq)
    assert_garbled_table_fails("supply", table, 100, "psrr_out_1mhz_db", tmp_path / "second")
    table = tmp_path / "supply_narrow.dat"
    write_supply(table, hout, hout, freq, names=("frequency", "hout", "hx"))
    (tmp_path / "third").mkdir()
    result = run_measure("supply", str(table), tmp_path / "third")
    assert result.returncode != 0
    assert "missing columns" in result.stderr


def test_supply_command_prints_figures(tmp_path):
    freq, hout = rising_ripple(0.01, 1e6)
    table = tmp_path / "supply_good.dat"
    write_supply(table, hout, np.full_like(freq, 0.001), freq)
    result = run_measure("supply", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["psrr_out_1mhz_db"]) == pytest.approx(-36.99, abs=0.05)
    assert float(figures["psrr_z_10mhz_db"]) == pytest.approx(-60.0, abs=0.01)


# reference absent

NOREF_COLUMNS = ["time", "en", "vsrc", "vdd", "out", "vz", "ix", "iz", "idd"]


def noref_record(tau=200e-9, vdd=1.8, gaps=(0.0, 0.0, 0.0, 0.0), second_edge=False):
    t = np.arange(0, 8100e-9, 2e-9)
    en = np.where(t < 100e-9, 0.0, vdd)
    if second_edge:
        en = np.where((t > 3000e-9) & (t < 3010e-9), 0.0, en)
    corners = [0, 2100e-9, 2110e-9, 4100e-9, 4110e-9, 6100e-9, 6110e-9, 8100e-9]
    source = np.interp(t, corners, [0, 0, 0.05, 0.05, 0.3, 0.3, 0.5, 0.5])
    gap = np.interp(t, corners, [gaps[0], gaps[0], gaps[1], gaps[1], gaps[2], gaps[2], gaps[3], gaps[3]])
    out = np.where(t < 100e-9, 0.0, (vdd - gap) * (1 - np.exp(-(t - 100e-9) / tau)))
    ix = source / 1e4
    idd = np.where(t < 100e-9, 1e-9, 10e-6 + 4 * ix)
    return [t, en, source, np.full_like(t, vdd), out, ix * 5e3, ix, ix, idd]


def write_noref(path, **options):
    write_table(path, NOREF_COLUMNS, noref_record(**options))


@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_noref_hold_time_of_known_rise(tau, tmp_path):
    table = tmp_path / "noref.dat"
    write_noref(table, tau=tau)
    figures = measure.bench_noref(str(table))
    assert figures["hold_ns"] == pytest.approx(tau * 1e9 * math.log(1.8 / 0.05), rel=0.02)
    assert figures["out_gap_mv"] == pytest.approx(0.0, abs=0.2)
    assert figures["out_3_v"] == pytest.approx(1.8, abs=1e-6)


def test_noref_plateau_currents(tmp_path):
    table = tmp_path / "noref.dat"
    write_noref(table)
    figures = measure.bench_noref(str(table))
    assert figures["ix_2_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["iz_3_ua"] == pytest.approx(50.0, rel=1e-6)
    assert figures["idd_0_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["idd_3_ua"] == pytest.approx(210.0, rel=1e-6)


@pytest.mark.parametrize("gaps", [(0.01, 0.02, 0.01, 0.03), (0.03, 0.01, 0.02, 0.01)])
def test_noref_gap_is_the_worst_in_both_orders(gaps, tmp_path):
    table = tmp_path / "noref.dat"
    write_noref(table, gaps=gaps)
    assert measure.bench_noref(str(table))["out_gap_mv"] == pytest.approx(30.0, abs=0.2)


def test_noref_out_above_vdd_keeps_its_sign_and_holds(tmp_path):
    table = tmp_path / "noref.dat"
    write_noref(table, gaps=(-0.07, 0.0, 0.03, 0.0))
    figures = measure.bench_noref(str(table))
    assert figures["out_gap_mv"] == pytest.approx(-70.0, abs=0.2)
    assert figures["hold_ns"] == pytest.approx(200 * math.log(1.87 / 0.12), rel=0.02)


def test_noref_out_left_low_fails(tmp_path):
    table = tmp_path / "noref.dat"
    write_noref(table, gaps=(0.0, 0.0, 0.0, 1.5))
    with pytest.raises(MeasureError, match="below VDD"):
        measure.bench_noref(str(table))


def test_noref_second_enable_edge_fails(tmp_path):
    table = tmp_path / "noref.dat"
    write_noref(table, second_edge=True)
    with pytest.raises(MeasureError, match="enable edges"):
        measure.bench_noref(str(table))


def test_noref_command_fails_on_bad_input(tmp_path):
    assert run_measure("noref", None, tmp_path).returncode != 0
    table = tmp_path / "noref_garbled.dat"
    write_noref(table)
    assert_garbled_table_fails("noref", table, 500, "hold_ns", tmp_path / "second")
    table = tmp_path / "noref_short.dat"
    write_table(table, NOREF_COLUMNS[:-1], noref_record()[:-1])
    (tmp_path / "third").mkdir()
    result = run_measure("noref", str(table), tmp_path / "third")
    assert result.returncode != 0
    assert "missing columns" in result.stderr


# step from a rest at 0 V

FROM_ZERO_COLUMNS = ["time", "en", "vdd", "vsrc", "iz"]


def from_zero_record(tau=20e-9, enable_at=100e-9, steps=((1100e-9, 0.05),), final=5e-6, rest_level=0.0):
    t = np.arange(0, 3.1e-6, 0.2e-9)
    en = np.where(t < enable_at, 0.0, 1.8)
    source = np.full_like(t, rest_level)
    for start, height in steps:
        source += height * np.clip((t - start) / 5e-9, 0, 1)
    edge = steps[0][0] + 2.5e-9
    iz = np.where(t < edge, 0.0, final * (1 - np.exp(-(t - edge) / tau)))
    return [t, en, np.full_like(t, 1.8), source, iz]


def write_from_zero(path, **options):
    write_table(path, FROM_ZERO_COLUMNS, from_zero_record(**options))


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
@pytest.mark.parametrize("enable_at", [50e-9, 100e-9])
def test_from_zero_counts_from_the_y_edge(tau, enable_at, tmp_path):
    table = tmp_path / "from_zero.dat"
    write_from_zero(table, tau=tau, enable_at=enable_at)
    figures = measure.bench_from_zero(str(table))
    assert figures["settle_ns"] == pytest.approx(tau * 1e9 * math.log(100), rel=0.02)
    assert figures["iz_low_pct_50ns"] == pytest.approx(100 * math.exp(-50e-9 / tau), rel=0.02)
    assert figures["rest_ns"] == pytest.approx(1102.5 - enable_at * 1e9, abs=0.5)


def test_from_zero_overshoot_reads_as_negative_shortfall(tmp_path):
    t, en, vdd, source, _ = from_zero_record()
    iz = np.where(t < 1102.5e-9, 0.0, 5e-6 * (1 + 0.1 * np.exp(-(t - 1102.5e-9) / 100e-9)))
    table = tmp_path / "from_zero.dat"
    write_table(table, FROM_ZERO_COLUMNS, [t, en, vdd, source, iz])
    figures = measure.bench_from_zero(str(table))
    assert figures["iz_low_pct_50ns"] == pytest.approx(-10 * math.exp(-0.5), rel=0.02)


@pytest.mark.parametrize("steps, words", [
    (((1100e-9, 0.0),), "moves by"),
    (((1100e-9, 0.05), (1500e-9, -0.05)), "1 Y edges up and 1 down"),
    (((1100e-9, 0.05), (1500e-9, -0.05), (1600e-9, 0.05)), "2 Y edges up"),
])
def test_from_zero_without_one_y_edge_fails(steps, words, tmp_path):
    table = tmp_path / "from_zero.dat"
    write_from_zero(table, steps=steps)
    with pytest.raises(MeasureError, match=words):
        measure.bench_from_zero(str(table))


def test_from_zero_staircase_fails(tmp_path):
    table = tmp_path / "from_zero.dat"
    write_from_zero(table, steps=((1100e-9, 0.05), (1300e-9, 0.25)))
    with pytest.raises(MeasureError, match="single step"):
        measure.bench_from_zero(str(table))


def test_from_zero_rest_away_from_zero_fails(tmp_path):
    table = tmp_path / "from_zero.dat"
    write_from_zero(table, rest_level=0.05)
    with pytest.raises(MeasureError, match="not at 0 V"):
        measure.bench_from_zero(str(table))


def test_from_zero_short_rest_fails(tmp_path):
    table = tmp_path / "from_zero.dat"
    write_from_zero(table, enable_at=600e-9)
    with pytest.raises(MeasureError, match="short of the rest"):
        measure.bench_from_zero(str(table))


def test_from_zero_missing_column_fails(tmp_path):
    table = tmp_path / "from_zero.dat"
    record = from_zero_record()
    write_table(table, ["time", "en", "vdd", "iz"], [record[0], record[1], record[2], record[4]])
    with pytest.raises(MeasureError, match="missing columns"):
        measure.bench_from_zero(str(table))


def test_from_zero_command(tmp_path):
    table = tmp_path / "from_zero_good.dat"
    write_from_zero(table, tau=10e-9)
    result = run_measure("from_zero", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(10 * math.log(100), rel=0.02)


def test_from_zero_command_fails_on_bad_input(tmp_path):
    assert run_measure("from_zero", None, tmp_path).returncode != 0
    table = tmp_path / "from_zero_garbled.dat"
    write_from_zero(table)
    assert_garbled_table_fails("from_zero", table, 8000, "settle_ns", tmp_path / "second")


# Z at enable

ENABLE_Z_COLUMNS = ["time", "en", "vdd", "z", "vcp", "s6", "level", "bootstrap", "return"]


def pulse(t, at, height, width=5e-9):
    return height * np.exp(-(((t - at) / width) ** 2))


def enable_z_record(second_edge=False):
    t = np.arange(0, 500e-9, 0.1e-9)
    en = np.where(t < 100e-9, 0.0, 1.8)
    if second_edge:
        en = np.where((t > 300e-9) & (t < 305e-9), 0.0, en)
    levels = {"z": 0.1, "vcp": 1.2, "s6": 1.5, "level": 0.8, "bootstrap": 0.6, "return": 0.3}
    record = {"time": t, "en": en, "vdd": np.full_like(t, 1.8)}
    record.update({name: np.full_like(t, value) for name, value in levels.items()})
    return record


def write_enable_z(path, record, names=ENABLE_Z_COLUMNS):
    write_table(path, names, [record[name] for name in names])


def enable_z_figures(record, tmp_path):
    table = tmp_path / "enable_z.dat"
    write_enable_z(table, record)
    return measure.bench_enable_z(str(table))


@pytest.mark.parametrize("depth, delay", [(-0.45, 36e-9), (-0.2, 80e-9)])
def test_enable_z_known_dip(depth, delay, tmp_path):
    record = enable_z_record()
    record["z"] = record["z"] + pulse(record["time"], 100e-9 + delay, depth - 0.1)
    figures = enable_z_figures(record, tmp_path)
    assert figures["z_min_v"] == pytest.approx(depth, abs=1e-3)
    assert figures["z_min_ns"] == pytest.approx(delay * 1e9, abs=0.2)


def test_enable_z_dip_before_enable_is_left_out(tmp_path):
    record = enable_z_record()
    record["z"] = record["z"] + pulse(record["time"], 50e-9, -0.8) + pulse(record["time"], 140e-9, -0.4)
    figures = enable_z_figures(record, tmp_path)
    assert figures["z_min_v"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["z_min_ns"] == pytest.approx(40, abs=0.2)


def test_enable_z_quiet_record(tmp_path):
    figures = enable_z_figures(enable_z_record(), tmp_path)
    assert figures["z_min_v"] == pytest.approx(0.1)
    assert figures["mp6c_vsd_max_v"] == pytest.approx(1.4)
    assert figures["mp6c_vgd_max_v"] == pytest.approx(1.1)
    assert figures["follower_max_v"] == pytest.approx(0.7)
    assert figures["cascode_max_v"] == pytest.approx(0.5)
    assert figures["z_device_max_v"] == pytest.approx(1.4)


def test_enable_z_mp6c_source_drain_keeps_its_sign(tmp_path):
    record = enable_z_record()
    t = record["time"]
    record["s6"] = record["s6"] + pulse(t, 130e-9, 0.9) - pulse(t, 300e-9, 4.0)
    record["vcp"] = record["vcp"] - pulse(t, 300e-9, 4.0)
    figures = enable_z_figures(record, tmp_path)
    assert figures["mp6c_vsd_max_v"] == pytest.approx(2.3, abs=1e-3)
    assert figures["mp6c_vgd_max_v"] == pytest.approx(2.9, abs=1e-3)
    assert figures["mp6c_max_v"] == pytest.approx(2.9, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_enable_z_mp6c_gate_drain_in_both_orders(order, tmp_path):
    record = enable_z_record()
    t = record["time"]
    record["vcp"] = record["z"] + order * (pulse(t, 130e-9, 2.0) + 0.4)
    figures = enable_z_figures(record, tmp_path)
    assert figures["mp6c_vgd_max_v"] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    t = np.linspace(0, 1e-6, 1001)
    base = 0.2 * np.sin(2 * math.pi * t / 1e-6)
    columns = {"a": base + order * pulse(t, 400e-9, 2.1, 20e-9), "b": base, "c": base + 0.3 * order}
    worst, pair = measure.largest_difference(columns, ("a", "b", "c"))
    assert worst == pytest.approx(2.1, abs=1e-3)
    assert pair == ("a", "b")
    worst, pair = measure.largest_difference(columns, ("c", "b", "a"))
    assert worst == pytest.approx(2.1, abs=1e-3)
    assert pair == ("b", "a")


def test_largest_difference_of_one_terminal_fails():
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.largest_difference({"a": np.zeros(3)}, ("a",))


@pytest.mark.parametrize("follower, cascode", [(1.9, 2.1), (2.1, 1.9)])
def test_enable_z_worst_device_in_both_orders(follower, cascode, tmp_path):
    record = enable_z_record()
    t = record["time"]
    record["level"] = record["level"] + pulse(t, 140e-9, follower - 0.7)
    record["return"] = record["return"] - pulse(t, 200e-9, cascode - 0.3)
    figures = enable_z_figures(record, tmp_path)
    assert figures["follower_max_v"] == pytest.approx(follower, abs=1e-3)
    assert figures["cascode_max_v"] == pytest.approx(cascode, abs=1e-3)
    assert figures["z_device_max_v"] == pytest.approx(2.1, abs=1e-3)


@pytest.mark.parametrize("second_edge", [False, True])
def test_enable_z_needs_exactly_one_enable_edge(second_edge, tmp_path):
    record = enable_z_record(second_edge=second_edge)
    if not second_edge:
        record["en"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="enable edges"):
        enable_z_figures(record, tmp_path)


def test_enable_z_short_record_fails(tmp_path):
    record = enable_z_record()
    short = {name: values[record["time"] < 250e-9] for name, values in record.items()}
    with pytest.raises(MeasureError, match="record ends"):
        enable_z_figures(short, tmp_path)


def test_enable_z_missing_terminal_fails(tmp_path):
    table = tmp_path / "enable_z.dat"
    write_enable_z(table, enable_z_record(), names=ENABLE_Z_COLUMNS[:-1])
    with pytest.raises(MeasureError, match="missing columns"):
        measure.bench_enable_z(str(table))


def test_enable_z_command(tmp_path):
    record = enable_z_record()
    record["z"] = record["z"] + pulse(record["time"], 136e-9, -0.7)
    table = tmp_path / "enable_z_good.dat"
    write_enable_z(table, record)
    result = run_measure("enable_z", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["z_min_v"]) == pytest.approx(-0.6, abs=1e-3)
    assert float(figures["z_device_max_v"]) == pytest.approx(2.1, abs=1e-3)


def test_enable_z_command_fails_on_bad_input(tmp_path):
    assert run_measure("enable_z", None, tmp_path).returncode != 0
    table = tmp_path / "enable_z_garbled.dat"
    write_enable_z(table, enable_z_record())
    assert_garbled_table_fails("enable_z", table, 2000, "z_min_v", tmp_path / "second")


# gain code

GAIN_COLUMNS = ["vy", "ix", "iz", "iy", "vdd", "g0", "g1"]


def code_pins(code, vdd=1.8, count=1):
    return [np.full(count, vdd * ((code >> bit) & 1), dtype=float) for bit in (0, 1)]


def gain_record(code, kg=None, error_low=0.0, error_high=0.0, iy_low=0.01, iy_high=0.01, vdd=1.8):
    ix = np.linspace(0, 75e-6, 151)
    if kg is None:
        kg = (code + 1) / 2
    error = np.interp(ix, [5e-6, 50e-6], [error_low, error_high])
    share = np.interp(ix, [5e-6, 50e-6], [iy_low, iy_high])
    g0, g1 = code_pins(code, vdd, len(ix))
    return [ix * 1e4, ix, kg * ix * (1 + error), share * ix, np.full_like(ix, vdd), g0, g1]


def write_gain(path, **options):
    write_table(path, GAIN_COLUMNS, gain_record(**options))


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_gain_error_against_the_code_on_the_pins(code, tmp_path):
    table = tmp_path / "gain.dat"
    write_gain(table, code=code, error_low=0.01, error_high=0.01)
    figures = measure.bench_gain(str(table))
    assert figures["code"] == code
    assert figures["kg"] == (code + 1) / 2
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["err50_pct"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("code, kg, error", [(3, 1.0, -50.0), (0, 1.0, 100.0), (1, 1.5, 50.0), (2, 1.0, -33.33)])
def test_gain_of_another_code_reads_as_error(code, kg, error, tmp_path):
    table = tmp_path / "gain.dat"
    write_gain(table, code=code, kg=kg)
    figures = measure.bench_gain(str(table))
    assert figures["err5_pct"] == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.01, -0.03), (-0.03, 0.01)])
def test_gain_worst_error_in_both_orders(low, high, tmp_path):
    table = tmp_path / "gain.dat"
    write_gain(table, code=2, error_low=low, error_high=high)
    figures = measure.bench_gain(str(table))
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["err5_pct"] == pytest.approx(100 * low, abs=1e-6)
    assert figures["err50_pct"] == pytest.approx(100 * high, abs=1e-6)


@pytest.mark.parametrize("low, high", [(0.02, 0.045), (0.045, 0.02), (-0.045, 0.02)])
def test_gain_y_current_worst_in_both_orders(low, high, tmp_path):
    table = tmp_path / "gain.dat"
    write_gain(table, code=1, iy_low=low, iy_high=high)
    assert measure.bench_gain(str(table))["iy_pct"] == pytest.approx(4.5, abs=1e-6)


def test_gain_y_current_outside_the_range_is_ignored(tmp_path):
    record = gain_record(code=1)
    ix = record[1]
    record[3] = np.where(ix > 55e-6, 0.5 * ix, 0.01 * ix)
    table = tmp_path / "gain.dat"
    write_table(table, GAIN_COLUMNS, record)
    assert measure.bench_gain(str(table))["iy_pct"] == pytest.approx(1.0, abs=1e-6)


def test_gain_code_pin_at_mid_rail_fails(tmp_path):
    record = gain_record(code=1)
    record[5] = np.full_like(record[5], 0.9)
    table = tmp_path / "gain.dat"
    write_table(table, GAIN_COLUMNS, record)
    with pytest.raises(MeasureError, match="g0 .* not at one rail"):
        measure.bench_gain(str(table))


def test_gain_without_code_pins_fails(tmp_path):
    table = tmp_path / "gain.dat"
    write_table(table, GAIN_COLUMNS[:-1], gain_record(code=1)[:-1])
    with pytest.raises(MeasureError, match="missing columns"):
        measure.bench_gain(str(table))


def test_gain_command(tmp_path):
    table = tmp_path / "gain_good.dat"
    write_gain(table, code=3, error_low=-0.012, iy_high=0.03)
    result = run_measure("gain", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_pct"]) == pytest.approx(1.2, abs=1e-4)
    assert float(figures["iy_pct"]) == pytest.approx(3.0, abs=1e-4)
    assert float(figures["kg"]) == 2.0


def test_gain_command_fails_on_bad_input(tmp_path):
    assert run_measure("gain", None, tmp_path).returncode != 0
    table = tmp_path / "gain_garbled.dat"
    write_gain(table, code=0)
    assert_garbled_table_fails("gain", table, 60, "error_pct", tmp_path / "second")


# bandwidth at each gain code

def test_bandwidth_gain_figures_follow_their_columns(tmp_path):
    freq, hout = single_pole(24e6)
    hz = 2 * single_pole(45e6)[1]
    table = tmp_path / "bandwidth_gain.dat"
    write_table(table, ["frequency", "hz", "hout"], [freq, hz, hout])
    figures = measure.bench_bandwidth_gain(str(table))
    assert figures["f3db_mhz"] == pytest.approx(24, rel=0.01)
    assert figures["f3db_z_mhz"] == pytest.approx(45, rel=0.01)
    assert figures["gain_lf"] == pytest.approx(0.5, rel=1e-3)


def test_bandwidth_gain_without_z_fails(tmp_path):
    freq, hout = single_pole(24e6)
    table = tmp_path / "bandwidth_gain.dat"
    write_table(table, ["frequency", "hout"], [freq, hout])
    with pytest.raises(MeasureError, match="missing columns"):
        measure.bench_bandwidth_gain(str(table))


def test_bandwidth_gain_command(tmp_path):
    freq, hout = single_pole(24e6)
    table = tmp_path / "bandwidth_gain_good.dat"
    write_table(table, ["frequency", "hout", "hz"], [freq, hout, single_pole(45e6)[1]])
    result = run_measure("bandwidth_gain", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f3db_mhz"]) == pytest.approx(24, rel=0.01)


def test_bandwidth_gain_command_fails_on_bad_input(tmp_path):
    assert run_measure("bandwidth_gain", None, tmp_path).returncode != 0
    freq, hout = single_pole(24e6)
    table = tmp_path / "bandwidth_gain_garbled.dat"
    write_table(table, ["frequency", "hout", "hz"], [freq, hout, hout])
    assert_garbled_table_fails("bandwidth_gain", table, 100, "f3db_mhz", tmp_path / "second")


# step of the gain code

GAIN_STEP_COLUMNS = ["time", "en", "vdd", "vsrc", "g0", "g1", "ix", "iz"]


def ramp_between(t, start, width, before, after):
    return before + (after - before) * np.clip((t - start) / width, 0, 1)


def gain_step_record(code_from=0, code_to=3, tau=20e-9, edge=1100e-9, vy=(0.0, 0.05), kick=1.5e-6,
                     skew=(0.0, 0.0), bump=0.0, end=5.1e-6):
    t = np.arange(0, end, 0.5e-9)
    vdd = 1.8
    en = ramp_between(t, 100e-9, 1e-9, 0.0, vdd)
    pins = []
    for bit, delay in zip((0, 1), skew):
        before, after = (vdd * ((code >> bit) & 1) for code in (code_from, code_to))
        pins.append(ramp_between(t, edge + delay, 3e-9, before, after))
    source = ramp_between(t, edge, 5e-9, *vy)

    ix_start = max(vy[0] / 1e4, kick)
    ix_final = vy[1] / 1e4
    iz_start = (code_from + 1) / 2 * ix_start
    iz_final = (code_to + 1) / 2 * ix_final
    crossing = edge + 1.5e-9
    settling = np.exp(-np.clip(t - crossing, 0, None) / tau)
    ix = np.where(t < crossing, ix_start, ix_final + (ix_start - ix_final) * settling)
    iz = np.where(t < crossing, iz_start, iz_final + (iz_start - iz_final) * settling)
    iz = iz + bump * iz_final * pulse(t, crossing + 300e-9, 1.0, 20e-9)
    return [t, en, np.full_like(t, vdd), source, pins[0], pins[1], ix, iz]


def write_gain_step(path, **options):
    write_table(path, GAIN_STEP_COLUMNS, gain_step_record(**options))


def gain_step_figures(tmp_path, **options):
    table = tmp_path / "gain_step.dat"
    write_gain_step(table, **options)
    return measure.bench_gain_step(str(table))


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
@pytest.mark.parametrize("code_from, code_to, vy", [
    (0, 3, (0.05, 0.05)), (3, 0, (0.05, 0.05)), (1, 3, (0.05, 0.05)),
])
def test_gain_step_with_y_held_counts_from_the_code_edge(tau, code_from, code_to, vy, tmp_path):
    figures = gain_step_figures(tmp_path, code_from=code_from, code_to=code_to, tau=tau, vy=vy)
    kg_from, kg_to = (code_from + 1) / 2, (code_to + 1) / 2
    expected = tau * math.log(100 * abs(kg_from / kg_to - 1))
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert (figures["code_from"], figures["code_to"]) == (code_from, code_to)
    assert figures["iz_before_ua"] == pytest.approx(5 * kg_from, rel=1e-6)
    assert figures["iz_final_ua"] == pytest.approx(5 * kg_to, rel=1e-6)
    assert figures["kg_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["enabled_ns"] == pytest.approx(1001.0, abs=0.5)
    assert "y_step_ns" not in figures


@pytest.mark.parametrize("vy", [(0.0, 0.05), (0.0, 0.3)])
def test_gain_step_with_y_stepping_at_the_same_edge(vy, tmp_path):
    figures = gain_step_figures(tmp_path, code_from=3, code_to=0, vy=vy)
    start, final = 2 * 1.5e-6, 0.5 * vy[1] / 1e4
    expected = 20e-9 * math.log(100 * abs(start / final - 1))
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert figures["ix_settle_ns"] == pytest.approx(20 * math.log(100 * abs(1.5e-6 / (vy[1] / 1e4) - 1)), rel=0.02)
    assert figures["y_step_ns"] == pytest.approx(1.0, abs=0.3)
    assert figures["iz_off_pct_100ns"] == pytest.approx(100 * (start / final - 1) * math.exp(-5), rel=0.02)


def test_gain_step_coarse_settling(tmp_path):
    figures = gain_step_figures(tmp_path, code_from=0, code_to=3, vy=(0.05, 0.05))
    assert figures["settle_10pct_ns"] == pytest.approx(20 * math.log(10 * 0.75), rel=0.02)


@pytest.mark.parametrize("code_from, code_to", [(0, 3), (3, 0)])
@pytest.mark.parametrize("bump", [0.05, -0.05])
def test_gain_step_overshoot_in_the_direction_of_the_step(code_from, code_to, bump, tmp_path):
    figures = gain_step_figures(tmp_path, code_from=code_from, code_to=code_to, vy=(0.05, 0.05), bump=bump)
    rising = code_to > code_from
    expected = 5.0 if rising == (bump > 0) else 0.0
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(300 + 20 * math.sqrt(math.log(5)), rel=0.02)


def test_gain_step_reads_the_gain_reached(tmp_path):
    t, en, vdd, source, g0, g1, ix, iz = gain_step_record(code_from=1, code_to=3, vy=(0.05, 0.05))
    table = tmp_path / "gain_step.dat"
    write_table(table, GAIN_STEP_COLUMNS, [t, en, vdd, source, g0, g1, ix, 0.75 * iz])
    assert measure.bench_gain_step(str(table))["kg_error_pct"] == pytest.approx(-25.0, abs=1e-6)


def test_gain_step_counts_from_the_first_pin(tmp_path):
    early = gain_step_figures(tmp_path, skew=(0.0, 8e-9), vy=(0.05, 0.05))
    late = gain_step_figures(tmp_path, skew=(8e-9, 0.0), vy=(0.05, 0.05))
    assert early["settle_ns"] == pytest.approx(late["settle_ns"], abs=0.1)
    assert early["settle_ns"] == pytest.approx(20 * math.log(75), rel=0.02)


def test_gain_step_pins_far_apart_fail(tmp_path):
    with pytest.raises(MeasureError, match="cross .* apart"):
        gain_step_figures(tmp_path, skew=(0.0, 200e-9))


def test_gain_step_without_a_code_change_fails(tmp_path):
    with pytest.raises(MeasureError, match="never changes"):
        gain_step_figures(tmp_path, code_from=2, code_to=2)


def test_gain_step_pin_crossing_twice_fails(tmp_path):
    record = gain_step_record()
    t = record[0]
    record[4] = np.where((t > 2000e-9) & (t < 2010e-9), 0.0, record[4])
    table = tmp_path / "gain_step.dat"
    write_table(table, GAIN_STEP_COLUMNS, record)
    with pytest.raises(MeasureError, match="g0 crosses half VDD 3 times"):
        measure.bench_gain_step(str(table))


def test_gain_step_pin_left_at_mid_rail_fails(tmp_path):
    record = gain_step_record(code_from=1, code_to=3)
    record[4] = np.full_like(record[4], 1.2)
    table = tmp_path / "gain_step.dat"
    write_table(table, GAIN_STEP_COLUMNS, record)
    with pytest.raises(MeasureError, match="g0 .* not at one rail"):
        measure.bench_gain_step(str(table))


def test_gain_step_before_the_enable_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="after the enable edge"):
        gain_step_figures(tmp_path, edge=120e-9)


def test_gain_step_with_y_falling_fails(tmp_path):
    with pytest.raises(MeasureError, match="0 Y edges up and 1 down"):
        gain_step_figures(tmp_path, vy=(0.3, 0.05))


def test_gain_step_still_moving_fails(tmp_path):
    with pytest.raises(MeasureError, match="still moving"):
        gain_step_figures(tmp_path, tau=3e-6, vy=(0.05, 0.05))


def test_gain_step_missing_column_fails(tmp_path):
    table = tmp_path / "gain_step.dat"
    write_table(table, GAIN_STEP_COLUMNS[:-2] + ["iz"], gain_step_record()[:-2] + [gain_step_record()[-1]])
    with pytest.raises(MeasureError, match="missing columns"):
        measure.bench_gain_step(str(table))


def test_gain_step_command(tmp_path):
    table = tmp_path / "gain_step_good.dat"
    write_gain_step(table, code_from=1, code_to=3, tau=10e-9, vy=(0.05, 0.05))
    result = run_measure("gain_step", str(table), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_ns"]) == pytest.approx(10 * math.log(50), rel=0.02)
    assert float(figures["code_to"]) == 3


def test_gain_step_command_fails_on_bad_input(tmp_path):
    assert run_measure("gain_step", None, tmp_path).returncode != 0
    table = tmp_path / "gain_step_garbled.dat"
    write_gain_step(table)
    assert_garbled_table_fails("gain_step", table, 2500, "settle_ns", tmp_path / "second")
