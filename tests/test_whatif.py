"""Tests of the node scale search"""
import importlib.util
import math
from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from model import cbpf

ROOT = Path(__file__).resolve().parent.parent


def load_whatif():
    spec = importlib.util.spec_from_file_location("whatif", ROOT / "sizing" / "whatif.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


whatif = load_whatif()
COLD, HOT, TYPICAL = whatif.COLD, whatif.HOT, whatif.TYPICAL
PLACES = (COLD, ("ss", 27.0), HOT, ("tt", -40.0), TYPICAL, ("tt", 85.0))


def candidate(s2, g_units=6):
    return whatif.Candidate(g_units, g_units * 8 // 3, (Fraction(1), Fraction(s2), Fraction(1)))


def figures(im3_cold=-35.0, im3_hot=-40.0, noise_hot=100.0, noise=90.0, gain=-1.0):
    """Model figures at every place; noise and gain alike away from ss, 85 C"""
    table = {}
    for place in PLACES:
        table[place] = dict(gain_db=gain, im3_dbc=im3_hot if place == HOT else im3_cold,
                            noise_uvrms=noise_hot if place == HOT else noise)
    return table


def plain(noise_ratio=1.0, im3_offset=0.0):
    return whatif.Corrections({p: noise_ratio for p in PLACES}, {COLD: 0.0, HOT: im3_offset})


def reasons(verdicts, wanted):
    return dict(next(v.reasons for v in verdicts if v.candidate == wanted))


# the search on made-up figures

def test_search_finds_the_known_scale():
    # noise at ss, 85 C falls as 1/s2 and IM3 rises 20 dB a decade of s2, from today's 2/3
    table = {}
    for s2 in (Fraction(1, 2), Fraction(2, 3), Fraction(1), Fraction(4, 3), Fraction(2)):
        rise = 20 * math.log10(float(s2 / Fraction(2, 3)))
        table[candidate(s2)] = figures(im3_cold=-24.2 + rise, im3_hot=-35.6 + rise,
                                       noise_hot=129.6 * float(Fraction(2, 3) / s2), noise=91.5)
    verdicts, pick = whatif.search(table, plain(), 1.0)
    # 114 uVrms needs s2 >= 0.758 and -30 dBc at 85 C needs a rise under 5.6 dB, so s2 <= 1.27
    assert pick.candidate == candidate(1)
    assert set(reasons(verdicts, candidate(Fraction(2, 3)))) == {"noise_hot", "noise"}
    assert set(reasons(verdicts, candidate(Fraction(4, 3)))) == {"im3_hot"}


def test_search_without_a_passing_candidate_picks_none():
    verdicts, pick = whatif.search({candidate(1): figures(noise_hot=130.0)}, plain(), 1.0)
    assert pick is None
    assert len(verdicts) == 1


# each limit rejects a candidate that breaks it

def test_hot_noise_limit_rejects():
    verdicts, pick = whatif.search({candidate(1): figures(noise_hot=114.5)}, plain(), 1.0)
    assert pick is None and set(reasons(verdicts, candidate(1))) == {"noise_hot"}
    _, pick = whatif.search({candidate(1): figures(noise_hot=113.9)}, plain(), 1.0)
    assert pick is not None


def test_noise_limit_at_every_temperature_rejects():
    table = figures()
    table[("tt", -40.0)]["noise_uvrms"] = 120.5
    verdicts, pick = whatif.search({candidate(1): table}, plain(), 1.0)
    assert pick is None and set(reasons(verdicts, candidate(1))) == {"noise"}
    assert "tt -40 C" in reasons(verdicts, candidate(1))["noise"]


def test_hot_im3_limit_rejects():
    verdicts, pick = whatif.search({candidate(1): figures(im3_hot=-29.9)}, plain(), 1.0)
    assert pick is None and set(reasons(verdicts, candidate(1))) == {"im3_hot"}


def test_gain_limit_rejects():
    table = figures()
    table[("tt", 85.0)]["gain_db"] = -4.1
    verdicts, pick = whatif.search({candidate(1): table}, plain(), 1.0)
    assert pick is None and set(reasons(verdicts, candidate(1))) == {"gain"}


def test_noise_correction_divides_the_model_by_its_ratio():
    # the model reads low: 110 on the model is 110 / 0.9 = 122 on the bench
    verdicts, pick = whatif.search({candidate(1): figures(noise_hot=110.0)}, plain(noise_ratio=0.9), 1.0)
    assert pick is None and "noise_hot" in reasons(verdicts, candidate(1))
    assert verdicts[0].predicted["noise_hot"] == pytest.approx(110.0 / 0.9)


def test_im3_correction_moves_the_hot_limit():
    # the model reads 3 dB better than the bench: -32 on the model is -29 on the bench
    verdicts, pick = whatif.search({candidate(1): figures(im3_hot=-32.0)}, plain(im3_offset=-3.0), 1.0)
    assert pick is None and set(reasons(verdicts, candidate(1))) == {"im3_hot"}
    _, pick = whatif.search({candidate(1): figures(im3_hot=-34.0)}, plain(im3_offset=-3.0), 1.0)
    assert pick is not None


def test_noise_factor_scales_the_root():
    verdicts, pick = whatif.search({candidate(1): figures(noise_hot=130.0)}, plain(), 0.72)
    assert verdicts[0].predicted["noise_hot"] == pytest.approx(130.0 * math.sqrt(0.72))
    assert pick is not None
    for factor in (0.0, -1.0):
        with pytest.raises(cbpf.ModelError, match="not positive"):
            whatif.search({candidate(1): figures()}, plain(), factor)


# bests and worsts in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_pick_has_the_least_cold_im3(order):
    pairs = [(candidate(1), figures(im3_cold=-30.0)), (candidate(2), figures(im3_cold=-31.0))][::order]
    _, pick = whatif.search(dict(pairs), plain(), 1.0)
    assert pick.candidate == candidate(2)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_lower_hot_noise(order):
    pairs = [(candidate(1), figures(noise_hot=110.0)), (candidate(2), figures(noise_hot=100.0))][::order]
    _, pick = whatif.search(dict(pairs), plain(), 1.0)
    assert pick.candidate == candidate(2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_noise_and_gain_over_the_places(order):
    table = figures()
    for place, noise in zip((("tt", -40.0), ("ss", 27.0)), (95.0, 105.0)[::order]):
        table[place]["noise_uvrms"] = noise
    for place, gain in zip((("tt", -40.0), ("tt", 85.0)), (-1.5, -1.0)[::order]):
        table[place]["gain_db"] = gain
    verdicts, _ = whatif.search({candidate(1): table}, plain(), 1.0)
    assert verdicts[0].predicted["noise_worst"] == pytest.approx(105.0)
    assert verdicts[0].predicted["gain_worst"] == pytest.approx(-1.5)


# candidates and their models

def test_candidates_hold_todays_design_with_whole_units():
    today = whatif.design_point(cbpf.design_cells(ROOT / "ip"))
    scale = Fraction(11, 12)
    assert today == whatif.Candidate(6, 16, (scale, scale, scale))
    found = whatif.candidates([6, 12], Fraction(16, 6))
    assert today in found
    assert len({c.scale for c in found}) == len(found)
    for c in found[::37]:
        assert all(float(cell.units).is_integer() for cell in c.cells())
        assert all(Fraction(1, 3) <= s <= 3 for s in c.scale)
    # 4/3 at node 2 needs G = 12
    assert candidate(Fraction(4, 3), 12) in found
    assert candidate(Fraction(4, 3), 6) not in found


def test_g_without_whole_cells_fails():
    with pytest.raises(cbpf.ModelError, match="whole"):
        whatif.candidates([4], Fraction(16, 6))


def made_up(k3=-0.4, noise=4e-25):
    """The plan's ladder at today's counts, with a lossy and nonlinear unit"""
    model = cbpf.ideal()
    unit = replace(model.unit, k3=k3, noise=noise, gout=1e-8, cin=1.4e-14)
    return whatif.Rebuilt(replace(model, unit=unit), 8, 4e-15, 0.0)


def test_half_unit_at_twice_the_count_changes_nothing():
    rebuilt = made_up()
    for s2 in (Fraction(2, 3), Fraction(1)):
        six = whatif.evaluate(whatif.candidate_model(rebuilt, candidate(s2, 6), 6))
        twelve = whatif.evaluate(whatif.candidate_model(rebuilt, candidate(s2, 12), 6))
        for name in six:
            assert twelve[name] == pytest.approx(six[name], rel=1e-9)


def test_todays_candidate_keeps_the_run_model():
    rebuilt = made_up()
    model = whatif.candidate_model(rebuilt, candidate(Fraction(2, 3)), 6)
    assert model.nodes == rebuilt.model.nodes
    assert whatif.evaluate(model)["im3_dbc"] == pytest.approx(rebuilt.model.im3_dbc(), abs=1e-9)


def test_unit_noise_factor_on_the_model_is_the_root():
    rebuilt = made_up()
    quiet = replace(rebuilt, model=replace(rebuilt.model, unit=replace(rebuilt.model.unit,
                                                                       noise=0.72 * rebuilt.model.unit.noise)))
    today = candidate(1)
    ratio = (whatif.evaluate(whatif.candidate_model(quiet, today, 6))["noise_uvrms"] /
             whatif.evaluate(whatif.candidate_model(rebuilt, today, 6))["noise_uvrms"])
    assert ratio == pytest.approx(math.sqrt(0.72), rel=1e-9)


def test_larger_node_2_is_quieter_and_less_linear():
    rebuilt = made_up()
    low, high = (whatif.evaluate(whatif.candidate_model(rebuilt, candidate(s2), 6))
                 for s2 in (Fraction(2, 3), Fraction(1)))
    assert high["noise_uvrms"] < low["noise_uvrms"]
    assert high["im3_dbc"] > low["im3_dbc"]
    assert high["gain_db"] == pytest.approx(low["gain_db"], abs=0.05)


def test_rebuilt_model_must_match_its_run(tmp_path):
    rebuilt = made_up()
    printed = {"vn_in_uvrms": rebuilt.model.input_noise_rms() * 1e6, "im3_dbc": rebuilt.model.im3_dbc(), "code": 8}
    whatif.check_rebuilt(rebuilt, whatif.Run("model", "ss", 85.0, tmp_path, printed))
    with pytest.raises(cbpf.ModelError, match="changed"):
        whatif.check_rebuilt(rebuilt, whatif.Run("model", "ss", 85.0, tmp_path,
                                                 dict(printed, vn_in_uvrms=printed["vn_in_uvrms"] + 1)))


# run folders and ratios

def write_run(root, bench, corner, temp, lines, cells="* netlist\n.subckt gm\n.ends\n"):
    folder = root / "spec" / bench / f"{corner}_temp_{temp}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner} temp={temp}\n.temp {temp}\n.param vdd=1.7\n")
    (folder / "command.log").write_text("search_temp_c = 27\n" + "\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + cells)
    return folder


def full_set(root, noise_lines=("code = 14", "vn_in_uvrms = 135.4")):
    for place in (COLD, HOT):
        write_run(root, "model", *place, ["code = 14", "vn_in_uvrms = 129.6", "im3_dbc = -35.6"])
        write_run(root, "noise", *place, list(noise_lines))
        write_run(root, "im3", *place, ["code = 14", "im3_dbc = -32.5"])


def test_ratios_read_from_the_logs(tmp_path):
    full_set(tmp_path)
    fixes = whatif.corrections(whatif.find_runs([tmp_path]))
    assert fixes.noise_ratio[HOT] == pytest.approx(129.6 / 135.4)
    assert fixes.im3_offset[HOT] == pytest.approx(-3.1)
    assert fixes.noise(HOT, 129.6) == pytest.approx(135.4)
    assert fixes.im3(HOT, -35.6) == pytest.approx(-32.5)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(cbpf.ModelError, match="missing run folder"):
        whatif.find_runs([tmp_path / "absent"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(cbpf.ModelError, match="no run"):
        whatif.find_runs([tmp_path / "empty"])


def test_run_without_header_fails(tmp_path):
    full_set(tmp_path)
    (tmp_path / "spec" / "noise" / "ss_temp_85.0" / "header.spice").unlink()
    with pytest.raises(cbpf.ModelError, match="missing"):
        whatif.find_runs([tmp_path])


def test_garbled_ratio_fails(tmp_path):
    full_set(tmp_path, noise_lines=("code = 14", "vn_in_uvrms = 13x5.4"))
    with pytest.raises(cbpf.ModelError, match="unparsed"):
        whatif.find_runs([tmp_path])


def test_missing_figure_fails(tmp_path):
    full_set(tmp_path, noise_lines=("code = 14",))
    with pytest.raises(cbpf.ModelError, match="vn_in_uvrms"):
        whatif.corrections(whatif.find_runs([tmp_path]))


def test_missing_noise_ratio_fails(tmp_path):
    full_set(tmp_path)
    write_run(tmp_path, "model", "tt", 27.0, ["code = 8", "vn_in_uvrms = 80", "im3_dbc = -40"])
    with pytest.raises(cbpf.ModelError, match="no noise ratio at tt 27 C"):
        whatif.corrections(whatif.find_runs([tmp_path]))


def test_missing_im3_run_fails(tmp_path):
    full_set(tmp_path)
    for path in (tmp_path / "spec" / "im3" / "ss_temp_-40.0").iterdir():
        path.unlink()
    (tmp_path / "spec" / "im3" / "ss_temp_-40.0").rmdir()
    with pytest.raises(cbpf.ModelError, match="no IM3 offset at ss -40 C"):
        whatif.corrections(whatif.find_runs([tmp_path]))


def test_runs_of_another_design_fail(tmp_path):
    full_set(tmp_path)
    (tmp_path / "spec" / "noise" / "ss_temp_85.0" / "cells.spice").write_text("* The cells of bench noise\n.other\n")
    with pytest.raises(cbpf.ModelError, match="different netlists"):
        whatif.corrections(whatif.find_runs([tmp_path]))


def test_runs_of_another_code_fail(tmp_path):
    full_set(tmp_path, noise_lines=("code = 13", "vn_in_uvrms = 135.4"))
    with pytest.raises(cbpf.ModelError, match="codes"):
        whatif.corrections(whatif.find_runs([tmp_path]))


def test_two_runs_at_one_place_fail(tmp_path):
    full_set(tmp_path / "first")
    full_set(tmp_path / "second")
    with pytest.raises(cbpf.ModelError, match="two .* runs at"):
        whatif.find_runs([tmp_path / "first", tmp_path / "second"])
