#!/usr/bin/env python3
"""Node scales and unit counts tried on the model"""
import argparse
import importlib.util
import math
import re
import sys
import time
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cbpf  # noqa: E402
from tools import spice  # noqa: E402

# specification limits, with 5 % taken off the noise row where it is judged
NOISE_LIMIT = 120.0
NOISE_HOT_LIMIT = 114.0
IM3_LIMIT = -30.0
GAIN_MIN_DB = -4.0

# where each limit is judged
COLD = ("ss", -40.0)
HOT = ("ss", 85.0)
TYPICAL = ("tt", 27.0)
NOISE_CORNERS = ("tt", "ss")
GAIN_CORNER = "tt"

# bounds of the candidate set
GAIN_SPAN_DB = 3.0
SCALE_SPAN = 3

F_CENTRE = 2.0e6
BENCHES = ("model", "noise", "im3")


class WhatifError(cbpf.ModelError):
    """Runs, ratios or candidates that the search cannot use"""


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# run folders

@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    temp: float
    folder: Path
    figures: dict

    @property
    def place(self):
        return (self.corner, self.temp)


def read_run(folder):
    """Bench, corner, temperature and printed figures of one run folder"""
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise WhatifError(f"missing {path}: run the bench first")
    name = folder.parent.name
    if name not in BENCHES:
        raise WhatifError(f"{folder}: not a run of {', '.join(BENCHES)} (its bench folder is {name!r})")
    text = header.read_text()
    corner = re.match(r"\*\s*(\w+)", text)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if not corner or not temp:
        raise WhatifError(f"{header} names no corner or temperature")
    try:
        figures = spice.parse_figures(log.read_text())
        temp = float(temp.group(1))
    except (spice.SpiceError, ValueError) as error:
        raise WhatifError(f"{folder}: {error}") from error
    if "code" not in figures:
        raise WhatifError(f"{log} prints no searched code")
    return Run(name, corner.group(1), temp, folder, figures)


def find_runs(folders):
    """Every model, noise and im3 run below the given folders, one a bench and place"""
    runs = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise WhatifError(f"missing run folder {folder}")
        logs = [folder / "command.log"] if (folder / "command.log").is_file() else sorted(folder.rglob("command.log"))
        found = [read_run(log.parent) for log in logs if log.parent.parent.name in BENCHES]
        if not found:
            raise WhatifError(f"{folder} holds no run of {', '.join(BENCHES)}")
        for run in found:
            key = (run.bench, run.place)
            if key in runs:
                raise WhatifError(f"two {run.bench} runs at {place_name(run.place)}: {runs[key].folder}, {run.folder}")
            runs[key] = run
    return runs


def place_name(place):
    return f"{place[0]} {place[1]:g} C"


def same_design(first, second):
    """The netlists that two runs simulated, below the title line, are the same"""
    texts = []
    for run in (first, second):
        path = run.folder / "cells.spice"
        if not path.is_file():
            raise WhatifError(f"missing {path}")
        texts.append(path.read_text().split("\n", 1)[-1])
    if texts[0] != texts[1]:
        raise WhatifError(f"{first.folder} and {second.folder} simulated different netlists")
    if first.figures["code"] != second.figures["code"]:
        raise WhatifError(f"{first.folder} and {second.folder} searched codes "
                          f"{first.figures['code']:g} and {second.figures['code']:g}")


# model to bench corrections

@dataclass(frozen=True)
class Corrections:
    """Model over bench noise, and model minus bench IM3, by (corner, temperature)"""
    noise_ratio: dict
    im3_offset: dict

    def noise(self, place, model_uvrms):
        if place not in self.noise_ratio:
            raise WhatifError(f"no noise ratio at {place_name(place)}: run the noise bench there")
        return model_uvrms / self.noise_ratio[place]

    def im3(self, place, model_dbc):
        if place not in self.im3_offset:
            raise WhatifError(f"no IM3 offset at {place_name(place)}: run the im3 bench there")
        return model_dbc - self.im3_offset[place]


