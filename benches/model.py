#!/usr/bin/env python3
"""model bench: the behavioural model from block runs, against the transistors"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cbpf  # noqa: E402
from tools import filterbench as fb, measure, spice  # noqa: E402

# AC grid of the block runs around the passband
BLOCK_SWEEP = "ac lin 21 1meg 3meg"
# odd fit of the cell's DC transfer, over the largest node swing of a 100 mV tone pair
FIT_SPAN = 0.2
MISMATCH_COPIES = 40
MISMATCH_SEED = 11
DRAWS = 1000
DRAW_SEED = 1


def bias_pins(code):
    """Supply, en and trim pins through 1 kOhm, and the real bias block"""
    lines = ["Vdd vdd 0 {vdd}", "Ven en_s 0 {vdd}", "Ren en_s en 1k"]
    for k, bit in enumerate(fb.bits(code)):
        lines += [f"Vtrim{k} trim{k}_s 0 {{vdd*{bit}}}", f"Rtrim{k} trim{k}_s trim{k} 1k"]
    lines.append("Xbias en trim0 trim1 trim2 trim3 vbt vbc vbf vcm vdd 0 bias")
    return "\n".join(lines)


def held_pair(name, p, n):
    """A node pair held at v(vcm) by controlled sources, with a differential AC drive Va{name}p/n"""
    return (f"Eh{name}p {p}_h 0 vcm 0 1\nEh{name}n {n}_h 0 vcm 0 1\n"
            f"Va{name}p {p} {p}_h dc 0 ac 0\nVa{name}n {n} {n}_h dc 0 ac 0")


def lead_caps(text, section=2):
    """Width and length (um) of the lead capacitors beside section N's I-node CMFB amplifier"""
    body = re.search(rf"^\.subckt pole{section} .*?^\.ends", text, flags=re.M | re.S)
    if not body:
        raise measure.MeasureError(f"no subcircuit pole{section}")
    amplifier = [line.split() for line in body.group(0).splitlines() if line.upper().startswith("XCMI ")]
    if len(amplifier) != 1 or amplifier[0][-1] != "cmfb":
        raise measure.MeasureError(f"pole{section}: not one XCMI cmfb instance")
    p, n, x = amplifier[0][1:4]
    sizes = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) == 6 and words[3] == "sky130_fd_pr__cap_mim_m3_1" and words[2] == x and words[1] in (p, n):
            sizes[words[1]] = (words[4], words[5])
    if len(sizes) != 2 or sizes[p] != sizes[n]:
        raise measure.MeasureError(f"pole{section}: lead capacitors on {x} are not one equal pair: {sizes}")
    width, length = (re.fullmatch(r"([wl])=([0-9.]+)", word) for word in sizes[p])
    if not width or not length or width.group(1) != "w" or length.group(1) != "l":
        raise measure.MeasureError(f"pole{section}: lead capacitor size {sizes[p]} unread")
    return float(width.group(2)), float(length.group(2))


def node_cmfb(p, n, cmo):
    """A node CMFB amplifier on p and n, driving cmo, with node 2's lead capacitors beside it"""
    w, l = lead_caps((ROOT / "ip" / "pole2.spice").read_text())
    return (f"Xcm {p} {n} cx {cmo} vcm vbt vbc vbf vdd 0 cmfb\n"
            f"XCx1 {p} cx sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}\n"
            f"XCx2 {n} cx sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}")


def drive(pair, magnitude):
    """alter lines for a differential AC drive by the sources {pair}p and {pair}n"""
    return (f"alter @{pair}p[acmag] = {magnitude / 2:g}\nalter @{pair}p[acphase] = 0\n"
            f"alter @{pair}n[acmag] = {magnitude / 2:g}\nalter @{pair}n[acphase] = 180")


# the gm cell and the output buffer

