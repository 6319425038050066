#!/usr/bin/env python3
"""Operating-point table of the whole filter: every MOS's Vds - Vdsat, worst first.

The bench instantiates cbpf (ip/cbpf.spice, with every ip/*.spice block file) at
the corner's supply, en high, tm low, trim pins at the code through 1 kOhm, the
four inputs at vcm through 1 kOhm and the outputs loaded with 1 pF. A first
ngspice pass lists the flattened devices ('listing e'), a second solves the
operating point and prints each device's vds, vgs, vth, vdsat and id. An
operating point that needed gmin or source stepping, or a transient op, is a
failure. Writes doc/optable_<corner>_code<code>.md and prints the worst ten.
"""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.kit import CORNERS, header  # noqa: E402
from tools.spice import FATAL, SpiceError  # noqa: E402

sys.path.insert(0, str(ROOT / "sizing"))
from gmcode import op_notes  # noqa: E402

PARAMS = ("vds", "vgs", "vth", "vdsat", "id")
MOS = re.compile(r"^sky130_fd_pr__(nfet|pfet)_01v8(_lvt)?$")
# a device under this current with its gate below threshold is off
OFF_AMPS = 10e-9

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
    process, temp, vdd, res = CORNERS[corner]
    blocks = "\n".join(f".include {path}" for path in sorted((ROOT / "ip").glob("*.spice")))
    trims = "\n".join(f"Vtrim{k} trim{k}_pin 0 {((code >> k) & 1) * vdd:g}\n"
                      f"Rtrim{k} trim{k}_pin trim{k} 1k" for k in range(4))
    inputs = "\n".join(f"Rin{p} incm in{p} 1k" for p in ("ip", "in", "qp", "qn"))
    loads = "\n".join(f"Cout{p} out{p} 0 1p" for p in ("ip", "in", "qp", "qn"))
    return f"""* optable: cbpf at {corner}, code {code}
{header(process, res)}
.temp {temp}
.option reltol=1e-4
{blocks}
Vdd vdd 0 {vdd:g}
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
.endc
.end
"""


def ngspice(deck, name, workdir):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                          text=True, timeout=900)
    text = done.stdout + done.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"{name}: ngspice failed (exit {done.returncode}): " + "; ".join(bad[:5]))
    return text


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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--code", default=15, type=int, choices=range(16), metavar="0..15")
    parser.add_argument("--strict", action="store_true",
                        help="fail on any fallback, even a gmin or source stepping that completed")
    args = parser.parse_args()
    corner, code = args.corner, args.code
    subckts = {}
    for path in sorted((ROOT / "ip").glob("*.spice")):
        try:
            subckts.update(parse_subckts(path.read_text()))
        except ValueError as error:
            sys.exit(f"optable: {path.name}: {error}")
    with tempfile.TemporaryDirectory() as workdir:
        try:
            print(f"optable: listing the devices of cbpf at {corner}, code {code}", flush=True)
            # batch ngspice wants an analysis in every run
            listing_text = ngspice(bench(corner, code, "listing e\nop"), "listing", workdir)
            listing = parse_listing(listing_text)
            names = [d[0] for d in listing]
            if not names:
                raise SpiceError("the listing holds no MOS device")
            described = {name: describe(name, subckts) for name in names}
            control = ["op"]
            control += [f"print @{name}[{p}]" for name in names for p in PARAMS]
            control += ["let idd = -i(Vdd)", "print idd"]
            control += [f"print v({node})" for node in
                        ("vcm", "xdut.xcore.vbt", "xdut.xcore.vbc", "xdut.xcore.vbf")]
            print(f"optable: operating point of {len(names)} devices", flush=True)
            text = ngspice(bench(corner, code, "\n".join(control)), "op", workdir)
            for note in op_notes(listing_text)[0] + op_notes(text)[0]:
                print(f"optable: ngspice: {note}", flush=True)
            notes, stands = op_notes(text)
            if not stands or (notes and args.strict):
                raise SpiceError("the operating point failed: " + "; ".join(notes[:6]))
            values = parse_values(text, names)
            nodes = {}
            for key, pattern in (("idd", r"idd"), ("vcm", r"v\(vcm\)"),
                                 ("vbt", r"v\(xdut\.xcore\.vbt\)"), ("vbc", r"v\(xdut\.xcore\.vbc\)"),
                                 ("vbf", r"v\(xdut\.xcore\.vbf\)")):
                match = re.search(rf"^{pattern}\s*=\s*(\S+)\s*$", text, re.M)
                if not match:
                    raise SpiceError(f"no value printed for {key}")
                nodes[key] = float(match.group(1))
        except SpiceError as error:
            sys.exit(f"optable: {error}")
    _, _, vdd, _ = CORNERS[corner]
    if not (0.5 < nodes["vcm"] < vdd - 0.3 and nodes["idd"] > 100e-6):
        sys.exit(f"optable: the bias is not running (vcm {nodes['vcm']:.3f} V, "
                 f"supply {nodes['idd'] * 1e6:.1f} uA)")
    devices = [dict(described[name], **classify(values[name])) for name in names]
    lines, meant, flagged = report(devices, nodes, notes, corner, code)
    out = ROOT / "doc" / f"optable_{corner}_code{code}.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"optable: {len(devices)} devices, {len(flagged)} flagged in triode; worst ten:")
    print("\n".join(HEAD + [row(d) for d in meant[:10]]))
    print(f"optable: wrote doc/{out.name}")


if __name__ == "__main__":
    main()