def figure(run, name):
    if name not in run.figures:
        raise WhatifError(f"{run.folder / 'command.log'} prints no {name}")
    return run.figures[name]


def corrections(runs):
    """Ratios of the model's figures to the benches' at every place that both ran"""
    noise_ratio, im3_offset = {}, {}
    for (name, place), run in sorted(runs.items()):
        if name == "model":
            continue
        model = runs.get(("model", place))
        if model is None:
            raise WhatifError(f"{run.bench} run at {place_name(place)} has no model run beside it")
        same_design(model, run)
        if name == "noise":
            measured, modelled = figure(run, "vn_in_uvrms"), figure(model, "vn_in_uvrms")
            if measured <= 0 or modelled <= 0:
                raise WhatifError(f"noise at {place_name(place)}: model {modelled:g}, bench {measured:g} uVrms")
            noise_ratio[place] = modelled / measured
        else:
            im3_offset[place] = figure(model, "im3_dbc") - figure(run, "im3_dbc")

    # every place that a limit needs
    for place in [p for (b, p) in runs if b == "model" and p[0] in NOISE_CORNERS] + [HOT]:
        if place not in noise_ratio:
            raise WhatifError(f"no noise ratio at {place_name(place)}: run the noise bench there")
    for place in (COLD, HOT):
        if place not in im3_offset:
            raise WhatifError(f"no IM3 offset at {place_name(place)}: run the im3 bench there")
    return Corrections(noise_ratio, im3_offset)


# the model of a run

@dataclass(frozen=True)
class Rebuilt:
    """The model that a run of the model bench built, with the output capacitance of a unit"""
    model: cbpf.Filter
    code: int
    cout: float
    cap_sigma: float


def model_from_run(folder):
    """The model that a run of the model bench built, from the records in its folder"""
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise cbpf.ModelError(f"missing {path}: run the model bench first")
    figures = spice.parse_figures(log.read_text())
    if "code" not in figures:
        raise cbpf.ModelError(f"{log} prints no searched code")
    model_bench = bench()
    session = spice.Session(folder, header.read_text(), [], None, None, folder.name)
    model, _, _, cap_sigma, _, _ = model_bench.build_model(session, int(figures["code"]),
                                                           cbpf.design_cells(ROOT / "ip"), simulate=False)
    return Rebuilt(model, int(figures["code"]), output_cap(folder, model_bench), cap_sigma)


def output_cap(folder, model_bench):
    """Output capacitance of one unit, from the unit run's held outputs"""
    deck = (Path(folder) / "model_unit.sp").read_text() if (Path(folder) / "model_unit.sp").is_file() else ""
    units = re.search(r"^Xcell\s.*\bunits=(\d+)", deck, re.M)
    if not units:
        raise cbpf.ModelError(f"{folder}: no unit deck with the cell's units")
    data = spice.read_wrdata(Path(folder) / "unit_gout.txt")
    _, cap = model_bench.fit_admittance(data["frequency"], data["gout"] / int(units.group(1)))
    return cap


def check_rebuilt(rebuilt, run):
    """The rebuilt model gives the noise and IM3 that its run printed"""
    model = rebuilt.model
    for name, value, tolerance in (("vn_in_uvrms", model.input_noise_rms() * 1e6, 0.01),
                                   ("im3_dbc", model.im3_dbc(), 0.01)):
        printed = figure(run, name)
        if abs(value - printed) > tolerance + 1e-9 + 1e-4 * abs(printed):
            raise WhatifError(f"model of {run.folder} gives {name} {value:.3f} against {printed:g} printed: "
                              "the netlists changed since the run")


# candidates

