"""cbpf behavioural model"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PATHS = ("i", "q")
NODES = (1, 2, 3)
INPUT = 0

_integrate = getattr(np, "trapezoid", None) or np.trapz


class ModelError(ValueError):
    """A model that cannot be built or evaluated from what it was given"""


@dataclass(frozen=True)
class Unit:
    """One gm unit at one corner and trim code, as measured on the gm cell.

    A cell of N units carries N times gm, gout, cin and noise. Its short-circuit
    output current is gm(w) (v + k3 v^3), with gm(w) = gm exp(-j w delay).
    """
    gm: float
    delay: float = 0.0
    gout: float = 0.0
    cin: float = 0.0
    k3: float = 0.0
    noise: float = 0.0
    sigma: float = 0.0

    def __post_init__(self):
        values = (self.gm, self.delay, self.gout, self.cin, self.k3, self.noise, self.sigma)
        if not all(np.isfinite(v) for v in values):
            raise ModelError(f"unit parameters hold NaN or inf: {self}")
        if self.gm <= 0 or self.noise < 0 or self.sigma < 0 or self.gout < 0 or self.cin < 0:
            raise ModelError(f"unit parameters out of range: {self}")


@dataclass(frozen=True)
class Cell:
    """A gm cell: units, the node and path it reads, the one it drives, and its sign"""
    name: str
    units: float
    source: tuple
    target: tuple
    sign: int

    @property
    def group(self):
        node, path = self.target
        if self.source[0] == INPUT:
            return "input"
        if self.source == self.target:
            return f"node{node}.termination"
        if self.source[0] == node:
            return f"node{node}.gmx"
        return f"node{node}.from{self.source[0]}"


@dataclass(frozen=True)
class Node:
    """A node of one path: its differential capacitance and the loss beyond its cells' outputs"""
    cap: float
    loss: float = 0.0


