#!/usr/bin/env python3
"""Operating-point table of the whole filter: every MOS's Vds - Vdsat, worst first.

The bench instantiates cbpf (ip/cbpf.spice, with every ip/*.spice block file) at
the corner's supply, en high, tm low, trim pins at the code through 1 kOhm, the
four inputs at vcm through 1 kOhm and the outputs loaded with 1 pF. A first
ngspice pass lists the flattened devices ('listing e'), a second solves the
operating point and prints each device's vds, vgs, vth, vdsat and id. An
operating point that fell back to a transient op is a failure. Writes
doc/optable_<corner>_code<code>.md and prints the worst ten.

With --samples N the same operating point is solved on the kit's mismatch
models with seeds 1 to N, at each corner and code given, and
doc/optable_mismatch.md lists each gm cell's load current over half its tail
current and each device's worst margin over the samples.

The code "searched" takes, for the run without mismatch and for each sample,
the code of the project's own trim search (tools/filterbench.py) at 27 C and
1.8 V on the corner's models and that sample's draw, and holds it at the
corner, as the performance benches do.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import filterbench as fb, measure  # noqa: E402
from tools.kit import CORNERS  # noqa: E402
from tools.spice import Session, SpiceError  # noqa: E402

# netlist folder and output file, changed by --ip and --out
IP = ROOT / "ip"
OUT = None

PARAMS = ("vds", "vgs", "vth", "vdsat", "id")
MOS = re.compile(r"^sky130_fd_pr__(nfet|pfet)_01v8(_lvt)?$")
# a device under this current with its gate below threshold is off
OFF_AMPS = 10e-9
# the --code word for each run's own searched code
SEARCHED = "searched"

# Devices that sit in triode, or switch, by intent: (subckt, local name pattern, reason)
INTENDED = [
    ("bias", r"xmen\d[np]|xmt\d\d[np]", "enable and trim pin inverter, output at a rail"),
    ("bias", r"xm[cf][do]t[np]", "trim transmission gate"),
    ("bias", r"xm[cf][do]of", "trim pull-off switch"),
    ("bias", r"xmoff_\w+", "hold-off switch while en is low"),
    ("bias", r"xmse", "start-up supply switch, on while en is high"),
    ("bias", r"xmsk|xmsu|xmsd", "start-up kick circuit, idle once the core runs"),
    ("xbar", r"xm[np][12]", "tm inverter, output at a rail"),
    ("xbar", r"xm[np][3-6]", "crossbar switch"),
    ("pole[123]_cm", r"xr", "tail-copy cascode; the netlist notes it sits in triode at code 15 when hot"),
]
# Devices that a trim code switches out: off at some codes by intent
SWITCHED_OUT = [("bias", r"xm(cds|cos|fds|fots|focs)", "mirror unit switched out at this code")]


def code_arg(text):
    """A trim code 0..15, or the word for each run's own searched code"""
    word = text.strip().lower()
    if word == SEARCHED:
        return SEARCHED
    if not word.isdigit() or not 0 <= int(word) <= 15:
        raise argparse.ArgumentTypeError(f"{text!r} is neither a trim code 0..15 nor {SEARCHED!r}")
    return int(word)


# netlist reading

