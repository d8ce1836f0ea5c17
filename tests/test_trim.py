import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ccsense import trim
from ccsense.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SEARCH = os.path.join(CASES, "trim_search")
VDD = 1.8


def pin_levels(code, rows=3):
    return [np.full(rows, VDD * (code >> bit & 1)) for bit in range(9)]


def write_transfer(path, code, gain, err_low, err_high, top=0.71):
    kg = (gain + 1) / 2
    vy = np.concatenate([np.arange(0.02, 0.0801, 0.01), np.arange(0.11, top + 1e-6, 0.1)])
    ix = vy / 9.4e3
    iz = kg * ix * (1 + (err_low + (err_high - err_low) * (ix - 5e-6) / 45e-6) / 100)
    pins = [VDD * (gain & 1), VDD * (gain >> 1 & 1)] + [VDD * (code >> bit & 1) for bit in range(9)]
    with open(path, "w") as handle:
        handle.write(" v-sweep vy ix iz vdd g0 g1 " + " ".join(trim.TRIM_PINS) + "\n")
        for y, x, z in zip(vy, ix, iz):
            handle.write(" " + " ".join(f"{value:.10e}" for value in [y, y, x, z, VDD, *pins]) + "\n")


# codes

@pytest.mark.parametrize("code, level", [(0, 0), (1, 1), (256, 55), (292, 71), (171, 55), (511, 142)])
def test_level_of_code(code, level):
    assert trim.level_of_code(code) == level


@pytest.mark.parametrize("code", [-1, 512])
def test_level_outside_codes_fails(code):
    with pytest.raises(MeasureError, match="outside"):
        trim.level_of_code(code)


@pytest.mark.parametrize("code", [0, 1, 171, 292, 511])
def test_trim_code_from_pins(code):
    assert trim.trim_code(np.full(3, VDD), pin_levels(code), "test") == code


def test_trim_code_pin_between_rails_fails():
    pins = pin_levels(292)
    pins[4][1] = 0.9
    with pytest.raises(MeasureError, match="t4 at 0.50 of VDD"):
        trim.trim_code(np.full(3, VDD), pins, "test")


def test_trim_code_moving_in_sweep_fails():
    pins = pin_levels(292)
    pins[0][2] = VDD
    with pytest.raises(MeasureError, match="moves from 292 to 293"):
        trim.trim_code(np.full(3, VDD), pins, "test")


def test_trim_code_needs_nine_pins():
    with pytest.raises(MeasureError, match="8 trim pins"):
        trim.trim_codes(np.full(3, VDD), pin_levels(292)[:8], "test")


# search