@dataclass
class Filter:
    """The RiCR ladder: three I/Q node pairs, the gm cells between them, an output buffer.

    For every node k and path p, with V the differential node voltages,

        (j w C_kp + g_kp + sum gout) V_kp = sum over cells on kp of sign Gm(w) V_source
                                         - sum over other nodes m of (g + j w c)_kp,m V_m

    where (g + j w c)_kp,m is what the block runs find between two nodes beyond the
    cells' Gm(w): their reverse feedthrough, transfer phase in place, and wiring.
    The cells that join the I and Q node of one section (gmx) turn each node's
    capacitor into C - j gmx / w, which shifts the lowpass ladder to +f0 = gmx / (2 pi C).
    With I and Q alike this is the complex state-space of complex_state_space().
    """
    cells: list
    unit: Unit
    nodes: dict
    buffer_gain: complex = 1.0
    order: list = field(default_factory=lambda: [(k, p) for k in NODES for p in PATHS])
    couplings: dict = field(default_factory=dict)

    def __post_init__(self):
        missing = [key for key in self.order if key not in self.nodes]
        if missing:
            raise ModelError(f"no capacitance for nodes {missing}")
        for (target, source), value in self.couplings.items():
            if target not in self.order or source not in self.order or target == source:
                raise ModelError(f"coupling {target} <- {source} does not join two nodes")
            if len(value) != 2 or not all(np.isfinite(v) for v in value):
                raise ModelError(f"coupling {target} <- {source}: {value} is not (g, c)")
        if not self.cells:
            raise ModelError("a filter needs cells")
        for cell in self.cells:
            if cell.target not in self.order or (cell.source[0] != INPUT and cell.source not in self.order):
                raise ModelError(f"cell {cell.name} joins unknown nodes {cell.source} -> {cell.target}")
            if cell.units <= 0 or cell.sign not in (-1, 1):
                raise ModelError(f"cell {cell.name}: units {cell.units}, sign {cell.sign}")

    def index(self, key):
        return self.order.index(key)

    def gm(self, cell, omega, error=0.0):
        return cell.units * self.unit.gm * (1 + error) * np.exp(-1j * omega * self.unit.delay)

    def matrices(self, omega, gm_errors=None, cap_errors=None):
        """Nodal admittance Y (6x6) and input matrix B (6x2) at one angular frequency"""
        gm_errors = gm_errors or {}
        cap_errors = cap_errors or {}
        size = len(self.order)
        y = np.zeros((size, size), dtype=complex)
        b = np.zeros((size, 2), dtype=complex)
        for key, node in self.nodes.items():
            k = self.index(key)
            y[k, k] += 1j * omega * node.cap * (1 + cap_errors.get(key, 0.0)) + node.loss
        for (target, source), (g, c) in self.couplings.items():
            y[self.index(target), self.index(source)] += g + 1j * omega * c
        for cell in self.cells:
            row = self.index(cell.target)
            y[row, row] += cell.units * self.unit.gout
            current = cell.sign * self.gm(cell, omega, gm_errors.get(cell.name, 0.0))
            if cell.source[0] == INPUT:
                b[row, PATHS.index(cell.source[1])] += current
            else:
                y[row, self.index(cell.source)] -= current
                # the reading cell's gates load its source node
                y[self.index(cell.source), self.index(cell.source)] += 1j * omega * cell.units * self.unit.cin
        return y, b

    def nodes_at(self, freq, inputs, gm_errors=None, cap_errors=None):
        """Node voltage phasors (6) for input phasors (I, Q) at freq > 0"""
        y, b = self.matrices(2 * np.pi * freq, gm_errors, cap_errors)
        return np.linalg.solve(y, b @ np.asarray(inputs, dtype=complex))

    def output(self, freq, inputs, **errors):
        """Output phasors (I, Q) after the buffers"""
        v = self.nodes_at(freq, inputs, **errors)
        return self.buffer_gain * np.array([v[self.index((3, "i"))], v[self.index((3, "q"))]])

    def response(self, freqs, sideband=+1, **errors):
        """I and Q outputs for the quadrature input I = 1, Q = -j sideband, over freqs"""
        return np.array([self.output(f, quadrature(sideband), **errors) for f in freqs])

    def image_rejection_db(self, freq, **errors):
        """Worse of 20 log |out(+freq) / out(-freq)| over the I and Q outputs"""
        wanted = self.output(freq, quadrature(+1), **errors)
        image = self.output(freq, quadrature(-1), **errors)
        return float(min(20 * np.log10(abs(w) / abs(i)) for w, i in zip(wanted, image)))

    def complex_state_space(self):
        """A, B of dV/dt = A V + B u for V = V_I + j V_Q, with I and Q alike.

        Each I cell must have a Q twin of equal units; the gmx pair enters as
        +j gmx on the diagonal. Gm is taken at DC (no delay); the form holds no
        couplings between nodes.
        """
        if self.couplings:
            raise ModelError("complex form of a model with couplings between nodes")
        caps = np.array([self.nodes[(k, "i")].cap for k in NODES])
        if any(self.nodes[(k, "q")].cap != self.nodes[(k, "i")].cap for k in NODES):
            raise ModelError("complex form needs equal I and Q capacitors")
        for cell in self.cells:
            if cell.source[0] != INPUT and cell.source[1] == "i":
                caps[cell.source[0] - 1] += cell.units * self.unit.cin
        a = np.zeros((3, 3), dtype=complex)
        b = np.zeros(3, dtype=complex)
        for k in NODES:
            a[k - 1, k - 1] -= self.nodes[(k, "i")].loss
        for cell in self.cells:
            if cell.target[1] != "i":
                continue
            twin = self._twin(cell)
            row = cell.target[0] - 1
            gm = cell.units * self.unit.gm
            a[row, row] -= cell.units * self.unit.gout
            if cell.source[0] == INPUT:
                b[row] += cell.sign * gm
            elif cell.source[1] == "i":
                a[row, cell.source[0] - 1] += cell.sign * gm
            else:
                # -gmx V_Q on I and +gmx V_I on Q: +j gmx on V = I + jQ
                if twin.sign != -cell.sign:
                    raise ModelError(f"gmx pair {cell.name}, {twin.name} does not rotate")
                a[row, row] += -1j * cell.sign * gm
        return a / caps[:, None], b / caps

    def _twin(self, cell):
        other = {"i": "q", "q": "i"}
        source = (cell.source[0], other[cell.source[1]])
        target = (cell.target[0], other[cell.target[1]])
        for candidate in self.cells:
            if candidate.target == target and candidate.source == source and candidate.units == cell.units:
                return candidate
        raise ModelError(f"cell {cell.name} has no Q twin of {cell.units} units")

    # noise

    def output_noise(self, freq, group=None):
        """Output noise density at the I output (V^2/Hz) from the cells' output currents"""
        y, _ = self.matrices(2 * np.pi * freq)
        z = np.linalg.inv(y)
        row = self.index((3, "i"))
        total = 0.0
        for cell in self.cells:
            if group is not None and cell.group != group:
                continue
            transfer = self.buffer_gain * z[row, self.index(cell.target)]
            total += abs(transfer) ** 2 * cell.units * self.unit.noise
        return total

    def input_noise_rms(self, f_low=1.5e6, f_high=2.5e6, points=101, group=None):
        """Noise per input pin over the band, referred by |A_I|^2 + |A_Q|^2 at the I output"""
        freqs = np.linspace(f_low, f_high, points)
        referred = []
        for f in freqs:
            gain_i = self.output(f, (1, 0))[0]
            gain_q = self.output(f, (0, 1))[0]
            referred.append(self.output_noise(f, group) / (abs(gain_i) ** 2 + abs(gain_q) ** 2))
        return float(np.sqrt(_integrate(referred, freqs)))

    # distortion

    def im3(self, f1, f2, amplitude, groups=None):
        """Third-order products of two wanted-side tones, from every cell's k3.

        Returns (tone phasors, product phasors) of the complex output I + jQ at
        f1, f2, 2f1 - f2 and 2f2 - f1. A cell whose input is a cos(w1 t + p1) +
        b cos(w2 t + p2) puts out (3/4) gm k3 a^2 b at 2 w1 - w2 with phase 2 p1 - p2.
        """
        tone = [amplitude * np.asarray(quadrature(+1)) for _ in (f1, f2)]
        nodes = [self.nodes_at(f, u) for f, u in zip((f1, f2), tone)]
        products = []
        for fa, fb, va, vb, ua, ub in ((f1, f2, nodes[0], nodes[1], tone[0], tone[1]),
                                       (f2, f1, nodes[1], nodes[0], tone[1], tone[0])):
            f3 = 2 * fa - fb
            y, _ = self.matrices(2 * np.pi * f3)
            current = np.zeros(len(self.order), dtype=complex)
            for cell in self.cells:
                if groups is not None and cell.group not in groups:
                    continue
                if cell.source[0] == INPUT:
                    a, b = ua[PATHS.index(cell.source[1])], ub[PATHS.index(cell.source[1])]
                else:
                    a, b = va[self.index(cell.source)], vb[self.index(cell.source)]
                cubic = 0.75 * a * a * np.conj(b)
                current[self.index(cell.target)] += cell.sign * cell.units * self.unit.gm * self.unit.k3 * cubic
            v3 = np.linalg.solve(y, current)
            products.append(self._complex_out(v3))
        tones = [self._complex_out(v) for v in nodes]
        return tones, products

    def im3_dbc(self, f1=1.9e6, f2=2.1e6, amplitude=0.1, groups=None):
        """Worse product over the smaller tone, as the im3 bench reads the complex output"""
        tones, products = self.im3(f1, f2, amplitude, groups)
        return float(20 * np.log10(max(abs(p) for p in products) / min(abs(t) for t in tones)))

    def _complex_out(self, v):
        """Positive-frequency part of I + jQ for node phasors v"""
        i, q = v[self.index((3, "i"))], v[self.index((3, "q"))]
        return self.buffer_gain * (i + 1j * q) / 2

    def groups(self):
        return sorted({cell.group for cell in self.cells})


