import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))

import linearity  # noqa: E402
from ccsense.model import ModelError  # noqa: E402
from test_model import typical  # noqa: E402


def test_transfer_record_known_error():
    record = linearity.transfer_record(typical(alpha=1.01, z_offset=0.0))
    assert np.allclose(record["error"], 1.0)
    assert record["worst"] == pytest.approx(1.0)


def test_transfer_record_worst_at_the_low_end():
    record = linearity.transfer_record(typical(alpha=1.0, z_offset=50e-9))
    assert record["worst"] == pytest.approx(1.0, rel=1e-6)
    assert record["error"][0] > record["error"][-1] > 0


def test_transfer_record_without_current_fails():
    with pytest.raises(ModelError):
        linearity.transfer_record(typical(offset=-0.1))


def test_noise_record_matches_the_model():
    conveyor = typical()
    record = linearity.noise_record(conveyor)
    assert record["spots"][3] == pytest.approx(conveyor.output_noise([1e6])[0], rel=1e-3)
    doubled = linearity.noise_record(replace(conveyor, source=4e3))
    assert doubled["rms"] > record["rms"]


def test_missing_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "ROOT", tmp_path)
    with pytest.raises(ModelError):
        linearity.load("tt")
    folder = tmp_path / linearity.OUT / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"alpha": 1.0}))
    with pytest.raises(ModelError):
        linearity.load("tt")
