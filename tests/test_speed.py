"""Tests of the speed measurement's configuration and ratio (tools/speed.py)"""
import subprocess
import tomllib
from pathlib import Path

import pytest

from tools import speed

CASES = Path(__file__).resolve().parent / "cases"


def parts():
    return (CASES / "speed_parts.toml").read_text()


def test_drops_only_the_named_cells():
    kept = tomllib.loads(speed.without_cells(parts(), ["pole2", "pole3"]))
    assert [cell["name"] for cell in kept["cell"]] == ["pole1"]
    assert kept["cell"][0]["extracted"] == "build/light/pole1.spice"
    assert kept["library"]["cells"] == ["gm", "pole1", "pole2", "pole3"]
    assert kept["spice"]["options"] == "reltol=1e-4"
    assert [bench["name"] for bench in kept["bench"]] == ["ac"]


def test_drops_the_last_cell_before_a_table():
    kept = tomllib.loads(speed.without_cells(parts(), ["pole3"]))
    assert [cell["name"] for cell in kept["cell"]] == ["pole1", "pole2"]
    assert "spice" in kept


def test_a_missing_cell_fails():
    with pytest.raises(ValueError, match="0 \\[\\[cell\\]\\] entries named pole4"):
        speed.without_cells(parts(), ["pole4"])


def test_ratio_of_medians():
    assert speed.ratio([30.0, 20.0, 25.0], [10.0, 12.0, 11.0]) == pytest.approx(25.0 / 11.0)
    assert speed.ratio([10.0, 12.0, 11.0], [30.0, 20.0, 25.0]) == pytest.approx(11.0 / 25.0)


def test_ratio_without_times_fails():
    with pytest.raises(ValueError):
        speed.ratio([], [10.0])
    with pytest.raises(ValueError):
        speed.ratio([10.0], [])


def fake_run(returncode, stdout):
    def run(command, **kwargs):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    return run


def test_a_run_without_the_bench_line_fails(monkeypatch):
    monkeypatch.setattr(speed.subprocess, "run", fake_run(0, "SIGNOFF ERROR: there is no bench ac\n"))
    with pytest.raises(RuntimeError):
        speed.timed("cbpf.toml", schematic=True)


def test_a_failed_run_fails(monkeypatch):
    monkeypatch.setattr(speed.subprocess, "run", fake_run(1, "ac tt: f0_pre_pct=-6.3, code=6\n"))
    with pytest.raises(RuntimeError):
        speed.timed("cbpf.toml", schematic=False)


def test_a_run_with_the_bench_line_is_timed(monkeypatch):
    monkeypatch.setattr(speed.subprocess, "run", fake_run(0, "ac tt: f0_pre_pct=-6.3, code=6\n"))
    assert 0 <= speed.timed("cbpf.toml", schematic=False) < 5