def quadrature(sideband):
    """Input phasors (I, Q) of the quadrature source: Q = -j for the wanted side"""
    if sideband not in (-1, 1):
        raise ModelError(f"sideband must be +1 or -1, got {sideband}")
    return (1.0, -1j * sideband)


# the design's cells, read from its netlists

NET = re.compile(r"^(n[123]|in|vi)([iq])([pn])$")


def _net(name, cell):
    match = NET.match(name)
    if not match:
        raise ModelError(f"cell {cell}: net {name} is not a node or input pin")
    place, path, polarity = match.groups()
    # the crossbars pass the V-I outputs straight to node 1 (test mode off)
    node = {"n1": 1, "n2": 2, "n3": 3, "in": INPUT, "vi": 1}[place]
    return (node, path), (1 if polarity == "p" else -1)


def cells_from_netlist(text, subckts=("pole1", "pole2", "pole3", "cbpf_core")):
    """Every gm instance of the named subcircuits, as Cells"""
    cells = []
    current = None
    seen = set()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1] if words[1] in subckts else None
            if current:
                seen.add(current)
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        if current is None or not words[0].upper().startswith("X"):
            continue
        pins = [w for w in words[1:] if "=" not in w]
        if pins[-1] != "gm":
            continue
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if "units" not in params:
            raise ModelError(f"{current}.{words[0]}: gm instance without units")
        try:
            units = float(params["units"])
        except ValueError as error:
            raise ModelError(f"{current}.{words[0]}: units {params['units']!r}") from error
        inp, inn, outp, outn = pins[:4]
        name = f"{current}.{words[0]}"
        source, in_sign = _net(inp, name)
        source_n, in_sign_n = _net(inn, name)
        target, out_sign = _net(outp, name)
        target_n, out_sign_n = _net(outn, name)
        if source_n != source or in_sign_n != -in_sign or target_n != target or out_sign_n != -out_sign:
            raise ModelError(f"{name}: inputs {inp}/{inn} or outputs {outp}/{outn} are not one pair")
        cells.append(Cell(name, units, source, target, in_sign * out_sign))
    missing = set(subckts) - seen
    if missing:
        raise ModelError(f"netlist lacks subcircuits {sorted(missing)}")
    if not cells:
        raise ModelError("netlist holds no gm cells")
    return cells


