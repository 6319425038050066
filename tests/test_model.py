"""Tests of the behavioural model"""
import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import cbpf

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gain_db(model, freq, sideband=+1):
    return 20 * np.log10(abs(model.output(freq, cbpf.quadrature(sideband))[0]))


# the ideal ladder

def test_ideal_butterworth_centre_and_edges():
    model = cbpf.ideal()
    assert gain_db(model, 2.0e6) == pytest.approx(0.0, abs=1e-6)
    assert gain_db(model, 2.75e6) == pytest.approx(-3.0103, abs=1e-3)
    assert gain_db(model, 1.25e6) == pytest.approx(-3.0103, abs=1e-3)
    # sixth-power skirt at 1 MHz from the centre
    assert gain_db(model, 3.0e6) == pytest.approx(-10 * np.log10(1 + (1 / 0.75) ** 6), abs=1e-3)


def test_ideal_image_rejection():
    expected = 10 * np.log10(1 + (4.0 / 0.75) ** 6)
    assert expected == pytest.approx(43.6, abs=0.05)
    assert cbpf.ideal().image_rejection_db(2.0e6) == pytest.approx(expected, abs=1e-3)


def test_swapped_gmx_moves_the_passband_to_the_image():
    model = cbpf.ideal()
    mirrored = replace(model, cells=[replace(c, sign=-c.sign) if c.group.endswith("gmx") else c
                                     for c in model.cells])
    assert mirrored.image_rejection_db(2.0e6) == pytest.approx(-model.image_rejection_db(2.0e6), abs=1e-6)


def test_complex_state_space_poles():
    a, _ = cbpf.ideal().complex_state_space()
    wc, w0 = 2 * np.pi * 0.75e6, 2 * np.pi * 2.0e6
    butterworth = wc * np.exp(1j * np.pi * np.array([2 / 3, 1, 4 / 3])) + 1j * w0
    poles = np.linalg.eigvals(a)
    assert np.allclose(poles[np.argsort(poles.imag)], butterworth[np.argsort(butterworth.imag)], rtol=1e-9)


def test_complex_form_matches_the_nodal_form():
    model = cbpf.ideal()
    model = replace(model, unit=replace(model.unit, gout=2e-8, cin=5e-15))
    a, b = model.complex_state_space()
    freq = 2.3e6
    # I = 1, Q = -j is V = 1 + j(-j) = 2 on the complex input
    v = np.linalg.solve(2j * np.pi * freq * np.eye(3) - a, b * 2.0)
    nodal = model.nodes_at(freq, cbpf.quadrature(+1))
    assert v[2] == pytest.approx(nodal[model.index((3, "i"))] + 1j * nodal[model.index((3, "q"))], rel=1e-9)


def test_node_scale_keeps_the_response_and_scales_node_2():
    unit = cbpf.Unit(gm=7.85e-6)
    nodes = {(k, p): cbpf.Node(10e-12) for k in cbpf.NODES for p in cbpf.PATHS}
    scaled = cbpf.Filter(cbpf.ladder(scale=(1, 2 / 3, 1)), unit, nodes)
    plain = cbpf.Filter(cbpf.ladder(scale=(1, 1, 1)), unit, nodes)
    for freq in (1.5e6, 2.0e6, 2.6e6):
        u = cbpf.quadrature(+1)
        assert scaled.output(freq, u) == pytest.approx(plain.output(freq, u), rel=1e-9)
        ratio = scaled.nodes_at(freq, u)[2] / plain.nodes_at(freq, u)[2]
        assert ratio == pytest.approx(2 / 3, rel=1e-9)


# distortion and noise

def wide(k3=0.0, noise=0.0):
    """A ladder so wide that it is flat from 1.5 to 2.5 MHz"""
    model = cbpf.ideal(fc=60e6)
    return replace(model, unit=replace(model.unit, k3=k3, noise=noise))


