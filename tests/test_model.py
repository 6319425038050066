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


def test_lead_caps_of_each_section():
    bench = load_bench()
    assert bench.lead_caps((ROOT / "ip" / "pole1.spice").read_text(), 1) == (67.08, 67.08)
    assert bench.lead_caps((ROOT / "ip" / "pole2.spice").read_text(), 2) == (59.16, 59.16)
    deck = bench.node_cmfb("hp", "hn", "cmo")
    assert "Xcm hp hn cx cmo vcm vbt vbc vbf vdd 0 cmfb" in deck
    assert "XCx1 hp cx sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16" in deck
    assert "XCx2 hn cx sky130_fd_pr__cap_mim_m3_1 w=59.16 l=59.16" in deck


def test_lead_caps_missing_unequal_or_garbled_fail():
    bench = load_bench()
    text = (ROOT / "ip" / "pole1.spice").read_text()
    with pytest.raises(Exception, match="no subcircuit"):
        bench.lead_caps(text, 2)
    with pytest.raises(Exception, match="XCMI"):
        bench.lead_caps(text.replace(" vdd vss cmfb\nXCXI1", " vdd vss pole1_cm\nXCXI1"), 1)
    with pytest.raises(Exception, match="equal pair"):
        bench.lead_caps(text.replace("XCXI2 n1in xi sky130_fd_pr__cap_mim_m3_1 w=67.08",
                                     "XCXI2 n1in xi sky130_fd_pr__cap_mim_m3_1 w=59.16"), 1)
    with pytest.raises(Exception, match="equal pair"):
        bench.lead_caps(text.replace("XCXI2 n1in xi ", "XCXI2 n1in xq "), 1)
    garbled = text.replace("XCXI1 n1ip xi sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08",
                           "XCXI1 n1ip xi sky130_fd_pr__cap_mim_m3_1 w=67.08u l=67.08u")
    garbled = garbled.replace("XCXI2 n1in xi sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08",
                              "XCXI2 n1in xi sky130_fd_pr__cap_mim_m3_1 w=67.08u l=67.08u")
    with pytest.raises(Exception, match="unread"):
        bench.lead_caps(garbled, 1)


def test_planted_coupling_fault_moves_the_model(tmp_path):
    import shutil
    import subprocess
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "pole2_from1_q_short.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    nodes = {(k, p): cbpf.Node(10.3e-12, 0.27e-6) for k in cbpf.NODES for p in cbpf.PATHS}
    unit = cbpf.Unit(gm=8.22e-6)
    built = cbpf.Filter(cbpf.design_cells(ROOT / "ip"), unit, nodes)
    slipped = cbpf.Filter(cbpf.design_cells(tmp_path / "ip"), unit, nodes)
    assert built.image_rejection_db(2.0e6) > 40
    assert slipped.image_rejection_db(2.0e6) < 30