@dataclass(frozen=True)
class Candidate:
    """Unit count of G and gmx and the three node scales; the V-I cell has 2 G s1 units"""
    g_units: int
    gmx_units: int
    scale: tuple

    def cells(self):
        """The ladder's cells, every count whole"""
        cells = cbpf.ladder(g_units=self.g_units, gmx_units=self.gmx_units, input_units=2 * self.g_units,
                            scale=tuple(float(s) for s in self.scale))
        whole = []
        for cell in cells:
            units = round(cell.units)
            if abs(cell.units - units) > 1e-9 or units < 1:
                raise WhatifError(f"{self}: cell {cell.name} needs {cell.units:g} units")
            whole.append(replace(cell, units=units))
        return whole

    def units(self):
        """Unit count of each cell group (I and Q alike)"""
        return {cell.group: cell.units for cell in self.cells()}

    def unit_total(self, reference_g):
        """Units of every cell, counted in units of the reference G"""
        return sum(cell.units for cell in self.cells()) * reference_g / self.g_units

    def label(self):
        return f"G {self.g_units}, s " + ", ".join(str(s) for s in self.scale)


def divisors(number):
    return [d for d in range(1, number + 1) if number % d == 0]


def candidates(g_list, gmx_per_g, prototype=(1, 2, 1), span=SCALE_SPAN):
    """Every whole-unit ladder for the unit counts of G in g_list, node scales within 1/span to span.

    The cells between node 1 and 2 have G s1 / (s2 g1) and G s2 / (s1 g2) units,
    whose product G^2 / (g1 g2) fixes the pair, and so for 2 and 3. The V-I cell
    of 2 G s1 units then sets the level of all three nodes.
    """
    g1, g2, g3 = (Fraction(g) for g in prototype)
    found, scales = [], set()
    for g_units in sorted(g_list):
        g = Fraction(g_units)
        gmx = g * Fraction(gmx_per_g)
        pair12, pair23 = g * g / (g1 * g2), g * g / (g2 * g3)
        if any(x.denominator != 1 for x in (gmx, g / g1, g / g3, pair12, pair23)):
            raise WhatifError(f"G = {g_units} units leaves gmx ({gmx}), the terminations or the coupling "
                              "pairs without whole units")

        # the pairs between the nodes, then the input level
        for into1 in divisors(int(pair12)):
            for into3 in divisors(int(pair23)):
                for input_units in range(1, 2 * g_units * span + 1):
                    s1 = Fraction(input_units, 2 * g_units) * g1
                    s2 = s1 * g / (into1 * g1)
                    s3 = s2 * into3 * g3 / g
                    # a scale that a smaller G reaches keeps today's unit
                    if (s1, s2, s3) in scales or not all(Fraction(1, span) <= s <= span for s in (s1, s2, s3)):
                        continue
                    scales.add((s1, s2, s3))
                    found.append(Candidate(g_units, int(gmx), (s1, s2, s3)))
    return found


def design_point(cells):
    """The candidate that the netlists hold, or an error if they hold no whole-unit ladder"""
    units = {}
    for cell in cells:
        units.setdefault(cell.group, set()).add(cell.units)
    uneven = {group: sorted(values) for group, values in units.items() if len(values) != 1}
    if uneven:
        raise WhatifError(f"cells of one group differ in size: {uneven}")
    units = {group: values.pop() for group, values in units.items()}
    g, gmx = units["node1.termination"], units["node1.gmx"]
    s1 = Fraction(units["input"]) / (2 * Fraction(g))
    s2 = s1 * Fraction(g) / Fraction(units["node1.from2"])
    s3 = s2 * Fraction(units["node3.from2"]) / Fraction(g)
    point = Candidate(int(g), int(gmx), (s1, s2, s3))
    if point.units() != units:
        raise WhatifError(f"the netlists hold no ladder of whole units: {units}")
    return point


