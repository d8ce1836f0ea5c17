import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("tables", os.path.join(ROOT, "sweeps", "tables.py"))
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def test_spread_known_answer_in_both_orders():
    for pair in ([-2.0, 4.0], [4.0, -2.0]):
        assert tables.spread(pair) == pytest.approx((1.0, 1.0, -2.0, 4.0))


def test_spread_needs_a_pair():
    with pytest.raises(ValueError):
        tables.spread([1.0])
    with pytest.raises(ValueError):
        tables.spread([1.0, 2.0, 3.0])


def test_values_by_row_corner_and_vy():
    values = tables.read_values(os.path.join(CASES, "sweeps_values.csv"))
    assert values[("offset", "ss_hot", "vy=0.5", 50)] == [-3.0, -9.0]
    mean, sigma, low, high = tables.spread(values[("transfer_mismatch", "ss_hot", "", 50)])
    assert (mean, sigma) == pytest.approx((-0.5, 7 / 3))
    assert len(values) == 3


@pytest.mark.parametrize("name", ["sweeps_values_garbled.csv", "sweeps_values_nominal.csv", "missing.csv"])
def test_bad_values_fail(name):
    with pytest.raises((ValueError, OSError)):
        tables.read_values(os.path.join(CASES, name))


def test_row_verdicts():
    with open(os.path.join(CASES, "sweeps_sim.txt")) as handle:
        stdout = handle.read()
    rows = tables.parse_rows(stdout)
    assert rows["function"]["status"] == "missed" and rows["function"]["value"] == 2
    assert rows["offset"]["status"] == "met" and rows["offset"]["value"] == pytest.approx(-7.992303)
    assert rows["offset"]["limit"] == "at least -10, at most 10" and rows["offset"]["unit"] == "mV"
    assert rows["bandwidth"]["status"] == "not measured"
    assert tables.cell(rows["bandwidth"]) == "not measured"
    assert tables.cell(rows["function"]) == "2 (missed)"
    assert rows["transfer_fine"]["status"] == "met" and rows["transfer_fine"]["stretch"]
    assert not rows["offset"]["stretch"]
    assert tables.parse_bench(stdout, "function")["worst_offset_mv"] == 12.5
    with pytest.raises(ValueError):
        tables.parse_bench(stdout, "bandwidth")
    with pytest.raises(ValueError):
        tables.parse_bench(stdout, "wakeup")


def test_netlists_name_schematic_and_extracted_cells(tmp_path):
    text = tables.netlists(tables.Path(CASES) / "sweeps_netlists")
    assert text == "schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core"
    with pytest.raises(ValueError):
        tables.netlists(tmp_path)


def test_stretch_rows_come_from_the_configuration():
    names = tables.stretch_rows()
    assert {"xres", "transfer_fine"} <= names
    assert "transfer" not in names and "bandwidth" not in names