def test_single_cell_im3_from_its_k3():
    amplitude = 0.1
    model = wide(k3=-0.3)
    expected = 20 * np.log10(0.75 * 0.3 * amplitude ** 2)
    assert model.im3_dbc(amplitude=amplitude, groups=["input"]) == pytest.approx(expected, abs=0.01)
    doubled = wide(k3=-0.6).im3_dbc(amplitude=amplitude, groups=["input"])
    assert doubled - expected == pytest.approx(20 * np.log10(2), abs=0.01)


def test_im3_of_cells_with_opposite_terms_cancels():
    model = wide(k3=0.3)
    # the V-I cells and a second, inverted input path put out opposite cubic currents
    inverted = [cbpf.Cell(f"minus{p}", 12.0, (cbpf.INPUT, p), (1, p), -1) for p in cbpf.PATHS]
    doubled = [cbpf.Cell(f"plus{p}", 12.0, (cbpf.INPUT, p), (1, p), +1) for p in cbpf.PATHS]
    cancelled = replace(model, cells=model.cells + inverted)
    added = replace(model, cells=model.cells + doubled)
    tones, products = cancelled.im3(1.9e6, 2.1e6, 0.1, groups=["input"])
    assert max(abs(p) for p in products) < 1e-12
    assert added.im3_dbc(groups=["input"]) == pytest.approx(model.im3_dbc(groups=["input"]), abs=0.01)


def test_input_cell_noise_refers_to_its_own_gm():
    density = 1e-24
    model = wide(noise=density)
    gm_in = 12 * model.unit.gm
    expected = np.sqrt(12 * density * 1e6) / gm_in
    assert model.input_noise_rms(group="input") == pytest.approx(expected, rel=1e-3)
    shares = sum(model.input_noise_rms(group=g) ** 2 for g in model.groups())
    assert shares == pytest.approx(model.input_noise_rms() ** 2, rel=1e-9)


# mismatch

def test_monte_carlo_fixed_seed_and_spread():
    model = cbpf.ideal()
    nominal = model.image_rejection_db(2.0e6)
    flat = cbpf.monte_carlo(model, draws=20, seed=3)
    assert np.allclose(flat, nominal)
    spread = replace(model, unit=replace(model.unit, sigma=0.02))
    first = cbpf.monte_carlo(spread, draws=50, seed=3, cap_sigma=0.002)
    again = cbpf.monte_carlo(spread, draws=50, seed=3, cap_sigma=0.002)
    other = cbpf.monte_carlo(spread, draws=50, seed=4, cap_sigma=0.002)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert first.max() < nominal + 1e-9 or first.min() < nominal
    assert first.min() < nominal - 3


def test_monte_carlo_needs_draws():
    with pytest.raises(cbpf.ModelError):
        cbpf.monte_carlo(cbpf.ideal(), draws=0)


# the design's netlists

def test_design_cells_are_the_ladder_as_planned():
    built = sorted((c.units, c.source, c.target, c.sign) for c in cbpf.design_cells(ROOT / "ip"))
    planned = sorted((c.units, c.source, c.target, c.sign) for c in cbpf.ladder(scale=(11 / 12,) * 3))
    assert built == planned


def test_netlist_with_unpaired_outputs_fails():
    text = (CASES / "model_unpaired.spice").read_text()
    with pytest.raises(cbpf.ModelError, match="not one pair"):
        cbpf.cells_from_netlist(text, subckts=("pole1",))


def test_netlist_without_a_section_fails():
    text = (ROOT / "ip" / "pole1.spice").read_text()
    with pytest.raises(cbpf.ModelError, match="lacks"):
        cbpf.cells_from_netlist(text)


def test_garbled_units_fail():
    text = (CASES / "model_garbled_units.spice").read_text()
    with pytest.raises(cbpf.ModelError, match="units"):
        cbpf.cells_from_netlist(text, subckts=("pole1",))


def test_unit_with_nan_fails():
    with pytest.raises(cbpf.ModelError):
        cbpf.Unit(gm=float("nan"))
    with pytest.raises(cbpf.ModelError):
        cbpf.Unit(gm=-1e-6)