def unit_deck(code, units, units_vi):
    """A gm cell with held outputs, its load gates set by a CMFB amplifier of the design, and the buffer"""
    return f"""{bias_pins(code)}
* inputs about v(vcm), split anti-phase
Eci ci 0 vcm 0 1
Vid inp ci dc 0 ac 0
Eid inn ci inp ci -1
* the cell; each output held at v(vcm) through a zero-volt source that reads its current
Xcell inp inn outp outn cmo vbt vbc vdd 0 gm units={units}
Vmp outp hp dc 0 ac 0
Vmn outn hn dc 0 ac 0
Ehp hp 0 vcm 0 1
Ehn hn 0 vcm 0 1
* load gates from a node CMFB amplifier on the held outputs
{node_cmfb("hp", "hn", "cmo")}
* differential output current through 1 Ohm, for the noise run
Hp hcur x Vmp 0.5
Hn x 0 Vmn -0.5
* the output buffer with its pin load
Ebi bi_h 0 vcm 0 1
Vbi bi bi_h dc 0 ac 0
Xbuf bi bo fb fb vbf vdd 0 fvf
Cbo bo 0 1.006p
* the input stage as node 1 sees it: a V-I cell through the crossbar, test mode off
Eca va_c 0 vcm 0 1
Xvi va_c va_c vap van cmo vbt vbc vdd 0 gm units={units_vi}
Xxb vap van xp xn 0 vdd 0 xbar
Ehxp xp_h 0 vcm 0 1
Ehxn xn_h 0 vcm 0 1
Vxp xp xp_h dc 0 ac 0
Vxn xn xn_h dc 0 ac 0"""


def unit_control():
    return fb.control(f"""alter @vid[acmag] = 0.5
{BLOCK_SWEEP}
let gm = (i(vmp) - i(vmn)) / 2
let gin = -i(vid)
wrdata unit_gm.txt gm gin
alter @vid[acmag] = 0
{drive("vm", 1)}
{BLOCK_SWEEP}
let gout = -(i(vmp) - i(vmn)) / 2
wrdata unit_gout.txt gout
{drive("vm", 0)}
alter @vbi[acmag] = 1
{BLOCK_SWEEP}
let gain = v(bo)
let bin = -i(vbi)
wrdata unit_buffer.txt gain bin
alter @vbi[acmag] = 0
{drive("vx", 1)}
{BLOCK_SWEEP}
let stage = -(i(vxp) - i(vxn)) / 2
wrdata unit_stage.txt stage
{drive("vx", 0)}
dc vid {-FIT_SPAN:g} {FIT_SPAN:g} 0.002
let vd = 2 * v(inp, ci)
let idiff = (i(vmp) - i(vmn)) / 2
wrdata unit_dc.txt vd idiff
alter @vid[acmag] = 0.5
noise v(hcur) vid lin 11 1.5meg 2.5meg
setplot previous
let density = onoise_spectrum
wrdata unit_noise.txt density""")


def odd_fit(vd, current, span):
    """a1, a3 of current = a1 v + a3 v^3 + a5 v^5 + a7 v^7 over |v| <= span"""
    vd, current = np.asarray(vd, float), np.asarray(current, float)
    inside = np.abs(vd) <= span + 1e-9
    if np.count_nonzero(inside) < 9:
        raise measure.MeasureError(f"odd fit: {np.count_nonzero(inside)} points within +-{span} V")
    v = vd[inside]
    basis = np.column_stack([v, v ** 3, v ** 5, v ** 7])
    # remove the even part before fitting the odd terms
    odd = (current[inside] - np.interp(-v, vd, current)) / 2
    coefficients, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return coefficients[0], coefficients[1]


def fit_admittance(freqs, values):
    """Conductance g and capacitance c of y = g + j w c, by least squares over the band"""
    omega = 2 * np.pi * np.asarray(freqs, float)
    y = np.asarray(values, complex)
    return float(np.mean(y.real)), float(np.sum(omega * y.imag) / np.sum(omega ** 2))