def logical_lines(text):
    """Lines of a SPICE file with continuations joined; all but comments in lower
    case; blank lines kept (they end a comment group)"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and lines[-1] and not lines[-1].startswith("*"):
            lines[-1] += " " + line[1:].strip().lower()
        else:
            lines.append(line if line.startswith("*") else line.lower())
    return lines


def parse_subckts(text):
    """Subcircuits of a netlist: name -> {instance name: (child subckt or model, label)}.

    The label is the first line of the last comment group above the instance.
    """
    subckts = {}
    current = None
    label = ""
    in_comment = False
    for line in logical_lines(text):
        starts_group = line.startswith("*") and not in_comment
        in_comment = line.startswith("*")
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} in {current}")
            if len(words) < 2:
                raise ValueError("a .subckt line without a name")
            current, label = words[1], ""
            subckts[current] = {}
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subckt")
            current = None
        elif line.startswith("*"):
            if starts_group:
                label = line.lstrip("* ").strip()
        elif current is not None and words[0].startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if not positional:
                raise ValueError(f"instance without a subckt: {line}")
            subckts[current][words[0]] = (positional[-1], label)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return subckts


def parse_listing(text):
    """MOS devices of an expanded listing: [(ngspice name, drain, gate, source, body)]"""
    devices = []
    for line in text.splitlines():
        match = re.match(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
        if match:
            devices.append(match.groups())
    return devices


def parse_values(text, names):
    """@m.name[param] = value lines of an ngspice log for the given devices and PARAMS"""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^@(m\.\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", line.strip())
        if not match:
            continue
        name, param, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise SpiceError(f"unparsed value line: {line.strip()!r}") from error
        if number != number or abs(number) == float("inf"):
            raise SpiceError(f"value is not a number: {line.strip()!r}")
        values.setdefault(name, {})[param] = number
    missing = [f"{n}[{p}]" for n in names for p in PARAMS if p not in values.get(n, {})]
    if missing:
        raise SpiceError(f"no value for {len(missing)} device parameters, e.g. {missing[0]}")
    return values


# the bench

def bench(corner, code, control):
    _, _, vdd, _ = CORNERS[corner]
    trims = "\n".join(f"Vtrim{k} trim{k}_pin 0 {((code >> k) & 1) * vdd:g}\n"
                      f"Rtrim{k} trim{k}_pin trim{k} 1k" for k in range(4))
    inputs = "\n".join(f"Rin{p} incm in{p} 1k" for p in ("ip", "in", "qp", "qn"))
    loads = "\n".join(f"Cout{p} out{p} 0 1p" for p in ("ip", "in", "qp", "qn"))
    return f"""Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