def candidate_model(rebuilt, candidate, reference_g):
    """The run's model with the candidate's cells, from a unit of reference_g / G of the run's.

    A unit scaled in width and current keeps its k3 and delay and scales its gm,
    gout, cin, output capacitance and noise current with its size. The output
    capacitance of the cells is in the run's node capacitors, so every node gets
    the difference that the candidate's cells make.
    """
    model, size = rebuilt.model, reference_g / candidate.g_units
    unit = model.unit
    unit = replace(unit, gm=unit.gm * size, gout=unit.gout * size, cin=unit.cin * size,
                   noise=unit.noise * size, sigma=unit.sigma / math.sqrt(size))
    cells = candidate.cells()

    # output capacitance of the cells on each node
    def load(cell_list, key, weight):
        return weight * sum(cell.units for cell in cell_list if cell.target == key)

    nodes = {key: replace(node, cap=node.cap + rebuilt.cout * (load(cells, key, size) - load(model.cells, key, 1)))
             for key, node in model.nodes.items()}
    return replace(model, cells=cells, unit=unit, nodes=nodes)


def gain_db(model):
    """Passband gain at 2 MHz of one model, as the model bench reads it"""
    return float(20 * np.log10(abs(model.output(F_CENTRE, cbpf.quadrature(+1))[0])))


def evaluate(model):
    """Gain at 2 MHz, IM3 and input noise of one model, as the model bench reads them"""
    return dict(gain_db=gain_db(model), im3_dbc=model.im3_dbc(), noise_uvrms=model.input_noise_rms() * 1e6)


def shares(model):
    """Each cell group's share of the noise (%) and its IM3 alone (dBc), as the model bench prints them"""
    noise = model.input_noise_rms()
    return {group: (100 * (model.input_noise_rms(group=group) / noise) ** 2, model.im3_dbc(groups=[group]))
            for group in model.groups()}


# the search

@dataclass(frozen=True)
class Verdict:
    candidate: Candidate
    predicted: dict
    reasons: tuple


def predict(figures, corrections, noise_factor):
    """Bench figures of one candidate from its model figures at a noise factor of 1.

    Every cell's noise power scales with the unit's, so the input noise scales
    with the root of the factor.
    """
    if not noise_factor > 0:
        raise WhatifError(f"noise factor {noise_factor} is not positive")
    noise = {place: corrections.noise(place, f["noise_uvrms"] * math.sqrt(noise_factor))
             for place, f in figures.items() if place[0] in NOISE_CORNERS}
    gains = [f["gain_db"] for place, f in figures.items() if place[0] == GAIN_CORNER]
    if not gains:
        raise WhatifError(f"no model run at {GAIN_CORNER}")
    for place in (COLD, HOT):
        if place not in figures:
            raise WhatifError(f"no model run at {place_name(place)}")
    return dict(noise=noise, noise_worst=max(noise.values()), noise_hot=noise[HOT],
                im3_cold=corrections.im3(COLD, figures[COLD]["im3_dbc"]),
                im3_hot=corrections.im3(HOT, figures[HOT]["im3_dbc"]),
                gain_worst=min(gains))


LIMIT_NAMES = {"noise_hot": "114 uVrms of noise at ss, 85 C", "noise": "120 uVrms of noise at tt and ss",
               "im3_hot": "-30 dBc of IM3 at ss, 85 C", "gain": "-4 dB of gain at tt"}


def judge(predicted):
    """The limits that a candidate's predicted bench figures break, as (key, text)"""
    reasons = []
    if predicted["noise_hot"] > NOISE_HOT_LIMIT:
        reasons.append(("noise_hot", f"noise {predicted['noise_hot']:.1f} uVrms at {place_name(HOT)}"))
    over = [place_name(p) for p, v in sorted(predicted["noise"].items()) if v > NOISE_LIMIT]
    if over:
        reasons.append(("noise", f"noise over {NOISE_LIMIT:g} uVrms at {', '.join(over)}"))
    if predicted["im3_hot"] > IM3_LIMIT:
        reasons.append(("im3_hot", f"IM3 {predicted['im3_hot']:.1f} dBc at {place_name(HOT)}"))
    if predicted["gain_worst"] < GAIN_MIN_DB:
        reasons.append(("gain", f"gain {predicted['gain_worst']:.2f} dB at {GAIN_CORNER}"))
    return tuple(reasons)