def test_filter_without_a_node_fails():
    nodes = {(k, p): cbpf.Node(10e-12) for k in cbpf.NODES for p in cbpf.PATHS}
    del nodes[(2, "q")]
    with pytest.raises(cbpf.ModelError, match="capacitance"):
        cbpf.Filter(cbpf.ladder(), cbpf.Unit(gm=1e-5), nodes)


# the bench's own fits

def test_odd_fit_recovers_a1_and_a3():
    bench = load_bench()
    v = np.linspace(-0.4, 0.4, 401)
    current = 4.7e-5 * v - 1.4e-5 * v ** 3 + 3e-6 * v ** 2 + 1e-7
    a1, a3 = bench.odd_fit(v, current, 0.2)
    assert a1 == pytest.approx(4.7e-5, rel=1e-6)
    assert a3 == pytest.approx(-1.4e-5, rel=1e-4)


def test_odd_fit_needs_points():
    bench = load_bench()
    with pytest.raises(Exception, match="points"):
        bench.odd_fit(np.array([-0.1, 0.0, 0.1]), np.array([-1.0, 0.0, 1.0]), 0.2)


def test_fit_admittance_known_values():
    bench = load_bench()
    freqs = np.linspace(1e6, 3e6, 21)
    y = 4.7e-5 + 2j * np.pi * freqs * 10e-12
    g, c = bench.fit_admittance(freqs, y)
    assert g == pytest.approx(4.7e-5, rel=1e-9)
    assert c == pytest.approx(10e-12, rel=1e-9)


def test_relative_sigma_needs_copies():
    bench = load_bench()
    assert bench.relative_sigma([1.0, 1.1] * 10) == pytest.approx(np.std([1.0, 1.1] * 10, ddof=1) / 1.05)
    with pytest.raises(Exception):
        bench.relative_sigma([1.0, 1.0, 1.0])
    with pytest.raises(Exception):
        bench.relative_sigma([1.0] * 9 + [float("nan")] * 3)


def test_wire_caps_series_of_the_two_sides():
    bench = load_bench()
    caps = bench.wire_caps((ROOT / "ip" / "cbpf.spice").read_text())
    assert caps[(2, "q")] == pytest.approx(20.5e-15, rel=1e-9)
    assert caps[(1, "i")] == pytest.approx(10.5e-15, rel=1e-9)


def test_wire_caps_missing_or_garbled_fail():
    bench = load_bench()
    text = (ROOT / "ip" / "cbpf.spice").read_text()
    with pytest.raises(Exception, match="no wire load"):
        bench.wire_caps(text.replace("Cw_n3qn n3qn vss 21f", ""))
    with pytest.raises(Exception, match="not in fF"):
        bench.wire_caps(text.replace("Cw_n3qn n3qn vss 21f", "Cw_n3qn n3qn vss 0.021p"))


def test_planted_coupling_fault_moves_the_model(tmp_path):
    import shutil
    import subprocess
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    patch = ROOT / "tests" / "faults" / "pole2_from1_q_short.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    nodes = {(k, p): cbpf.Node(10.3e-12, 0.27e-6) for k in cbpf.NODES for p in cbpf.PATHS}
    unit = cbpf.Unit(gm=8.22e-6)
    built = cbpf.Filter(cbpf.design_cells(ROOT / "ip"), unit, nodes)
    slipped = cbpf.Filter(cbpf.design_cells(tmp_path / "ip"), unit, nodes)
    assert built.image_rejection_db(2.0e6) > 40
    assert slipped.image_rejection_db(2.0e6) < 30


def test_whatif_needs_a_model_run(tmp_path):
    spec = importlib.util.spec_from_file_location("whatif", ROOT / "model" / "whatif.py")
    whatif = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(whatif)
    with pytest.raises(cbpf.ModelError, match="missing"):
        whatif.model_from_run(tmp_path)
    (tmp_path / "command.log").write_text("search_temp_c = 27\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    with pytest.raises(cbpf.ModelError, match="code"):
        whatif.model_from_run(tmp_path)