Vtm tm 0 0
{trims}
* inputs at vcm through 1 kOhm, outputs loaded with 1 pF
Ecm incm 0 vcm 0 1
{inputs}
{loads}
Xdut inip inin inqp inqn outip outin outqp outqn vcm en tm trim0 trim1 trim2 trim3 vdd 0 cbpf
.control
set num_threads=1
{control}
.endc"""


def kit_session(corner, name, seed=None):
    """A kit session in build/optable/NAME; a seed turns the mismatch models on"""
    process, temp, vdd, res = CORNERS[corner]
    base = ROOT / "build" / "optable" if IP == ROOT / "ip" else IP.parent / "optable"
    folder = base / (name + (f"_seed{seed}" if seed else ""))
    session = Session.from_kit(folder, corner, process, temp, vdd, res, mismatch=seed is not None,
                               seed=seed or 1)
    # another netlist folder replaces the ip/ blocks
    if IP != ROOT / "ip":
        session.includes = sorted(IP.glob("*.spice"))
        if not session.includes:
            raise SpiceError(f"no netlist in {IP}")
    return session


def session_for(corner, code, seed=None):
    """The session of the operating point at a held code"""
    return kit_session(corner, f"{corner}_code{code}", seed)


def searched_code(corner, seed=None):
    """The code of the trim search at 27 C, 1.8 V on the corner's models and the seed's draw"""
    session = kit_session(corner, f"{corner}_search", seed)
    print(f"optable: {corner}, trim search" + (f", mismatch seed {seed}" if seed else ""), flush=True)
    try:
        code, _ = fb.trim_search(session, label="search")
    except measure.MeasureError as error:
        raise SpiceError(f"{corner}, seed {seed}: {error}") from None
    return code


def device_names(corner, code, subckts):
    """Flattened MOS devices of cbpf, described"""
    session = session_for(corner, code)
    print(f"optable: listing the devices of cbpf at {corner}, code {code}", flush=True)
    # batch ngspice wants an analysis in every run
    session.run("listing", bench(corner, code, "listing e\nop"))
    names = [d[0] for d in parse_listing(session.text)]
    if not names:
        raise SpiceError("the listing holds no MOS device")
    return names, {name: describe(name, subckts) for name in names}


def operating_point(session, corner, code, names, strict=False):
    """Values of every device and the bias nodes; the op must stand"""
    control = ["op"]
    control += [f"print @{name}[{p}]" for name in names for p in PARAMS]
    control += ["let idd = -i(Vdd)", "print idd"]
    control += [f"print v({node})" for node in
                ("vcm", "xdut.xcore.vbt", "xdut.xcore.vbc", "xdut.xcore.vbf")]
    session.run("op", bench(corner, code, "\n".join(control)), op_must_stand=True)
    text = session.text
    for note in session.notes:
        print(f"optable: ngspice: {note}", flush=True)
    if session.notes and strict:
        raise SpiceError("the operating point needed a fallback: " + "; ".join(session.notes[:6]))
    values = parse_values(text, names)
    nodes = {}
    for key, pattern in (("idd", r"idd"), ("vcm", r"v\(vcm\)"),
                         ("vbt", r"v\(xdut\.xcore\.vbt\)"), ("vbc", r"v\(xdut\.xcore\.vbc\)"),
                         ("vbf", r"v\(xdut\.xcore\.vbf\)")):
        match = re.search(rf"^{pattern}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise SpiceError(f"no value printed for {key}")
        nodes[key] = float(match.group(1))
    _, _, vdd, _ = CORNERS[corner]
    # a vcm near the rail still runs the bias (ff, 85 C, 1.7 V, code 15 puts it 0.26 V under)
    if not (0.5 < nodes["vcm"] < vdd - 0.1 and nodes["idd"] > 100e-6):
        raise SpiceError(f"the bias is not running (vcm {nodes['vcm']:.3f} V, "
                         f"supply {nodes['idd'] * 1e6:.1f} uA)")
    return values, nodes, list(session.notes)


def describe(name, subckts):
    """Hierarchical name, parent subckt, label and intent of one flattened device"""
    parts = name.split(".")[1:]          # drop the leading 'm'
    if parts[0] != "xdut" or not MOS.match(parts[-1][1:]):
        raise SpiceError(f"unexpected device name {name}")
    path = parts[1:-1]
    parent = "cbpf"
    for inst in path[:-1]:
        child = subckts.get(parent, {}).get(inst)
        if child is None:
            raise SpiceError(f"{name}: no instance {inst} in subckt {parent}")
        parent = child[0]
    entry = subckts.get(parent, {}).get(path[-1])
    if entry is None:
        raise SpiceError(f"{name}: no device {path[-1]} in subckt {parent}")
    def why(table):
        return next((reason for cell, pattern, reason in table
                     if re.fullmatch(cell, parent) and re.fullmatch(pattern, path[-1])), "")
    return {"path": ".".join(path), "cell": parent, "label": entry[1], "model": entry[0],
            "intent": why(INTENDED), "off_intent": why(SWITCHED_OUT)}


def classify(values):
    """Margin (|Vds| - Vdsat), overdrive and region of one device's ngspice values"""
    vds, vgs, vth, vdsat, drain = (values[p] for p in PARAMS)
    # BSIM4 reports type-corrected values: positive vds, vgs on a normally biased PMOS too
    margin = abs(vds) - vdsat
    vov = vgs - vth
    if abs(drain) < OFF_AMPS and vov < 0:
        region = "off"
    else:
        region = "triode" if margin < 0 else "sat"
    if vds < -1e-3:
        region += " (reversed)"
    return {"vds": abs(vds), "vdsat": vdsat, "margin": margin, "vov": vov, "id": abs(drain),
            "region": region}


def row(d):
    return (f"| {d['path']} | {d['cell']} | {d['vds']:.3f} | {d['vdsat']:.3f} | "
            f"{d['margin'] * 1e3:+.0f} | {d['vov'] * 1e3:+.0f} | {d['id'] * 1e6:.3f} | {d['region']} |")


HEAD = ["| device | cell | Vds V | Vdsat V | Vds-Vdsat mV | Vgs-Vth mV | Id uA | region |",
        "|---|---|---:|---:|---:|---:|---:|---|"]