def search(figures, corrections, noise_factor, reference_g=6):
    """Verdicts of every candidate and the pick: least IM3 at ss, -40 C among those that break no limit.

    figures maps each candidate to its model figures by place. Ties go to the
    lower noise at ss, 85 C, then to fewer units.
    """
    verdicts = []
    for candidate, by_place in figures.items():
        predicted = predict(by_place, corrections, noise_factor)
        verdicts.append(Verdict(candidate, predicted, judge(predicted)))
    passing = [v for v in verdicts if not v.reasons]
    if not passing:
        return verdicts, None
    pick = min(passing, key=lambda v: (v.predicted["im3_cold"], v.predicted["noise_hot"],
                                       v.candidate.unit_total(reference_g)))
    return verdicts, pick


# the document

def fraction(value):
    return str(Fraction(value))


def units_line(candidate):
    units = candidate.units()
    return (f"{units['input']} | {units['node1.termination']} | {units['node1.from2']} | {units['node2.from1']} | "
            f"{units['node2.from3']} | {units['node3.from2']} | {units['node3.termination']} | "
            f"{units['node1.gmx']}")


NETLIST_PLACES = (
    ("input", "cbpf.spice Xvii, Xviq"),
    ("node1.termination", "pole1.spice XGI1, XGQ1"),
    ("node1.from2", "pole1.spice XGI2, XGQ2"),
    ("node1.gmx", "pole1.spice XGIX, XGQX"),
    ("node2.from1", "pole2.spice XGI1, XGQ1"),
    ("node2.from3", "pole2.spice XGI2, XGQ2"),
    ("node2.gmx", "pole2.spice XGIX, XGQX"),
    ("node3.from2", "pole3.spice XGI1, XGQ1"),
    ("node3.termination", "pole3.spice XGI2, XGQ2"),
    ("node3.gmx", "pole3.spice XGIX, XGQX"),
)