def measure_unit(session, code, units_vi, units=6, simulate=True):
    if simulate:
        session.run("model_unit", f"{unit_deck(code, units, units_vi)}\n{unit_control()}", op_must_stand=True)
    ac = session.data("unit_gm.txt")
    freqs = ac["frequency"]
    gm = ac["gm"] / units
    at_centre = measure.at_frequency(freqs, gm, fb.F_CENTRE)
    delay = -np.angle(at_centre) / (2 * np.pi * fb.F_CENTRE)
    _, cin = fit_admittance(freqs, ac["gin"] / units)
    gout, _ = fit_admittance(freqs, session.data("unit_gout.txt")["gout"] / units)
    buffer_data = session.data("unit_buffer.txt")
    buffer = measure.at_frequency(freqs, buffer_data["gain"], fb.F_CENTRE)
    # two buffers, one a side, load node 3 with half the input capacitance of one
    _, buffer_cap = fit_admittance(freqs, buffer_data["bin"] / 2)
    stage_loss, stage_cap = fit_admittance(freqs, session.data("unit_stage.txt")["stage"])
    dc = session.data("unit_dc.txt")
    a1, a3 = odd_fit(dc["vd"], dc["idiff"], FIT_SPAN)
    noise = session.data("unit_noise.txt")
    density = float(np.mean(np.abs(noise["density"]) ** 2)) / units
    if a1 <= 0 or abs(at_centre) <= 0:
        raise measure.MeasureError(f"unit Gm not positive: a1 {a1:g}, ac {abs(at_centre):g}")
    return dict(gm=abs(at_centre), gm_dc=a1 / units, delay=delay, cin=cin, gout=gout,
                k3=a3 / a1, noise=density, buffer=buffer, buffer_cap=buffer_cap,
                stage_cap=stage_cap, stage_loss=stage_loss)


# mismatch of the cells and the node capacitors

def mismatch_deck(code, sizes):
    lines = [bias_pins(code), "Eci ci 0 vcm 0 1", "Vid inp ci dc 0 ac 0.5", "Eid inn ci inp ci -1",
             "Ehp hp 0 vcm 0 1", "Ehn hn 0 vcm 0 1", node_cmfb("hp", "hn", "cmo"),
             "Ecp cp_h 0 vcm 0 1", "Vcp cp cp_h dc 0 ac 0.5", "Ecn cn cp_h cp cp_h -1"]
    for size in sizes:
        for n in range(MISMATCH_COPIES):
            tag = f"{size}_{n}"
            lines += [f"Xc{tag} inp inn op{tag} on{tag} cmo vbt vbc vdd 0 gm units={size}",
                      f"Vmp{tag} op{tag} hp dc 0", f"Vmn{tag} on{tag} hn dc 0"]
    for n in range(MISMATCH_COPIES):
        lines += [f"XCa{n} c{n}p c{n}n sky130_fd_pr__cap_mim_m3_1 w=40.32 l=40.32",
                  f"XCb{n} c{n}n c{n}p sky130_fd_pr__cap_mim_m3_1 w=40.32 l=40.32",
                  f"Vkp{n} cp c{n}p dc 0", f"Vkn{n} cn c{n}n dc 0"]
    lets = []
    for size in sizes:
        for n in range(MISMATCH_COPIES):
            tag = f"{size}_{n}"
            lets.append(f"let g{tag} = (i(vmp{tag}) - i(vmn{tag})) / 2")
    for n in range(MISMATCH_COPIES):
        lets.append(f"let k{n} = i(vkp{n})")
    # wrdata takes a limited line: one file a group
    writes = []
    for size in sizes:
        group = " ".join(f"g{size}_{n}" for n in range(MISMATCH_COPIES))
        writes.append(f"wrdata mismatch_g{size}.txt {group}")
    writes.append("wrdata mismatch_cap.txt " + " ".join(f"k{n}" for n in range(MISMATCH_COPIES)))
    # three points about the centre, read at the middle one
    steps = "\n".join([f"ac lin 3 {0.95 * fb.F_CENTRE:g} {1.05 * fb.F_CENTRE:g}", *lets, *writes])
    return "\n".join(lines) + "\n" + fb.control(steps)


def relative_sigma(values):
    values = np.abs(np.asarray(values))
    if len(values) < 10 or not np.all(np.isfinite(values)) or np.mean(values) <= 0:
        raise measure.MeasureError(f"mismatch: {len(values)} usable copies")
    return float(np.std(values, ddof=1) / np.mean(values))