def design_cells(ip_folder):
    """Cells of the ip/ netlists as drawn and written"""
    folder = Path(ip_folder)
    files = [folder / f"{name}.spice" for name in ("pole1", "pole2", "pole3", "cbpf")]
    for path in files:
        if not path.is_file():
            raise ModelError(f"missing netlist {path}")
    return cells_from_netlist("\n".join(p.read_text() for p in files))


# the prototype

def ladder(g_units=6.0, gmx_units=16.0, input_units=12.0, scale=(1.0, 2 / 3, 1.0), prototype=(1.0, 2.0, 1.0)):
    """Cells of the doubly terminated ladder for a unit count of G and gmx and node scale factors.

    Every node has the same capacitor C, so the prototype's g_k C is made by
    dividing every current into node k by g_k. A node scaled by s_k swings s_k
    times the prototype's voltage, so the cell into node k from node j has
    G s_k / (s_j g_k). The frequency shift needs gmx = w0 C at every node.
    """
    s, g = scale, prototype
    if len(s) != 3 or len(g) != 3 or min(s) <= 0 or min(g) <= 0:
        raise ModelError(f"scale {s} and prototype {g} need three positive values")
    cells = []

    def both(name, units, source, target, sign):
        for path in PATHS:
            src = (source, path)
            cells.append(Cell(f"{name}{path}", units, src, (target, path), sign))

    both("input", input_units * s[0] / g[0], INPUT, 1, +1)
    both("term1", g_units / g[0], 1, 1, -1)
    both("from2to1", g_units * s[0] / (s[1] * g[0]), 2, 1, -1)
    both("from1to2", g_units * s[1] / (s[0] * g[1]), 1, 2, +1)
    both("from3to2", g_units * s[1] / (s[2] * g[1]), 3, 2, -1)
    both("from2to3", g_units * s[2] / (s[1] * g[2]), 2, 3, +1)
    both("term3", g_units / g[2], 3, 3, -1)
    for k in NODES:
        cells.append(Cell(f"gmx{k}i", gmx_units, (k, "q"), (k, "i"), -1))
        cells.append(Cell(f"gmx{k}q", gmx_units, (k, "i"), (k, "q"), +1))
    return cells


def ideal(f0=2.0e6, fc=0.75e6, cap=10e-12, **ladder_args):
    """Lossless cells of the plan: G = 2 pi fc C, gmx = 2 pi f0 C, every node capacitor alike"""
    g_units, gmx_units = 6.0, 6.0 * f0 / fc
    cells = ladder(g_units=g_units, gmx_units=gmx_units, **ladder_args)
    unit = Unit(gm=2 * np.pi * fc * cap / g_units)
    nodes = {(k, p): Node(cap) for k in NODES for p in PATHS}
    return Filter(cells, unit, nodes)


# mismatch

def monte_carlo(model, draws=1000, seed=1, freq=2.0e6, cap_sigma=0.0):
    """Image rejection of fixed-seed draws of every cell's Gm and every node capacitor.

    A cell of N units draws its Gm error with sigma / sqrt(N).
    """
    if draws < 1:
        raise ModelError("monte carlo needs at least one draw")
    rng = np.random.default_rng(seed)
    result = np.empty(draws)
    for n in range(draws):
        gm_errors = {c.name: rng.normal(0.0, model.unit.sigma / np.sqrt(c.units)) for c in model.cells}
        cap_errors = {key: rng.normal(0.0, cap_sigma) for key in model.order}
        result[n] = model.image_rejection_db(freq, gm_errors=gm_errors, cap_errors=cap_errors)
    return result