def write_doc(path, args_line, runs, corrections, today, reference_g, picks, figures, share_table, listed):
    places = sorted({p for f in figures.values() for p in f})
    noise_places = [p for p in places if p[0] in NOISE_CORNERS]
    lines = [f"<!-- generated by sizing/whatif.py (make whatif) from the runs "
             f"{' '.join(str(r.folder) for r in sorted(runs.values(), key=lambda r: str(r.folder)))}; "
             f"arguments {args_line} -->",
             "# Node scale and unit counts on the model", "",
             "The model of each run below is rebuilt from the block records of a model bench run of today's "
             "design, and every candidate replaces its cells. A candidate is a unit count G of the "
             "terminations, a gmx of G 16/6 units and three node scales s1, s2, s3. The cell into node k "
             "from node j has G s_k / (s_j g_k) units (g = 1, 2, 1) and the V-I cell has 2 G s1 units. "
             "Every count must be whole, because a gm instance repeats its unit with m. A G other than 6 "
             "needs a unit of 6/G of today's width and current at the same current density, so its Gm, gout, "
             "input capacitance and noise current scale by 6/G and its k3 stays. The model gives each node "
             "the output capacitance of the cells that the candidate adds or removes there.", "",
             "## Runs and corrections", "",
             "The model reads noise low and IM3 at the hot corner optimistic. Each bench figure below is "
             "predicted from the model by the ratio of the same runs, at the same corner and temperature "
             "and on the same netlists and trim code. Predicted noise is the model's noise divided by the "
             "model-to-bench ratio, and predicted IM3 is the model's IM3 less the model-to-bench offset.", "",
             "| corner | temperature (C) | code | model noise (uVrms) | noise bench (uVrms) | ratio | "
             "model IM3 (dBc) | im3 bench (dBc) | offset (dB) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for place in places:
        model = runs[("model", place)]
        noise, im3 = runs.get(("noise", place)), runs.get(("im3", place))
        lines.append(f"| {place[0]} | {place[1]:g} | {model.figures['code']:g} | "
                     f"{model.figures['vn_in_uvrms']:.2f} | "
                     f"{noise.figures['vn_in_uvrms']:.2f} | {corrections.noise_ratio[place]:.4f} | " if noise else
                     f"| {place[0]} | {place[1]:g} | {model.figures['code']:g} | "
                     f"{model.figures['vn_in_uvrms']:.2f} | not run | | ")
        lines[-1] += (f"{model.figures['im3_dbc']:.2f} | {im3.figures['im3_dbc']:.2f} | "
                      f"{corrections.im3_offset[place]:.2f} |" if im3 else
                      f"{model.figures['im3_dbc']:.2f} | not run | |")

    lines += ["", "## Limits", "",
              f"A candidate must be predicted at most {NOISE_HOT_LIMIT:g} uVrms of noise at ss, 85 C (5 % under "
              f"the specification's {NOISE_LIMIT:g}), at most {NOISE_LIMIT:g} uVrms at every temperature run at "
              f"tt and ss, at most {IM3_LIMIT:g} dBc of IM3 at ss, 85 C, and a passband gain at 2 MHz of "
              f"{GAIN_MIN_DB:g} dB or more at tt. Of those, the pick has the least IM3 at ss, -40 C. The "
              f"candidate set holds every node scale from 1/{SCALE_SPAN} to {SCALE_SPAN} with whole counts, "
              f"and a gain at 2 MHz at tt, 27 C within {GAIN_SPAN_DB:g} dB of today's. A unit noise factor "
              "scales the noise power of every unit, for a changed unit whose runs do not exist yet. The "
              "gain is the model's, which the model bench holds within 0.5 dB of the transistors. Noise is in "
              "uVrms, IM3 in dBc and gain in dB. The units column counts the cells of both paths in today's "
              "unit, and the supply current follows it roughly.", ""]

    for factor, (verdicts, pick) in picks.items():
        passing = sorted([v for v in verdicts if not v.reasons], key=lambda v: v.predicted["im3_cold"])
        lines += [f"## Unit noise factor {factor:g}", ""]
        if pick is None:
            lines += [f"No candidate of {len(verdicts)} meets every limit.", ""]
        else:
            lines += [f"{len(passing)} of {len(verdicts)} candidates meet every limit. The pick is "
                      f"{pick.candidate.label()} (gmx {pick.candidate.gmx_units} units), with a predicted IM3 of "
                      f"{pick.predicted['im3_cold']:.1f} dBc at ss, -40 C against {today_im3(picks, factor, today):.1f} "
                      f"dBc today. The table lists the passing candidates by IM3 at ss, -40 C, then today's "
                      "design.", ""]
            lines += alternative(passing, pick, reference_g)
        lines += ["| G | s1 | s2 | s3 | V-I | term 1 | 2 to 1 | 1 to 2 | 3 to 2 | 2 to 3 | term 3 | gmx | "
                  "units | noise ss 85 C | worst noise | IM3 ss -40 C | IM3 ss 85 C | worst gain tt | verdict |",
                  "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
        shown = passing[:listed] + [v for v in verdicts if v.candidate == today]
        for verdict in shown:
            c, p = verdict.candidate, verdict.predicted
            name = "pick" if verdict is pick else ("today, " if c == today else "") + \
                ("; ".join(text for _, text in verdict.reasons) or "meets")
            lines.append(f"| {c.g_units} | {fraction(c.scale[0])} | {fraction(c.scale[1])} | "
                         f"{fraction(c.scale[2])} | {units_line(c)} | {c.unit_total(reference_g):g} | "
                         f"{p['noise_hot']:.1f} | {p['noise_worst']:.1f} | {p['im3_cold']:.1f} | "
                         f"{p['im3_hot']:.1f} | {p['gain_worst']:.2f} | {name} |")
        rejected = {key: sum(1 for v in verdicts if key in dict(v.reasons)) for key in LIMIT_NAMES}
        lines += ["", f"Of the {len(verdicts)} candidates, " +
                  ", ".join(f"{count} break the limit of {LIMIT_NAMES[key]}" for key, count in rejected.items()) +
                  ".", ""]
        if pick is not None:
            lines += [f"The pick's predicted bench figures by place:", "",
                      "| corner | temperature (C) | noise (uVrms) | model IM3 (dBc) | predicted IM3 (dBc) | "
                      "gain at 2 MHz (dB) |", "|---|---:|---:|---:|---:|---:|"]
            for place in places:
                f = figures[pick.candidate][place]
                noise = pick.predicted["noise"].get(place)
                im3 = (f"{corrections.im3(place, f['im3_dbc']):.1f}" if place in corrections.im3_offset else "")
                lines.append(f"| {place[0]} | {place[1]:g} | {noise:.1f} | {f['im3_dbc']:.1f} | {im3} | "
                             f"{f['gain_db']:.2f} |" if noise is not None else
                             f"| {place[0]} | {place[1]:g} | | {f['im3_dbc']:.1f} | {im3} | {f['gain_db']:.2f} |")
            lines += ["", "Its unit counts in the netlists (I and Q instance of each):", "",
                      "| cell group | instances | today | pick |", "|---|---|---:|---:|"]
            now, new = today.units(), pick.candidate.units()
            for group, where in NETLIST_PLACES:
                lines.append(f"| {group} | {where} | {now[group]} | {new[group]} |")
            lines.append("")

    lines += ["## Shares of each cell group", "",
              "Each group's share of the input noise at ss, 85 C and its IM3 alone at ss, -40 C and ss, 85 C, "
              "as the model bench prints them (noise_*_pct and im3_*_dbc), on the model at a noise factor of 1. "
              "The noise factor scales every share alike.", ""]
    designs = list(share_table)
    header = " | ".join(f"noise {d} (%)" for d in designs) + " | " + \
        " | ".join(f"IM3 {d} ss -40 C (dBc) | IM3 {d} ss 85 C (dBc)" for d in designs)
    lines += [f"| cell group | {header} |", "|---|" + "---:|" * (3 * len(designs))]
    groups = sorted(share_table[designs[0]][HOT])
    for group in groups:
        noise = " | ".join(f"{share_table[d][HOT][group][0]:.2f}" for d in designs)
        im3 = " | ".join(f"{share_table[d][COLD][group][1]:.2f} | {share_table[d][HOT][group][1]:.2f}" for d in designs)
        lines.append(f"| {group} | {noise} | {im3} |")
    Path(path).write_text("\n".join(lines) + "\n")


def alternative(passing, pick, reference_g):
    """Sentences on the best candidate with today's unit, where the pick needs another"""
    if pick.candidate.g_units == reference_g:
        return []
    size = Fraction(reference_g, pick.candidate.g_units)
    lines = [f"The pick needs a unit of {size} of today's Gm, so every device of the gm cell at {size} of "
             "its width and current. The kit bins its models on width, so the Gm, noise and k3 of such a unit "
             "must be simulated before its counts go into the netlists, and pole1 must be drawn again."]
    same = [v for v in passing if v.candidate.g_units == reference_g]
    if same:
        best = same[0]
        lines.append(f"With today's unit the best is {best.candidate.label()}, with units "
                     f"{units_line(best.candidate).replace(' |', ',')} (in the order of the table's columns) "
                     f"and {best.predicted['im3_cold']:.1f} dBc at ss, -40 C.")
    else:
        lines.append("No candidate with today's unit meets every limit.")
    return [" ".join(lines), ""]


def today_im3(picks, factor, today):
    verdicts, _ = picks[factor]
    return next(v.predicted["im3_cold"] for v in verdicts if v.candidate == today)


# the command

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="folders that hold model, noise and im3 bench runs")
    parser.add_argument("--g-units", type=int, nargs="+", default=[6],
                        help="unit counts of G to try; 6 is today's unit")
    parser.add_argument("--noise-factor", type=float, nargs="+", default=[1.0],
                        help="noise power of the unit over today's")
    parser.add_argument("--listed", type=int, default=20, help="passing candidates listed in the document")
    parser.add_argument("--out", help="markdown document to write")
    args = parser.parse_args()
    start = time.time()

    runs = find_runs(args.runs)
    fixes = corrections(runs)
    for place, ratio in sorted(fixes.noise_ratio.items()):
        print(f"whatif: noise model over bench at {place_name(place)}: {ratio:.4f}", flush=True)
    for place, offset in sorted(fixes.im3_offset.items()):
        print(f"whatif: IM3 model minus bench at {place_name(place)}: {offset:+.2f} dB", flush=True)

    # the runs' models, checked against what the runs printed
    models = {}
    for (name, place), run in sorted(runs.items()):
        if name == "model":
            models[place] = model_from_run(run.folder)
            check_rebuilt(models[place], run)
            print(f"whatif: model of {place_name(place)} at code {models[place].code}, "
                  f"unit output capacitance {models[place].cout * 1e15:.2f} fF", flush=True)
    if TYPICAL not in models:
        raise WhatifError(f"no model run at {place_name(TYPICAL)}")

    # candidates within the gain bound at tt, 27 C
    today = design_point(cbpf.design_cells(ROOT / "ip"))
    reference_g = today.g_units
    gmx_per_g = Fraction(today.gmx_units, today.g_units)
    typical = models[TYPICAL]
    gain_today = gain_db(candidate_model(typical, today, reference_g))
    pool = candidates(args.g_units, gmx_per_g)
    if today not in pool:
        pool.append(today)
    near = []
    for candidate in pool:
        gain = gain_db(candidate_model(typical, candidate, reference_g))
        if abs(gain - gain_today) <= GAIN_SPAN_DB or candidate == today:
            near.append(candidate)
    print(f"whatif: {len(near)} of {len(pool)} candidates within {GAIN_SPAN_DB:g} dB of today's gain", flush=True)

    # model figures of every candidate at every place
    figures = {}
    for n, candidate in enumerate(near):
        figures[candidate] = {place: evaluate(candidate_model(rebuilt, candidate, reference_g))
                              for place, rebuilt in models.items()}
        if (n + 1) % 50 == 0:
            print(f"whatif: {n + 1} of {len(near)} candidates evaluated", flush=True)

    # the search at each noise factor
    picks = {}
    for factor in args.noise_factor:
        verdicts, pick = search(figures, fixes, factor, reference_g)
        picks[factor] = (verdicts, pick)
        if pick is None:
            print(f"whatif: noise factor {factor:g}: no candidate meets every limit", flush=True)
            continue
        p = pick.predicted
        print(f"whatif: noise factor {factor:g}: pick {pick.candidate.label()}, units {pick.candidate.units()}, "
              f"IM3 {p['im3_cold']:.2f} dBc at ss -40 C and {p['im3_hot']:.2f} at ss 85 C, noise "
              f"{p['noise_hot']:.1f} uVrms at ss 85 C (worst {p['noise_worst']:.1f}), gain {p['gain_worst']:.2f} dB",
              flush=True)

    # each group's share today and at the picks
    share_table = {"today": {place: shares(candidate_model(models[place], today, reference_g))
                             for place in (COLD, HOT)}}
    for factor, (_, pick) in picks.items():
        if pick is not None and pick.candidate != today:
            share_table[f"pick at {factor:g}"] = {place: shares(candidate_model(models[place], pick.candidate,
                                                                                reference_g))
                                                  for place in (COLD, HOT)}

    if args.out:
        args_line = f"--g-units {' '.join(map(str, args.g_units))} --noise-factor " + \
            " ".join(f"{f:g}" for f in args.noise_factor)
        write_doc(args.out, args_line, runs, fixes, today, reference_g, picks, figures, share_table, args.listed)
        print(f"whatif: wrote {args.out}", flush=True)
    print(f"whatif: {time.time() - start:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (cbpf.ModelError, spice.SpiceError, OSError, ValueError) as error:
        sys.exit(f"whatif: {error}")
