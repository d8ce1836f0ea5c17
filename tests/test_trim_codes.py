import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = Path(ROOT) / "tests" / "cases" / "trim_codes"
TRIM = RUNS / "trim"
GAIN = RUNS / "gain"

sys.path.insert(0, os.path.join(ROOT, "sweeps"))
spec = importlib.util.spec_from_file_location("trim_codes", os.path.join(ROOT, "sweeps", "trim_codes.py"))
trim_codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_codes)


def test_figures_of_a_sample():
    figures = trim_codes.read_figures(TRIM / "tt_gain_1.0_sample_2" / "post.log")
    assert figures["trimmed_error_pct"] == 0.4
    assert figures["err5_pct"] == -0.4
    assert trim_codes.read_figures(GAIN / "tt_gain_1.0_sample_2" / "post.log")["error_pct"] == 4.0


@pytest.mark.parametrize("name", ["tt_gain_1.0_sample_4", "no_such_sample"])
def test_failed_or_missing_sample_gives_no_figures(name):
    assert trim_codes.read_figures(TRIM / name / "post.log") == {}


def test_garbled_figure_gives_no_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("error_pct = 0.2\nerr5_pct = 2.O\n")
    assert trim_codes.read_figures(path) == {}


def test_search_time_is_the_first_printed():
    assert trim_codes.search_time(TRIM / "tt_gain_1.0_sample_1" / "run.log") == 10.5
    assert trim_codes.search_time(TRIM / "tt_gain_1.0_sample_3" / "run.log") is None


@pytest.mark.parametrize("values", [[0.2, 0.4, 0.6], [0.6, 0.4, 0.2]])
def test_spread_known_answer_in_both_orders(values):
    assert trim_codes.spread(values) == pytest.approx((0.4, 0.2, 1.0, 0.6))


def test_spread_needs_two_samples():
    with pytest.raises(ValueError, match="too few"):
        trim_codes.spread([0.3])


def test_collect_counts_failed_and_missing_samples():
    results = trim_codes.collect(TRIM, "tt", "trimmed_error_pct", gains=(1,), samples=5)
    assert sorted(figures["trimmed_error_pct"] for figures in results[1]["good"]) == [0.2, 0.4, 0.6]
    assert results[1]["failed"] == 2


def test_collect_untrimmed_leaves_the_nominal_run_out():
    results = trim_codes.collect(GAIN, "tt", "error_pct", gains=(1,), samples=5)
    assert sorted(figures["error_pct"] for figures in results[1]["good"]) == [2.0, 3.0, 3.0, 4.0]
    assert results[1]["failed"] == 1


def test_collect_keeps_corners_apart():
    results = trim_codes.collect(TRIM, "ss_hot", "trimmed_error_pct", gains=(1,), samples=1)
    assert [figures["trimmed_error_pct"] for figures in results[1]["good"]] == [9.9]
    assert results[1]["failed"] == 0


def test_collect_figure_under_another_name_counts_as_failed():
    results = trim_codes.collect(GAIN, "tt", "trimmed_error_pct", gains=(1,), samples=5)
    assert results[1] == {"good": [], "failed": 5}


def test_collect_gain_not_asked_for_fails():
    with pytest.raises(ValueError, match="gain code 1 was not asked for"):
        trim_codes.collect(TRIM, "tt", "trimmed_error_pct", gains=(0, 2), samples=5)


def record(corner, samples=5):
    return {
        "trimmed": trim_codes.collect(TRIM, corner, "trimmed_error_pct", gains=(1,), samples=samples),
        "untrimmed": trim_codes.collect(GAIN, corner, "error_pct", gains=(1,), samples=samples),
        "problems": [],
    }


def test_rows_name_failures(monkeypatch):
    monkeypatch.setattr(trim_codes, "GAINS", (1,))
    monkeypatch.setattr(trim_codes, "SAMPLES", 5)
    tt = record("tt")
    [row] = trim_codes.figure_rows({"tt": tt})
    assert row == ["1", "1", "tt", "3", "2", "0.4", "0.2", "1", "0.6", "1", "5.45", "4", "11.5"]
    assert tt["problems"] == ["gain code 1: 2 of 5 trimmed samples gave no figures",
                              "gain code 1: 1 of 5 untrimmed samples gave no figures"]


def test_rows_with_too_few_samples_are_not_measured(monkeypatch):
    monkeypatch.setattr(trim_codes, "GAINS", (1,))
    monkeypatch.setattr(trim_codes, "SAMPLES", 1)
    ss_hot = record("ss_hot", samples=1)
    [row] = trim_codes.figure_rows({"ss_hot": ss_hot})
    assert row[5:] == ["not measured"] * 8
    assert ss_hot["problems"] == ["gain code 1: 1 samples, too few for a sigma"]


def test_rows_of_a_corner_without_runs(monkeypatch):
    monkeypatch.setattr(trim_codes, "GAINS", (1,))
    empty = {"trimmed": {}, "untrimmed": {}, "problems": []}
    [row] = trim_codes.figure_rows({"ff_hot": empty})
    assert row[:5] == ["1", "1", "ff_hot", "0", str(trim_codes.SAMPLES)]
    assert empty["problems"] == ["gain code 1: not measured"]


def test_document_lists_both_benches(monkeypatch):
    monkeypatch.setattr(trim_codes, "GAINS", (1,))
    monkeypatch.setattr(trim_codes, "SAMPLES", 5)
    tt = record("tt")
    tt.update(commands=["signoff sim signoff/ccsense.toml trim", "signoff sim signoff/ccsense.toml gain"],
              netlists="schematic of ccsense_bias")
    text = trim_codes.document({"tt": tt})
    assert text.startswith("Trim at every gain code\n")
    assert "   signoff sim signoff/ccsense.toml trim\n   signoff sim signoff/ccsense.toml gain\n" in text