def test_search_case_known_figures():
    figures = trim.bench_search(SEARCH)
    assert figures["trimmed_error_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["err5_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["err50_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["kg"] == 1.5
    assert figures["trim_level"] == 55
    assert set(figures) == {"trimmed_error_pct", "err5_pct", "err50_pct", "trim_level", "kg"}


@pytest.mark.parametrize("gain, kg", [(0, 0.5), (1, 1.0), (2, 1.5), (3, 2.0)])
def test_transfer_against_the_gain_of_the_pins(tmp_path, gain, kg):
    path = tmp_path / "trim.dat"
    write_transfer(path, 171, gain, 0.3, -0.2)
    result = trim.read_transfer(path, "trim")
    assert result["kg"] == kg
    assert result["error"] == pytest.approx(0.3, abs=1e-6)


def test_transfer_gain_pins_read_wrong_is_a_factor_of_two(tmp_path):
    path = tmp_path / "trim.dat"
    write_transfer(path, 171, 1, 0.0, 0.0)
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[6] = f"{VDD:.10e}"
    path.write_text(text[0] + "\n" + "\n".join(" " + " ".join(row) for row in rows) + "\n")
    assert trim.read_transfer(path, "trim")["error"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("low, high, worst", [(0.3, -0.5, 0.5), (-0.5, 0.3, 0.5), (-0.1, 0.05, 0.1)])
def test_transfer_worst_in_both_orders(tmp_path, low, high, worst):
    path = tmp_path / "trim.dat"
    write_transfer(path, 292, 1, low, high)
    result = trim.read_transfer(path, "trim")
    assert result["error"] == pytest.approx(worst, abs=1e-6)
    assert result["at_low"] == pytest.approx(low, abs=1e-6)
    assert result["at_high"] == pytest.approx(high, abs=1e-6)


def test_transfer_sweep_short_of_50ua_fails(tmp_path):
    path = tmp_path / "trim.dat"
    write_transfer(path, 292, 1, 0.3, -0.2, top=0.4)
    with pytest.raises(MeasureError, match="never reaches"):
        trim.read_transfer(path, "trim")


def copy_search(tmp_path):
    folder = tmp_path / "search"
    shutil.copytree(SEARCH, folder)
    return folder


def test_search_garbled_table_fails():
    with pytest.raises(MeasureError, match="unparsed row"):
        trim.bench_search(os.path.join(CASES, "trim_search_garbled"))


@pytest.mark.parametrize("name", ["trim.dat", "run.log"])
def test_search_missing_file_fails(tmp_path, name):
    folder = copy_search(tmp_path)
    os.remove(folder / name)
    with pytest.raises(MeasureError, match="no such"):
        trim.bench_search(folder)


@pytest.mark.parametrize("log, message", [
    ("search: 40 operating points\n", "printed 0 times"),
    ("trim_code = 171\ntrim_code = 171\n", "printed 2 times"),
    ("trim_code = 1x1\n", "unparsed"),
    ("trim_code = 600\n", "not a code"),
    ("trim_code = 170\n", "pins hold trim code 171, the deck printed 170"),
])
def test_search_printed_code_checked(tmp_path, log, message):
    folder = copy_search(tmp_path)
    (folder / "run.log").write_text(log)
    with pytest.raises(MeasureError, match=message):
        trim.bench_search(folder)


# step

STEP_DECK = os.path.join(ROOT, "benches", "trim_step.sp")
SLOPE = 0.0018
CURVE = 2e-6


def bench_codes():
    with open(STEP_DECK) as handle:
        found = re.findall(r"^compose codes values (.+)$", handle.read(), re.MULTILINE)
    assert len(found) == 1
    return [int(value) for value in found[0].split()]


def dac(weights=trim.WEIGHTS, slope=SLOPE, curve=CURVE, bend=0.0, kg=1.0, error=0.0, codes=None):
    """Well difference and k of a synthetic trim at the bench's codes.

    The well difference falls by 0.46 mV a weight unit, plus bend times the cube of the level's
    distance from that of the mid code; k is a quadratic of that distance, so a function of the
    well difference alone.
    """
    codes = np.array(bench_codes() if codes is None else codes)
    levels = np.array([sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes])
    mid = sum(weight for bit, weight in enumerate(weights) if trim.MID_CODE >> bit & 1)
    distance = levels - mid
    wells = 34.9e-3 - 0.46e-3 * levels + bend * distance**3
    k = kg * (1 + error) * (1 + slope * distance + curve * distance**2)
    return codes, k, wells


def test_bench_measures_every_required_code_once():
    codes = bench_codes()
    assert len(codes) == len(set(codes)) == 25
    assert set(trim.REQUIRED_CODES) <= set(codes)
    assert trim.MID_CODE in codes


def test_step_known_figures():
    figures = trim.step_figures(*dac(), kg=1.0)
    assert figures["step_pct"] == pytest.approx(100 * (SLOPE + 141 * CURVE), abs=1e-9)
    assert figures["range_low_pct"] == pytest.approx(100 * (-71 * SLOPE + 71**2 * CURVE), abs=1e-9)
    assert figures["range_high_pct"] == pytest.approx(100 * (71 * SLOPE + 71**2 * CURVE), abs=1e-9)
    assert figures["mid_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["linear_residual_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fit_residual_mv"] == pytest.approx(0.0, abs=1e-9)


def test_step_doubled_weight_opens_a_gap_below_it():
    weights = trim.WEIGHTS[:8] + (110,)
    figures = trim.step_figures(*dac(weights), kg=1.0)
    # codes 255 (level 87) and 256 (level 110) now hold the largest gap, 23 levels wide, below the mid code's 126
    assert figures["step_pct"] == pytest.approx(100 * (23 * SLOPE + (16**2 - 39**2) * CURVE), abs=1e-9)
    assert figures["range_low_pct"] == pytest.approx(100 * (-126 * SLOPE + 126**2 * CURVE), abs=1e-9)


@pytest.mark.parametrize("curve, step", [(CURVE, SLOPE + 141 * CURVE), (-CURVE, SLOPE + 141 * CURVE)])
def test_step_worst_gap_at_either_end(curve, step):
    assert trim.step_figures(*dac(curve=curve), kg=1.0)["step_pct"] == pytest.approx(100 * step, abs=1e-9)


def test_step_bent_wells_fitted_exactly():
    bent = trim.step_figures(*dac(bend=1e-10), kg=1.0)
    straight = trim.step_figures(*dac(), kg=1.0)
    assert bent["linear_residual_mv"] > 0.005
    assert bent["fit_residual_mv"] < 1e-6
    for name in ("step_pct", "range_low_pct", "range_high_pct", "mid_error_pct"):
        assert bent[name] == pytest.approx(straight[name], abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_linear_residual_is_the_worst_in_both_orders(sign):
    codes, k, wells = dac()
    design = np.column_stack([np.ones(len(codes)), trim.code_bits(codes)])
    basis = np.linalg.qr(design)[0]
    push = np.zeros(len(codes))
    push[codes.tolist().index(148)] = sign * 30e-6
    push[codes.tolist().index(324)] = -sign * 50e-6
    # only the part of the push that no linear fit can take up stays as residual
    residual = push - basis @ (basis.T @ push)
    figures = trim.step_figures(codes, k, wells + residual, kg=1.0)
    assert figures["linear_residual_mv"] == pytest.approx(1e3 * np.max(np.abs(residual)), rel=1e-6)
    assert figures["linear_residual_mv"] > 0.02
    assert 0 < figures["fit_residual_mv"] <= figures["linear_residual_mv"]


def test_step_interpolation_between_codes():
    codes, k, wells = dac(curve=0.0)
    function = trim.k_of_wells(codes, wells, k)
    assert function(34.9e-3 - 0.46e-3 * 30.5) == pytest.approx(1 + SLOPE * (30.5 - 71), abs=1e-12)


def test_step_order_of_rows_does_not_matter():
    codes, k, wells = dac()
    order = np.random.default_rng(7).permutation(len(codes))
    figures = trim.step_figures(codes[order], k[order], wells[order], kg=1.0)
    assert figures == pytest.approx(trim.step_figures(codes, k, wells, kg=1.0))


def test_step_is_relative_to_k_at_the_mid_code():
    for kg in (1.0, 2.0):
        figures = trim.step_figures(*dac(kg=kg, error=0.004), kg=kg)
        assert figures["step_pct"] == pytest.approx(100 * (SLOPE + 141 * CURVE), abs=1e-9)
        assert figures["mid_error_pct"] == pytest.approx(0.4, abs=1e-9)
    assert trim.step_figures(*dac(kg=2.0, error=0.004), kg=1.0)["mid_error_pct"] == pytest.approx(100.8, abs=1e-9)


def test_step_range_signs_follow_the_ends():
    figures = trim.step_figures(*dac(slope=-SLOPE, curve=0.0), kg=1.0)
    assert figures["range_low_pct"] == pytest.approx(12.78, abs=1e-9)
    assert figures["range_high_pct"] == pytest.approx(-12.78, abs=1e-9)


def test_step_fold_fails():
    codes, k, wells = dac()
    k[codes == 292] = k[codes == 324] * 1.0001
    with pytest.raises(MeasureError, match="folds against the well difference between codes 324 and 292"):
        trim.step_figures(codes, k, wells, kg=1.0)


def test_step_flat_k_fails():
    codes, k, wells = dac()
    with pytest.raises(MeasureError, match="folds"):
        trim.step_figures(codes, np.ones(len(codes)), wells, kg=1.0)


def test_step_equal_well_differences_fail():
    codes, k, wells = dac()
    wells[codes == 148] = wells[codes == 64]
    with pytest.raises(MeasureError, match="same well difference"):
        trim.step_figures(codes, k, wells, kg=1.0)


def test_step_wells_that_do_not_move_fail():
    codes, k, wells = dac()
    with pytest.raises(MeasureError, match="does not move"):
        trim.step_figures(codes, k, np.full(len(codes), 0.01), kg=1.0)


def test_step_code_beyond_the_measured_span_fails():
    # t0 and t1 steer the wrong way, so code 508, never measured, lies below every measured code
    codes, _, _ = dac()
    contributions = -0.46e-3 * np.array(trim.WEIGHTS, dtype=float)
    contributions[:2] *= -1
    wells = 34.9e-3 + trim.code_bits(codes) @ contributions
    with pytest.raises(MeasureError, match="code 508 lies outside the measured span"):
        trim.step_figures(codes, 1 - 4 * wells, wells, kg=1.0)


@pytest.mark.parametrize("drop", [256, 0, 511, 383])
def test_step_missing_code_fails(drop):
    codes, k, wells = dac()
    keep = codes != drop
    with pytest.raises(MeasureError, match=rf"codes \[{drop}\] not measured"):
        trim.step_figures(codes[keep], k[keep], wells[keep], kg=1.0)


def test_step_repeated_or_foreign_code_fails():
    codes, k, wells = dac()
    repeated = codes.copy()
    repeated[codes == 400] = 292
    with pytest.raises(MeasureError, match="measured twice"):
        trim.step_figures(repeated, k, wells, kg=1.0)
    foreign = codes.copy()
    foreign[codes == 400] = 512
    with pytest.raises(MeasureError, match="outside 0 to 511"):
        trim.step_figures(foreign, k, wells, kg=1.0)


def test_step_codes_that_leave_a_bit_alone_fail():
    with pytest.raises(MeasureError, match="do not separate"):
        trim.fit_wells(np.array([0, 1, 2, 3]), np.array([3.0, 2.0, 1.0, 0.0]))


def test_step_unequal_columns_or_bad_values_fail():
    codes, k, wells = dac()
    with pytest.raises(MeasureError, match="unequal length"):
        trim.step_figures(codes, k[:-1], wells, kg=1.0)
    k[3] = 0.0
    with pytest.raises(MeasureError, match="not positive"):
        trim.step_figures(codes, k, wells, kg=1.0)


def run_step(folder):
    return trim.bench_step(str(folder))


def test_step_case_known_figures(tmp_path):
    shutil.copy(os.path.join(CASES, "trim_step.dat"), tmp_path / "trim_step.dat")
    figures = run_step(tmp_path)
    assert figures["step_pct"] == pytest.approx(100 * (SLOPE + 141 * CURVE), abs=1e-6)
    assert figures["range_low_pct"] == pytest.approx(-11.7718, abs=1e-6)
    assert figures["range_high_pct"] == pytest.approx(13.7882, abs=1e-6)
    assert figures["mid_error_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["linear_residual_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ix_ua"] == pytest.approx(5.3, abs=1e-6)


def test_step_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "trim_step_garbled.dat"), tmp_path / "trim_step.dat")
    with pytest.raises(MeasureError, match="unparsed row"):
        run_step(tmp_path)


def test_step_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        run_step(tmp_path)


def test_step_table_without_wells_fails(tmp_path):
    lines = open(os.path.join(CASES, "trim_step.dat")).read().splitlines()
    lines[0] = lines[0].replace("wells", "nwz")
    (tmp_path / "trim_step.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="missing columns"):
        run_step(tmp_path)


def test_step_pins_must_follow_the_bench(tmp_path):
    lines = open(os.path.join(CASES, "trim_step.dat")).read().splitlines()
    row = lines[24].split()
    assert float(row[0]) == 324
    row[7] = f"{VDD:.10e}"
    lines[24] = " " + " ".join(row)
    (tmp_path / "trim_step.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="pins hold code 325 where the bench sets 324"):
        run_step(tmp_path)


# command line

def test_main_prints_figures():
    env = dict(os.environ, SIGNOFF_DIR=SEARCH)
    result = subprocess.run([sys.executable, "-m", "ccsense.trim", "search"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "trimmed_error_pct = 0.3\n" in result.stdout


@pytest.mark.parametrize("argv, folder", [(["search"], None), (["fold"], SEARCH), (["step"], CASES + "/nowhere")])
def test_main_fails_loudly(argv, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder:
        env["SIGNOFF_DIR"] = folder
    result = subprocess.run([sys.executable, "-m", "ccsense.trim", *argv], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "trim error" in result.stderr
    assert result.stdout == ""