def report(devices, nodes, notes, corner, code):
    process, temp, vdd, res = CORNERS[corner]
    meant = sorted((d for d in devices if not d["intent"] and not d["region"].startswith("off")),
                   key=lambda d: d["margin"])
    flagged = [d for d in meant if d["region"].startswith("triode")]
    intended = sorted((d for d in devices if d["intent"] and not d["region"].startswith("off")),
                      key=lambda d: d["margin"])
    off = sorted((d for d in devices if d["region"].startswith("off")), key=lambda d: d["path"])
    lines = ["<!-- generated by sizing/optable.py; do not edit -->",
             f"# Operating points of cbpf at {corner}, trim code {code}",
             "",
             f"{process} models, {temp} C, vdd {vdd:g} V, resistors and MIM {res}; en high, tm low, "
             f"trim pins at code {code} through 1 kOhm, inputs at vcm through 1 kOhm, outputs "
             "loaded with 1 pF. Values from ngspice's BSIM4 operating point of each flattened "
             "device (PMOS type-corrected); margin = |Vds| - Vdsat, Id summed over m. Off = under "
             f"{OFF_AMPS * 1e9:g} nA with the gate below threshold.",
             "",
             f"Supply current {nodes['idd'] * 1e6:.1f} uA; vcm {nodes['vcm']:.3f} V, "
             f"vbt {nodes['vbt']:.3f} V, vbc {nodes['vbc']:.3f} V, vbf {nodes['vbf']:.3f} V.",
             "",
             "Operating point: " + ("found by ngspice's fallback (" + "; ".join(notes) + ")."
                                    if notes else "found by Newton directly."),
             "",
             f"## Flagged: in triode but meant to be saturated ({len(flagged)})", ""]
    lines += ([HEAD[0] + " netlist note |", HEAD[1] + "---|"]
              + [row(d) + f" {d['label']} |" for d in flagged]) if flagged else ["None."]
    lines += ["", f"## Devices meant to be saturated, worst margin first ({len(meant)})", ""]
    lines += HEAD + [row(d) for d in meant]
    lines += ["", f"## In triode or switching by intent ({len(intended)})", "",
              HEAD[0] + " reason |", HEAD[1] + "---|"]
    lines += [row(d) + f" {d['intent']} |" for d in intended]
    lines += ["", f"## Off ({len(off)})", "",
              "| device | cell | Vgs-Vth mV | Id nA | intent |", "|---|---|---:|---:|---|"]
    lines += [f"| {d['path']} | {d['cell']} | {d['vov'] * 1e3:+.0f} | {d['id'] * 1e9:.3f} | "
              f"{d['intent'] or d['off_intent'] or '-'} |" for d in off]
    return lines, meant, flagged