def measure_mismatch(session, code, sizes=(6, 16), simulate=True):
    header = session.header
    header, switches = re.subn(r"^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", header, flags=re.M)
    header, seeds = re.subn(r"\bseed=\d+", f"seed={MISMATCH_SEED}", header)
    if switches != 1 or seeds != 1:
        raise spice.SpiceError(f"header has {switches} mismatch switches and {seeds} seeds, expected one each")
    mismatch = spice.Session(session.folder, header, session.includes, session.temp, session.vdd,
                             session.corner, session.environment)
    if simulate:
        mismatch.run("model_mismatch", mismatch_deck(code, sizes))
    sigma = {}
    for size in sizes:
        data = mismatch.data(f"mismatch_g{size}.txt")
        sigma[size] = relative_sigma([data[f"g{size}_{n}"][1] for n in range(MISMATCH_COPIES)])
    caps = mismatch.data("mismatch_cap.txt")
    sigma_cap = relative_sigma([caps[f"k{n}"][1] for n in range(MISMATCH_COPIES)])
    # a cell of N units: sigma_unit / sqrt(N), pooled over the sizes
    unit = float(np.sqrt(np.mean([sigma[s] ** 2 * s for s in sizes])))
    return unit, sigma, sigma_cap


# each section's nodes, in place on the real bias

SECTION_NODES = {1: (1, 2), 2: (1, 2, 3), 3: (2, 3)}


def section_deck(code, section):
    """The section on the real bias, its neighbours' nodes held at v(vcm) through AC drives"""
    own = section
    nodes = SECTION_NODES[section]
    pins = []
    for k in nodes:
        pins += [f"n{k}ip", f"n{k}in", f"n{k}qp", f"n{k}qn"]
    lines = [bias_pins(code),
             f"Xdut {' '.join(pins)} cm{own}i cm{own}i cm{own}q cm{own}q vcm vbt vbc vbf vdd 0 pole{own}"]
    neighbours = [k for k in nodes if k != own]
    for k in neighbours:
        lines += [held_pair(f"{k}i", f"n{k}ip", f"n{k}in"), held_pair(f"{k}q", f"n{k}qp", f"n{k}qn")]
    lines += [f"Iii n{own}in n{own}ip dc 0 ac 0", f"Iiq n{own}qn n{own}qp dc 0 ac 0"]
    own_nodes = [f"let vi = v(n{own}ip) - v(n{own}in)", f"let vq = v(n{own}qp) - v(n{own}qn)"]

    # current into the section at each held pair
    def drawn(k):
        return [f"let l{k}{p} = -(i(va{k}{p}p) - i(va{k}{p}n)) / 2" for p in cbpf.PATHS]

    # own drives also read the current that the section draws at each held neighbour
    held = [f"l{k}{p}" for k in neighbours for p in cbpf.PATHS]
    steps = []
    for path in cbpf.PATHS:
        steps += [f"alter @iii[acmag] = {1 if path == 'i' else 0}",
                  f"alter @iiq[acmag] = {1 if path == 'q' else 0}",
                  BLOCK_SWEEP, *own_nodes, *[line for k in neighbours for line in drawn(k)],
                  f"wrdata section{own}_{path}.txt vi vq {' '.join(held)}"]
    steps += ["alter @iii[acmag] = 0", "alter @iiq[acmag] = 0"]
    for k in neighbours:
        for path in cbpf.PATHS:
            steps += [drive(f"va{k}{path}", 1), BLOCK_SWEEP, *own_nodes, *drawn(k),
                      f"wrdata section{own}_from{k}{path}.txt vi vq l{k}i l{k}q", drive(f"va{k}{path}", 0)]
    return "\n".join(lines) + "\n" + fb.control("\n".join(steps))


def pair_matrix(by_path, first, second, n):
    """2x2 of columns (I drive, Q drive) and rows (first, second) at point n"""
    return np.array([[by_path[0][first][n], by_path[1][first][n]],
                     [by_path[0][second][n], by_path[1][second][n]]])


def section_data(session, name, columns):
    data = session.data(name)
    missing = [c for c in columns if c not in data]
    if missing:
        raise measure.MeasureError(f"{name} lacks {', '.join(missing)}: run the model bench again")
    return data


