"""Tests of the deck runner and the bench fragments"""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import filterbench as fb, measure, spice

CASES = Path(__file__).resolve().parent / "cases"


def test_wrdata_pairs_complex_columns():
    data = spice.read_wrdata(CASES / "complex_wrdata.txt")
    assert np.allclose(data["frequency"], [1e6, 2e6])
    assert np.allclose(data["outi"], [1 - 2j, 4 + 0.5j])
    assert np.allclose(data["gain"], [3, 5])


def test_wrdata_missing_or_garbled_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "no_such_file.txt")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "garbled_wrdata.txt")


def test_figures_parse_and_a_garbled_number_fails():
    assert spice.parse_figures("a_b = 1.5e-3\nnoise here\nx = -2") == {"a_b": 1.5e-3, "x": -2.0}
    with pytest.raises(spice.SpiceError):
        spice.parse_figures((CASES / "garbled_figures.log").read_text())


def test_session_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.Session()


def test_kit_session_takes_the_corner_and_the_ip_netlists(tmp_path):
    session = spice.Session.from_kit(tmp_path / "run", "ss", "ss", -40, 1.7, "high", mismatch=True, seed=4)
    assert "parameters_fet_ss.spice" in session.header and "parameters_res_high.spice" in session.header
    assert "MC_MM_SWITCH=1" in session.header and ".option seed=4" in session.header
    text = session.header_at(27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8" in text and "-40" not in text
    names = [path.name for path in session.includes]
    assert "cbpf.spice" in names and "gm.spice" in names and "bias.spice" in names
    settings = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in settings
    assert session.environment["SPICE_USERINIT_DIR"] == str(tmp_path / "run")


def plain_session(tmp_path):
    """A session on no models at all, for decks of ideal elements"""
    return spice.Session(tmp_path, ".temp 27\n.param vdd=1.8", [], 27, 1.8, "plain")


def test_session_runs_a_deck_and_reads_its_figures(tmp_path):
    body = """Vs top 0 {vdd}
R1 top mid 3k
R2 mid 0 1k
.control
op
let half = v(mid)
echo "mid_v = $&half"
.endc"""
    figures = plain_session(tmp_path).run("divider", body)
    assert figures["mid_v"] == pytest.approx(0.45)
    assert (tmp_path / "divider.log").is_file()


def test_session_fails_on_an_ngspice_error(tmp_path):
    body = """Vs top 0 1
X1 top 0 nosuch
.control
op
.endc"""
    with pytest.raises(spice.SpiceError):
        plain_session(tmp_path).run("broken", body)


def test_operating_point_fallbacks():
    assert spice.op_notes("Note: No compatibility mode selected!\nv(vcm) = 1") == ([], True)
    notes, stands = spice.op_notes((CASES / "aids_oplog_stepped.txt").read_text())
    assert len(notes) == 4 and stands
    notes, stands = spice.op_notes((CASES / "aids_oplog_transient.txt").read_text())
    assert not stands


def run_sources(tmp_path, body):
    deck = tmp_path / "sources.sp"
    deck.write_text(f"sources\nVcm cmx 0 0\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_quadrature_ac_sources_give_the_wanted_and_image_sidebands(tmp_path):
    loads = "\n".join(f"Rl{p} in{p} 0 1meg" for p in ("ip", "in", "qp", "qn"))
    body = f"""{fb.ac_inputs()}
{loads}
.control
set wr_singlescale
set wr_vecnames
{fb.quadrature(+1)}
ac lin 3 1meg 3meg
let zi = v(sip) - v(sin)
let zq = v(sqp) - v(sqn)
wrdata pos.txt zi zq
{fb.quadrature(-1)}
ac lin 3 1meg 3meg
let zi = v(sip) - v(sin)
let zq = v(sqp) - v(sqn)
wrdata neg.txt zi zq
.endc"""
    run_sources(tmp_path, body)
    pos = spice.read_wrdata(tmp_path / "pos.txt")
    neg = spice.read_wrdata(tmp_path / "neg.txt")
    # I = 1, Q = -j: the e^{+jwt} phasor; Q = +j on the image side
    assert np.allclose(pos["zi"], 1) and np.allclose(pos["zq"], -1j)
    assert np.allclose(neg["zi"], 1) and np.allclose(neg["zq"], 1j)


def test_gated_tones_land_on_their_sideband_and_stop(tmp_path):
    tones = [(2e6, 0.1, +1, 1e-6, 11e-6), (2e6, 0.3, -1, 11e-6, None)]
    body = f"""{fb.tone_inputs(tones)}
.control
set wr_singlescale
set wr_vecnames
tran 2n 21u 0 2n
let zi = v(inip) - v(inin)
let zq = v(inqp) - v(inqn)
wrdata tones.txt zi zq
.endc"""
    run_sources(tmp_path, body)
    data = spice.read_wrdata(tmp_path / "tones.txt")
    t, z = data["time"], data["zi"] + 1j * data["zq"]
    # windows keep 0.5 us from the gates, where I and Q start a quarter period apart
    assert abs(measure.tone(t, z, 2e6, 1.5e-6, 10.5e-6)) == pytest.approx(0.1, rel=1e-3)
    assert abs(measure.tone(t, z, -2e6, 1.5e-6, 10.5e-6)) < 1e-4
    assert abs(measure.tone(t, z, -2e6, 11.5e-6, 20.5e-6)) == pytest.approx(0.3, rel=1e-3)
    assert abs(measure.tone(t, z, 2e6, 11.5e-6, 20.5e-6)) < 3e-4
    assert np.max(np.abs(z[t < 0.8e-6])) < 1e-9


def test_tones_refuse_a_gate_of_broken_cycles():
    with pytest.raises(ValueError):
        fb.tone_inputs([(2e6, 0.1, +1, 1e-6, 1.3e-6)])


class FakeSession:
    """Stands in for a sign-off run: reports a temperature and a response"""

    def __init__(self, temp, centre_of_code):
        self.temp = temp
        self.centre_of_code = centre_of_code
        self.files = {}

    def run(self, name, body, temp=None, vdd=None):
        f = np.linspace(0.2e6, 4.7e6, 301)
        s = 1j * f / self.centre_of_code(int(name.split("code")[1]))
        self.files[f"{name}.txt"] = {"frequency": f, "outi": s / 2 / (s * s + s / 2 + 1)}
        return {"search_temp_c": self.temp, "search_vdd_v": vdd}

    def data(self, filename):
        return self.files[filename]


def test_trim_search_holds_the_nearest_code_at_27_c():
    session = FakeSession(27.0, lambda code: 1.6e6 * 1.04 ** code)
    code, f0 = fb.trim_search(session)
    # the centre of the -3 dB edges of this bandpass is 1.0308 times its pole frequency
    assert code == 5
    assert f0 == pytest.approx(1.0308 * 1.6e6 * 1.04 ** 5, rel=2e-3)


def test_trim_search_fails_at_a_wrong_temperature():
    session = FakeSession(-40.0, lambda code: 1.6e6 * 1.04 ** code)
    with pytest.raises(measure.MeasureError):
        fb.trim_search(session)


class NoSearch:
    """A session that must not be asked to simulate"""

    def run(self, *args, **kwargs):
        raise AssertionError("the search ran with a held code")


@pytest.mark.parametrize("given, code", [("0.0", 0), ("15", 15), ("8.0", 8)])
def test_held_code_skips_the_search_and_renames_the_figures(monkeypatch, given, code):
    monkeypatch.setenv("SIGNOFF_CODE", given)
    assert fb.trim_code(NoSearch()) == (code, "held_")


def test_without_a_held_code_the_search_runs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    session = FakeSession(27.0, lambda code: 1.6e6 * 1.04 ** code)
    assert fb.trim_code(session) == (5, "")


@pytest.mark.parametrize("given", ["3.5", "16", "-1", "nan", "eight"])
def test_a_garbled_held_code_fails(monkeypatch, given):
    monkeypatch.setenv("SIGNOFF_CODE", given)
    with pytest.raises(measure.MeasureError):
        fb.trim_code(NoSearch())


def test_header_takes_the_search_conditions(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.option seed=3\n.temp -40\n.param vdd=1.7\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_TEMP": "-40",
                        "SIGNOFF_VDD": "1.7"}.items():
        monkeypatch.setenv(name, str(value))
    text = spice.Session().header_at(27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.7" not in text and ".option seed=3" in text
    header.write_text(".include models.spice\n")
    with pytest.raises(spice.SpiceError):
        spice.Session().header_at(27, 1.8)