def test_whatif_needs_a_model_run(tmp_path):
    spec = importlib.util.spec_from_file_location("whatif", ROOT / "sizing" / "whatif.py")
    whatif = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(whatif)
    with pytest.raises(cbpf.ModelError, match="missing"):
        whatif.model_from_run(tmp_path)
    (tmp_path / "command.log").write_text("search_temp_c = 27\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    with pytest.raises(cbpf.ModelError, match="code"):
        whatif.model_from_run(tmp_path)


# couplings between nodes, and the section blocks they come from

def test_an_i_q_coupling_acts_as_gmx():
    model = cbpf.ideal()
    gmx = 16 * model.unit.gm
    delta = 0.01 * gmx
    couplings = {((k, "i"), (k, "q")): (delta, 0.0) for k in cbpf.NODES}
    couplings.update({((k, "q"), (k, "i")): (-delta, 0.0) for k in cbpf.NODES})
    coupled = replace(model, couplings=couplings)
    faster = replace(model, cells=[replace(c, units=c.units * 1.01) if c.group.endswith("gmx") else c
                                   for c in model.cells])
    freqs = np.linspace(1e6, 3e6, 9)
    assert np.allclose(coupled.response(freqs), faster.response(freqs), rtol=1e-12)
    # the same couplings with the signs swapped turn the other way
    slower = replace(model, cells=[replace(c, units=c.units * 0.99) if c.group.endswith("gmx") else c
                                   for c in model.cells])
    swapped = replace(model, couplings={key: (-g, c) for key, (g, c) in coupled.couplings.items()})
    assert np.allclose(swapped.response(freqs), slower.response(freqs), rtol=1e-12)
    assert not np.allclose(swapped.response(freqs), faster.response(freqs), rtol=1e-3)


def test_a_coupling_must_join_two_known_nodes():
    model = cbpf.ideal()
    for couplings in ({((1, "i"), (1, "i")): (1e-6, 0.0)}, {((4, "i"), (1, "q")): (1e-6, 0.0)},
                      {((1, "i"), (1, "q")): (np.nan, 0.0)}, {((1, "i"), (1, "q")): (1e-6,)}):
        with pytest.raises(cbpf.ModelError, match="coupling"):
            replace(model, couplings=couplings)
    with pytest.raises(cbpf.ModelError, match="couplings"):
        replace(model, couplings={((1, "i"), (1, "q")): (1e-6, 0.0)}).complex_state_space()


def write_complex(path, freqs, columns):
    names = ["frequency"] + [n for n in columns for _ in (0, 1)]
    lines = [" ".join(names)]
    for j, f in enumerate(freqs):
        values = [f] + [x for n in columns for x in (columns[n][j].real, columns[n][j].imag)]
        lines.append(" ".join(f"{v:.17e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def section_records(folder, freqs, y_oo, y_ok, y_ko, y_kk, section=1, neighbour=2):
    """The files a section deck writes for blocks Y (own o, neighbour k), each 2x2 at every point"""
    own = {p: {n: [] for n in ("vi", "vq", f"l{neighbour}i", f"l{neighbour}q")} for p in cbpf.PATHS}
    driven = {p: {n: [] for n in ("vi", "vq", f"l{neighbour}i", f"l{neighbour}q")} for p in cbpf.PATHS}
    for n in range(len(freqs)):
        z = np.linalg.inv(y_oo[n])
        for j, p in enumerate(cbpf.PATHS):
            v_own = z[:, j]
            drawn = y_ko[n] @ v_own
            for name, value in zip(own[p], (*v_own, *drawn)):
                own[p][name].append(value)
            v_k = np.eye(2)[:, j]
            v_own = -z @ y_ok[n] @ v_k
            drawn = y_kk[n] @ v_k + y_ko[n] @ v_own
            for name, value in zip(driven[p], (*v_own, *drawn)):
                driven[p][name].append(value)
    for p in cbpf.PATHS:
        write_complex(folder / f"section{section}_{p}.txt", freqs, {k: np.array(v) for k, v in own[p].items()})
        write_complex(folder / f"section{section}_from{neighbour}{p}.txt", freqs,
                      {k: np.array(v) for k, v in driven[p].items()})


def test_section_blocks_with_the_own_nodes_held(tmp_path):
    bench = load_bench()
    freqs = np.linspace(1e6, 3e6, 5)
    w = 2 * np.pi * freqs[:, None, None]
    # a lossless I/Q resonator at 2 MHz, so that the own nodes answer a neighbour drive strongly
    y_oo = 1j * w * 10e-12 * np.eye(2) + 2 * np.pi * 2.001e6 * 10e-12 * np.array([[0, 1], [-1, 0]])
    y_ok = np.broadcast_to(np.array([[50e-6, 1e-7], [-1e-7, 50e-6]]), y_oo.shape)
    y_ko = 1j * w * np.array([[3e-15, 0.5e-15], [0, 3e-15]])
    y_kk = 1j * w * np.array([[90e-15, 0], [0, 80e-15]]) + 2e-9
    section_records(tmp_path, freqs, y_oo, y_ok, y_ko, y_kk)
    session = bench.spice.Session(tmp_path, "", [], 27, 1.8, "tt")
    found, admittance, neighbours = bench.measure_section(session, 8, 1, simulate=False)
    self_k, into_k, from_k = neighbours[2]
    assert np.allclose(admittance, y_oo, rtol=1e-9)
    assert np.allclose(self_k, y_kk, rtol=1e-6, atol=1e-14)
    assert np.allclose(into_k, y_ko, rtol=1e-6, atol=1e-16)
    assert np.allclose(from_k, y_ok, rtol=1e-9)
    # what the neighbour drive alone reads is far off at the resonance
    drawn = bench.spice.read_wrdata(tmp_path / "section1_from2i.txt")["l2i"]
    assert abs(drawn[2] - y_kk[2, 0, 0]) > abs(y_kk[2, 0, 0])


def test_section_records_without_the_held_currents_fail(tmp_path):
    bench = load_bench()
    freqs = np.linspace(1e6, 3e6, 5)
    blocks = np.broadcast_to(np.eye(2) * (1 + 1j) * 1e-5, (5, 2, 2))
    section_records(tmp_path, freqs, blocks, blocks, blocks, blocks)
    text = (tmp_path / "section1_q.txt").read_text().splitlines()
    (tmp_path / "section1_q.txt").write_text("\n".join(" ".join(line.split()[:5]) for line in text) + "\n")
    session = bench.spice.Session(tmp_path, "", [], 27, 1.8, "tt")
    with pytest.raises(bench.measure.MeasureError, match="l2i"):
        bench.measure_section(session, 8, 1, simulate=False)


def test_node_parameters_return_what_the_cells_do_not_account_for():
    bench = load_bench()
    cells = cbpf.design_cells(ROOT / "ip")
    unit = cbpf.Unit(gm=8.2e-6, delay=0.85e-9, gout=8.8e-9, cin=14.4e-15)
    bare = cbpf.Filter(bench.own_cells(cells, 2), unit, {(k, p): cbpf.Node(0.0) for k in cbpf.NODES for p in cbpf.PATHS})
    freqs = np.linspace(1e6, 3e6, 11)
    own = [bare.index((2, p)) for p in cbpf.PATHS]
    near = [bare.index((1, p)) for p in cbpf.PATHS]
    blocks = {name: [] for name in ("own", "self", "into", "from")}
    for f in freqs:
        w = 2 * np.pi * f
        m = bare.matrices(w)[0]
        blocks["own"].append(m[np.ix_(own, own)] + np.diag([0.25e-6 + 1j * w * 10.2e-12] * 2)
                             + 1j * w * np.array([[0, 23e-15], [-23e-15, 0]]))
        blocks["self"].append(m[np.ix_(near, near)] + 1j * w * np.diag([4e-15, 5e-15]))
        blocks["into"].append(1j * w * np.diag([2e-15, 2e-15]))
        blocks["from"].append(m[np.ix_(own, near)] + np.diag([0.1e-6, 0.1e-6]))
    blocks = {name: np.array(value) for name, value in blocks.items()}
    neighbours = {1: (blocks["self"], blocks["into"], blocks["from"]),
                  3: (blocks["self"] * 0 + np.array([bare.matrices(2 * np.pi * f)[0][4:6, 4:6] for f in freqs]),
                      blocks["into"] * 0, np.array([bare.matrices(2 * np.pi * f)[0][2:4, 4:6] for f in freqs]))}
    nodes, extra, couplings, _ = bench.node_parameters(unit, cells, 2, freqs, blocks["own"], neighbours)
    assert nodes[(2, "i")].cap == pytest.approx(10.2e-12, rel=1e-9)
    assert nodes[(2, "q")].loss == pytest.approx(0.25e-6, rel=1e-9)
    assert couplings[((2, "i"), (2, "q"))][1] == pytest.approx(23e-15, rel=1e-6)
    assert couplings[((2, "q"), (2, "i"))][1] == pytest.approx(-23e-15, rel=1e-6)
    assert extra[(1, "i")][1] == pytest.approx(4e-15, rel=1e-6)
    assert extra[(1, "q")][1] == pytest.approx(5e-15, rel=1e-6)
    assert couplings[((1, "i"), (2, "i"))][1] == pytest.approx(2e-15, rel=1e-6)
    assert couplings[((2, "q"), (1, "q"))][0] == pytest.approx(0.1e-6, rel=1e-6)
    assert abs(couplings[((2, "i"), (3, "i"))][0]) < 1e-15