def measure_section(session, code, section, simulate=True):
    """The section's 2x2 admittance blocks over the block sweep: its own nodes' self
    admittance, and for each neighbour node k the block into k from k (own nodes
    held), into k from the own nodes, and into the own nodes from k.

    A neighbour drive leaves the own nodes free, so the current drawn at k holds
    the path through the own nodes' response R as well: Y_kk = drawn - Y_ko R. With
    nodes 1 and 3 held, node 2 alone resonates near f0 and R reaches about 16.
    """
    if simulate:
        session.run(f"model_section{section}", section_deck(code, section), op_must_stand=True)
    others = [k for k in SECTION_NODES[section] if k != section]
    held = ["vi", "vq"] + [f"l{k}{p}" for k in others for p in cbpf.PATHS]
    own = [section_data(session, f"section{section}_{p}.txt", held) for p in cbpf.PATHS]
    freqs = own[0]["frequency"]
    points = range(len(freqs))
    admittance = np.array([np.linalg.inv(pair_matrix(own, "vi", "vq", n)) for n in points])
    neighbours = {}
    for k in others:
        driven = [section_data(session, f"section{section}_from{k}{p}.txt", ["vi", "vq", f"l{k}i", f"l{k}q"])
                  for p in cbpf.PATHS]
        drawn = np.array([pair_matrix(driven, f"l{k}i", f"l{k}q", n) for n in points])
        response = np.array([pair_matrix(driven, "vi", "vq", n) for n in points])
        into_k = np.array([pair_matrix(own, f"l{k}i", f"l{k}q", n) @ admittance[n] for n in points])
        self_k = drawn - into_k @ response
        from_k = -admittance @ response
        neighbours[k] = (self_k, into_k, from_k)
    return freqs, admittance, neighbours


def own_cells(cells, section):
    return [c for c in cells if c.name.startswith(f"pole{section}.")]


def node_parameters(unit, cells, section, freqs, admittance, neighbours):
    """What the section's blocks hold beyond its own cells' gm, gout and cin.

    Returns the section's own nodes (capacitance and loss), the capacitance and
    loss it adds to each neighbour's nodes, the residual admittance g + j w c
    between two different nodes (its cells' transfer phase and reverse feedthrough,
    the drawn wiring), and the measured over modelled magnitude of its gmx and
    coupling cells.
    """
    bare = cbpf.Filter(own_cells(cells, section), unit,
                       {(k, p): cbpf.Node(0.0) for k in cbpf.NODES for p in cbpf.PATHS})
    models = [bare.matrices(2 * np.pi * f)[0] for f in freqs]

    def residual(blocks, rows, cols, a, b):
        return fit_admittance(freqs, [y[a, b] - m[bare.index(rows[a]), bare.index(cols[b])]
                                      for y, m in zip(blocks, models)])

    own = [(section, p) for p in cbpf.PATHS]
    nodes, extra, couplings, ratio = {}, {}, {}, {}
    for j, path in enumerate(cbpf.PATHS):
        loss, cap = residual(admittance, own, own, j, j)
        nodes[own[j]] = cbpf.Node(cap, loss)
        couplings[(own[j], own[1 - j])] = residual(admittance, own, own, j, 1 - j)
        k, other = bare.index(own[j]), bare.index(own[1 - j])
        measured = np.mean([abs(y[j, 1 - j]) for y in admittance])
        ratio[f"node{section}{path}_gmx"] = measured / np.mean([abs(m[k, other]) for m in models])
    for neighbour, (self_k, into_k, from_k) in neighbours.items():
        near = [(neighbour, p) for p in cbpf.PATHS]
        for j, path in enumerate(cbpf.PATHS):
            extra[near[j]] = residual(self_k, near, near, j, j)
            couplings[(near[j], near[1 - j])] = residual(self_k, near, near, j, 1 - j)
            for i in range(2):
                couplings[(near[j], own[i])] = residual(into_k, near, own, j, i)
                couplings[(own[j], near[i])] = residual(from_k, own, near, j, i)
            # current into the own node per volt on the neighbour
            coupling = [abs(y[j, j]) for y in from_k]
            modelled = [abs(m[bare.index(own[j]), bare.index(near[j])]) for m in models]
            ratio[f"node{section}{path}_from{neighbour}"] = np.mean(coupling) / np.mean(modelled)
    return nodes, extra, couplings, ratio