def cell_units(subckts_text):
    """units= of every gm instance: {(parent subckt, instance): units}"""
    units = {}
    parent = None
    for line in logical_lines(subckts_text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            parent = words[1]
        elif words[0] == ".ends":
            parent = None
        elif parent and words[0].startswith("x") and "gm" in words:
            match = re.search(r"\bunits=(\d+)", line)
            units[(parent, words[0])] = int(match.group(1)) if match else 6
    return units


def load_ratios(values, devices):
    """Each gm cell's two load currents over half its tail current: {cell path: [outp side, outn side]}"""
    cells = {}
    for name, d in devices.items():
        if d["cell"] == "gm":
            cell, local = d["path"].rsplit(".", 1)
            cells.setdefault(cell, {})[local] = abs(values[name]["id"])
    ratios = {}
    for cell, ids in cells.items():
        missing = [k for k in ("xm5", "xm6", "xm7", "xm8") if k not in ids]
        if missing:
            raise SpiceError(f"gm cell {cell} has no device {', '.join(missing)}")
        half = (ids["xm5"] + ids["xm6"]) / 2
        if half <= 0:
            raise SpiceError(f"gm cell {cell} carries no tail current")
        ratios[cell] = [ids["xm7"] / half, ids["xm8"] / half]
    return ratios


def ratio_extremes(sampled, cell):
    """Least and greatest load ratio of a cell over the samples: ((ratio, seed), (ratio, seed))"""
    pairs = [(ratio, seed) for seed, ratios in sampled for ratio in ratios[cell]]
    if not pairs:
        raise SpiceError(f"no sample holds gm cell {cell}")
    return min(pairs), max(pairs)


def worst_point(runs, name):
    """The sample in which a device has its least margin: (classified point, seed)"""
    if not runs or any(name not in values for _, values in runs):
        raise SpiceError(f"a sample has no values for device {name}")
    points = [(classify(values[name]), seed) for seed, values in runs]
    return min(points, key=lambda item: item[0]["margin"])


def codes_line(code, nominal_code, runs):
    """The codes of a mismatch table: one given code, or each run's own searched code"""
    if code != SEARCHED:
        return f"Code {code} in every run."
    if any(len(run) < 4 or not isinstance(run[3], int) for run in runs) or not isinstance(nominal_code, int):
        raise SpiceError("a searched table needs each sample's code")
    return (f"Each run holds its own searched code (27 C, 1.8 V, same draw): {nominal_code} without "
            "mismatch; " + ", ".join(f"{run[3]} (sample {run[0]})" for run in runs) + ".")


def mismatch_report(results, samples):
    """Markdown of the mismatch runs; results = [(corner, code, nominal, [(seed, values, nodes, code)],
    devices, units)], nominal = (values, nodes, code)"""
    lines = ["<!-- generated by sizing/optable.py --samples; do not edit -->",
             "# Load currents and margins of cbpf under mismatch",
             "",
             f"The operating point of the whole filter (the bench of sizing/optable.py) is solved on "
             f"the kit's mismatch models with seeds 1 to {samples}, and once without mismatch. The "
             "load ratio of a gm cell is the current of each of its two PMOS loads over half its tail "
             "current, so 1.000 means that the cell's own tail feeds its loads exactly; the outputs "
             "take the difference from the other cells on the node. Margin = |Vds| - Vdsat; a "
             "device in triode by intent (switches, inverters) is left out, as in the single table.",
             ""]
    for corner, code, nominal, runs, devices, units in results:
        process, temp, vdd, res = CORNERS[corner]
        nominal_ratios = load_ratios(nominal[0], devices)
        sampled = [(seed, load_ratios(values, devices)) for seed, values, *_ in runs]
        codes = {run[0]: run[3] for run in runs}
        lines += [f"## {corner}: {process} models, {temp} C, {vdd:g} V, resistors and MIM {res}, code {code}",
                  "",
                  codes_line(code, nominal[2], runs),
                  "",
                  "Supply current " + ", ".join(f"{run[2]['idd'] * 1e6:.1f}" for run in runs)
                  + f" uA over the samples ({nominal[1]['idd'] * 1e6:.1f} uA without mismatch); "
                  "vcm " + ", ".join(f"{run[2]['vcm']:.3f}" for run in runs)
                  + f" V ({nominal[1]['vcm']:.3f} V).",
                  "",
                  "| gm cell | units | ratio, no mismatch | least ratio | sample | greatest ratio | sample |",
                  "|---|---:|---:|---:|---:|---:|---:|"]
        for cell in sorted(nominal_ratios):
            low, high = ratio_extremes(sampled, cell)
            lines.append(f"| {cell} | {units.get(cell, '')} | {min(nominal_ratios[cell]):.3f} | "
                         f"{low[0]:.3f} | {low[1]} | {high[0]:.3f} | {high[1]} |")
        worst = []
        for name, d in devices.items():
            if d["intent"]:
                continue
            if all(classify(run[1][name])["region"].startswith("off") for run in runs):
                continue
            point, seed = worst_point([(run[0], run[1]) for run in runs], name)
            worst.append((point["margin"], d, point, seed, classify(nominal[0][name])["margin"]))
        worst.sort(key=lambda item: item[0])
        triode = [item for item in worst if item[2]["region"].startswith("triode")]
        lines += ["", f"Devices meant to be saturated that reach triode in a sample: {len(triode)}."
                  + ("" if not triode else " " + ", ".join(f"{d['path']} (sample {seed})"
                                                            for _, d, _, seed, _ in triode) + "."),
                  "",
                  "| device | cell | worst margin mV | sample | code | Vds V | Vdsat V | Id uA | no mismatch mV |",
                  "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
        lines += [f"| {d['path']} | {d['cell']} | {margin * 1e3:+.0f} | {seed} | {codes[seed]} | {point['vds']:.3f} | "
                  f"{point['vdsat']:.3f} | {point['id'] * 1e6:.3f} | {plain * 1e3:+.0f} |"
                  for margin, d, point, seed, plain in worst]
        lines.append("")
    return lines


def subckts_of_ip():
    subckts, text = {}, ""
    for path in sorted(IP.glob("*.spice")):
        try:
            subckts.update(parse_subckts(path.read_text()))
        except ValueError as error:
            raise SpiceError(f"{path.name}: {error}") from None
        text += path.read_text() + "\n"
    return subckts, text


def single(corner, code, strict):
    """The table of one corner and code, without mismatch"""
    subckts, _ = subckts_of_ip()
    if code == SEARCHED:
        code = searched_code(corner)
    names, described = device_names(corner, code, subckts)
    print(f"optable: operating point of {len(names)} devices", flush=True)
    values, nodes, notes = operating_point(session_for(corner, code), corner, code, names, strict)
    devices = [dict(described[name], **classify(values[name])) for name in names]
    lines, meant, flagged = report(devices, nodes, notes, corner, code)
    out = OUT or ROOT / "doc" / f"optable_{corner}_code{code}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"optable: {len(devices)} devices, {len(flagged)} flagged in triode; worst ten:")
    print("\n".join(HEAD + [row(d) for d in meant[:10]]))
    print(f"optable: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


def sampled(points, samples, strict):
    """Load ratios and worst margins under mismatch at each (corner, code)"""
    subckts, text = subckts_of_ip()
    units_by_instance = cell_units(text)
    results = []
    for corner, code in points:
        nominal_code = searched_code(corner) if code == SEARCHED else code
        names, described = device_names(corner, nominal_code, subckts)
        units = {}
        for d in described.values():
            if d["cell"] == "gm":
                cell = d["path"].rsplit(".", 1)[0]
                parent = "cbpf_core" if cell.count(".") == 1 else cell.split(".")[1][1:]
                units[cell] = units_by_instance.get((parent, cell.rsplit(".", 1)[1]), "")
        print(f"optable: {corner}, code {nominal_code}, without mismatch", flush=True)
        values, nodes, _ = operating_point(session_for(corner, nominal_code), corner, nominal_code, names,
                                           strict)
        runs = []
        for seed in range(1, samples + 1):
            own = searched_code(corner, seed) if code == SEARCHED else code
            print(f"optable: {corner}, code {own}, mismatch seed {seed}", flush=True)
            runs.append((seed, *operating_point(session_for(corner, own, seed), corner, own, names,
                                                strict)[:2], own))
        results.append((corner, code, (values, nodes, nominal_code), runs, described, units))
    lines = mismatch_report(results, samples)
    out = OUT or ROOT / "doc" / "optable_mismatch.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if line.startswith(("| xcore", "Each run", "Code", "Devices meant", "## "))
                    and "| gm |" not in line))
    print(f"optable: wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["ss"], choices=sorted(CORNERS))
    parser.add_argument("--code", nargs="+", default=[15], type=code_arg, metavar="0..15|searched",
                        help="trim code at each corner, or 'searched' for each run's own searched code")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch seeds 1..N at each corner and code, into doc/optable_mismatch.md")
    parser.add_argument("--strict", action="store_true",
                        help="fail on any fallback, even a gmin or source stepping that completed")
    parser.add_argument("--ip", type=Path, default=ROOT / "ip",
                        help="folder of the block netlists (default ip/)")
    parser.add_argument("--out", type=Path,
                        help="output file (default doc/optable_<corner>_code<code>.md or doc/optable_mismatch.md)")
    args = parser.parse_args()
    global IP, OUT
    IP = args.ip.resolve()
    OUT = args.out.resolve() if args.out else None
    if OUT and not args.samples and len(args.corner) > 1:
        sys.exit("optable: --out takes one corner and code, or --samples")
    if len(args.corner) != len(args.code):
        sys.exit("optable: give one --code for each --corner")
    points = list(zip(args.corner, args.code))
    try:
        if args.samples:
            sampled(points, args.samples, args.strict)
        else:
            for corner, code in points:
                single(corner, code, args.strict)
    except SpiceError as error:
        sys.exit(f"optable: {error}")


if __name__ == "__main__":
    main()