def wire_caps(text):
    """Differential capacitance of the top level's wire loads on each node pair"""
    single = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and re.fullmatch(r"n[123][iq][pn]", words[1]):
            value = re.fullmatch(r"([0-9.]+)f", words[3])
            if not value:
                raise measure.MeasureError(f"wire load {line.strip()!r}: value not in fF")
            single[words[1]] = float(value.group(1)) * 1e-15
    caps = {}
    for k in cbpf.NODES:
        for p in cbpf.PATHS:
            sides = [single.get(f"n{k}{p}{pol}") for pol in "pn"]
            if None in sides:
                raise measure.MeasureError(f"no wire load on node {k}{p}")
            caps[(k, p)] = sides[0] * sides[1] / (sides[0] + sides[1])
    return caps


# the transistors' own response

def transistor_response(session, code):
    steps = f"""{fb.quadrature(+1)}
{fb.SWEEP}
{fb.OUTPUTS}
wrdata model_ac.txt outi outq"""
    session.run("model_ac", f"{fb.pins(code)}\n{fb.ac_inputs()}\n{fb.control(steps)}")
    data = session.data("model_ac.txt")
    return data["frequency"], data["outi"]


def centre_gain(freqs, response):
    f0 = measure.centre(freqs, response)
    return f0, 20 * np.log10(abs(measure.at_frequency(freqs, response, f0)))


def build_model(session, code, cells, simulate=True):
    """The model from the block runs of one corner and code; with simulate False,
    from the records that an earlier run of this bench left in the session's folder"""
    units_vi = {c.units for c in cells if c.group == "input"}
    if len(units_vi) != 1:
        raise cbpf.ModelError(f"V-I cells of unequal size: {sorted(units_vi)}")
    units_vi = units_vi.pop()
    measured = measure_unit(session, code, units_vi, simulate=simulate)
    sigma_unit, sigma_sizes, sigma_cap = measure_mismatch(session, code, simulate=simulate)
    unit = cbpf.Unit(gm=measured["gm"], delay=measured["delay"], gout=measured["gout"],
                     cin=measured["cin"], k3=measured["k3"], noise=measured["noise"], sigma=sigma_unit)
    nodes, extra, couplings, ratios = {}, {}, {}, {}
    for section in (1, 2, 3):
        found, loads, between, ratio = node_parameters(unit, cells, section,
                                                       *measure_section(session, code, section, simulate=simulate))
        nodes.update(found)
        ratios.update(ratio)
        for key, (loss, cap) in loads.items():
            before = extra.get(key, (0.0, 0.0))
            extra[key] = (before[0] + loss, before[1] + cap)
        # two sections can both join the same pair of nodes
        for key, (g, c) in between.items():
            before = couplings.get(key, (0.0, 0.0))
            couplings[key] = (before[0] + g, before[1] + c)

    # the input stage on node 1, the buffers on node 3, the top level's wires everywhere
    wires = wire_caps((ROOT / "ip" / "cbpf.spice").read_text())
    stage_loss = measured["stage_loss"] - units_vi * unit.gout
    for path in cbpf.PATHS:
        loss, cap = extra[(1, path)]
        extra[(1, path)] = (loss + stage_loss, cap + measured["stage_cap"])
        loss, cap = extra[(3, path)]
        extra[(3, path)] = (loss, cap + measured["buffer_cap"])
    nodes = {key: cbpf.Node(node.cap + extra[key][1] + wires[key], node.loss + extra[key][0])
             for key, node in nodes.items()}
    model = cbpf.Filter(cells, unit, nodes, buffer_gain=measured["buffer"], couplings=couplings)
    return model, measured, sigma_sizes, sigma_cap, ratios, stage_loss


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    # transistors
    freqs, transistor = transistor_response(session, code)
    f0_t, gain_t = centre_gain(freqs, transistor)

    # blocks
    cells = cbpf.design_cells(ROOT / "ip")
    model, measured, sigma_sizes, sigma_cap, ratios, stage_loss = build_model(session, code, cells)
    unit, nodes = model.unit, model.nodes
    print("model built from block runs at this corner", flush=True)

    # model against transistors
    response = model.response(freqs, +1)[:, 0]
    f0_m, gain_m = centre_gain(freqs, response)
    irr = cbpf.monte_carlo(model, draws=DRAWS, seed=DRAW_SEED, freq=fb.F_CENTRE, cap_sigma=sigma_cap)
    noise = model.input_noise_rms()
    print(f"monte carlo: {DRAWS} draws, seed {DRAW_SEED}", flush=True)

    figures = {
        "code": f"{code}",
        "gain_err_db": f"{abs(gain_m - gain_t):.4f}",
        "irr_mc_db": f"{irr.min():.3f}",
        "irr_mc_p1_db": f"{np.percentile(irr, 1):.3f}",
        "irr_mc_median_db": f"{np.median(irr):.3f}",
        "irr_nominal_db": f"{model.image_rejection_db(fb.F_CENTRE):.3f}",
        "gain_model_db": f"{gain_m:.4f}",
        "gain_transistor_db": f"{gain_t:.4f}",
        "f0_model_pct": f"{fb.percent(f0_m):.3f}",
        "f0_transistor_pct": f"{fb.percent(f0_t):.3f}",
        "im3_dbc": f"{model.im3_dbc():.2f}",
        "vn_in_uvrms": f"{noise * 1e6:.2f}",
        "unit_gm_us": f"{unit.gm * 1e6:.4f}",
        "unit_gm_dc_us": f"{measured['gm_dc'] * 1e6:.4f}",
        "unit_delay_ns": f"{unit.delay * 1e9:.3f}",
        "unit_gout_ns": f"{unit.gout * 1e9:.3f}",
        "unit_cin_ff": f"{unit.cin * 1e15:.3f}",
        "unit_k3_per_v2": f"{unit.k3:.4f}",
        "unit_noise_pa2hz": f"{unit.noise * 1e24:.4f}",
        "unit_sigma_pct": f"{unit.sigma * 100:.3f}",
        "cap_sigma_pct": f"{sigma_cap * 100:.4f}",
        "buffer_gain_db": f"{20 * np.log10(abs(measured['buffer'])):.4f}",
        "buffer_cap_ff": f"{measured['buffer_cap'] * 1e15:.3f}",
        "stage_cap_ff": f"{measured['stage_cap'] * 1e15:.3f}",
        "stage_loss_us": f"{stage_loss * 1e6:.4f}",
    }
    for size, value in sigma_sizes.items():
        figures[f"sigma_{size}units_pct"] = f"{value * 100:.3f}"
    for (k, p), node in nodes.items():
        figures[f"node{k}{p}_cap_pf"] = f"{node.cap * 1e12:.4f}"
        figures[f"node{k}{p}_loss_us"] = f"{node.loss * 1e6:.4f}"
    for name, value in ratios.items():
        figures[f"{name}_ratio"] = f"{value:.4f}"

    # each cell group's share of the noise and, alone, its IM3
    for group in model.groups():
        label = group.replace(".", "_")
        figures[f"noise_{label}_pct"] = f"{100 * (model.input_noise_rms(group=group) / noise) ** 2:.2f}"
        figures[f"im3_{label}_dbc"] = f"{model.im3_dbc(groups=[group]):.2f}"

    for name, value in figures.items():
        print(f"{prefix}{name} = {value}")

    # records for the datasheet's plots
    np.savetxt(session.folder / "irr_mc.txt", irr, fmt="%.4f",
               header=f"model image rejection at 2 MHz, dB, {DRAWS} draws, seed {DRAW_SEED}")
    levels = np.array([0.02, 0.03, 0.05, 0.07, 0.1, 0.14, 0.2, 0.28])
    sweep = np.column_stack([levels, [model.im3_dbc(amplitude=a) for a in levels]])
    np.savetxt(session.folder / "im3_sweep.txt", sweep, fmt="%.4f",
               header="peak differential amplitude of each tone (V), model IM3 (dBc)")


if __name__ == "__main__":
    main()
