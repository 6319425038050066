"""Light netlist of a drawn cell from Magic's extraction, for the filter benches

Magic keeps every drawn MOS unit apart, and each kit MOS instance costs ngspice its
subcircuit expansion. The parallel units of one device (same model, w, l, gate, body
and drain/source pair in either order) become one instance with m and mult equal to
their count, as the schematic has them, and per-unit junction areas and perimeters
oriented to that instance, so that their totals are Magic's. Shorted dummies and
resistors with every terminal on one net are dropped. Resistor segments, MIM caps and
every wiring capacitance (summed per node pair) stay as extracted. Anything else in
the netlist is an error.

    python3 tools/lightnet.py build/light/magic/pole1.spice build/light/pole1.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RES = re.compile(r"sky130_fd_pr__res_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
JUNCTION = ("ad", "as", "pd", "ps")


class LightnetError(RuntimeError):
    """A netlist the writer cannot read as Magic's extraction"""


def logical_lines(text):
    """Lines with their '+' continuations joined, blank lines and comments left out"""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LightnetError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def split_instance(number, line):
    """Nodes, model and parameters of an X line: name, nodes, model, then key=value"""
    words = line.split()
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    nodes, params = words[1:first], {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value or key in params:
            raise LightnetError(f"line {number}: unparsed parameter {word!r} in {line!r}")
        params[key] = value
    if len(nodes) < 3:
        raise LightnetError(f"line {number}: unparsed instance {line!r}")
    return words[0], nodes[:-1], nodes[-1], params


def number_of(number, params, key):
    """A MOS parameter as a number"""
    try:
        return float(params[key])
    except (KeyError, ValueError) as error:
        raise LightnetError(f"line {number}: MOS needs a number for {key}") from error


def read(path):
    """The subckt line and the devices of Magic's netlist"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LightnetError(f"cannot read it: {error}") from error
    cell = {"subckt": None, "mos": {}, "res": [], "mim": [], "caps": {},
            "counts": {"mos": 0, "dummies": 0, "res": 0, "res_shorted": 0, "caps": 0}}
    ended = False
    for number, line in logical_lines(text):
        head = line.split()[0].lower()
        if ended:
            raise LightnetError(f"line {number}: text after .ends: {line!r}")
        if head == ".subckt":
            if cell["subckt"] is not None or len(line.split()) < 3:
                raise LightnetError(f"line {number}: unparsed .subckt line {line!r}")
            cell["subckt"] = line
        elif cell["subckt"] is None:
            raise LightnetError(f"line {number}: {line!r} before .subckt")
        elif head == ".ends":
            ended = True
        elif head.startswith("c"):
            read_capacitor(cell, number, line)
        elif head.startswith("x"):
            read_instance(cell, number, line)
        else:
            raise LightnetError(f"line {number}: unknown line {line!r}")
    if not ended:
        raise LightnetError("no complete .subckt ... .ends")
    return cell


def read_capacitor(cell, number, line):
    """A wiring capacitor, summed into its node pair"""
    words = line.split()
    try:
        value = float(words[3])
    except (IndexError, ValueError) as error:
        raise LightnetError(f"line {number}: unparsed capacitor {line!r}") from error
    if len(words) != 4:
        raise LightnetError(f"line {number}: unparsed capacitor {line!r}")
    pair = tuple(sorted(words[1:3]))
    name, total = cell["caps"].get(pair, (words[0], 0.0))
    cell["caps"][pair] = (name, total + value)
    cell["counts"]["caps"] += 1


def read_instance(cell, number, line):
    """A kit MOS unit (merged into its device), resistor segment or MIM cap"""
    name, nodes, model, params = split_instance(number, line)
    if MOS.match(model):
        if len(nodes) != 4 or set(params) != {"w", "l", *JUNCTION}:
            raise LightnetError(f"line {number}: MOS not as Magic writes it: {line!r}")
        cell["counts"]["mos"] += 1
        drain, gate, source, body = nodes
        if len(set(nodes)) == 1:
            cell["counts"]["dummies"] += 1
            return
        group = (model, number_of(number, params, "w"), number_of(number, params, "l"),
                 gate, body, frozenset((drain, source)))
        if group not in cell["mos"]:
            cell["mos"][group] = {"name": name, "drain": drain, "source": source,
                                "w": params["w"], "l": params["l"], "count": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        device = cell["mos"][group]
        device["count"] += 1
        junction = {key: number_of(number, params, key) for key in JUNCTION}
        if drain != device["drain"]:
            junction = {"ad": junction["as"], "as": junction["ad"],
                        "pd": junction["ps"], "ps": junction["pd"]}
        for key in JUNCTION:
            device[key] += junction[key]
    elif RES.match(model):
        if len(nodes) != 3:
            raise LightnetError(f"line {number}: resistor needs three terminals: {line!r}")
        cell["counts"]["res"] += 1
        if len(set(nodes)) == 1:
            cell["counts"]["res_shorted"] += 1
        else:
            cell["res"].append(line)
    elif MIM.match(model):
        if len(nodes) != 2:
            raise LightnetError(f"line {number}: MIM needs two terminals: {line!r}")
        cell["mim"].append(line)
    else:
        raise LightnetError(f"line {number}: unknown device {model!r}")


def write(cell, source, path):
    """The light netlist; returns its counts in words"""
    counts = cell["counts"]
    summary = (f"{counts['mos']} MOS units as {len(cell['mos'])} instances "
               f"({counts['dummies']} shorted dummies dropped), "
               f"{len(cell['res'])} of {counts['res']} resistor segments "
               f"({counts['res_shorted']} shorted dropped), {len(cell['mim'])} MIM, "
               f"{counts['caps']} wiring capacitors on {len(cell['caps'])} node pairs")
    lines = [f"* generated by tools/lightnet.py from {source} (Magic's extraction)",
             f"* {summary}", cell["subckt"]]
    for (model, _, _, gate, body, _), device in cell["mos"].items():
        count = device["count"]
        junction = " ".join(f"{key}={device[key] / count:.6g}" for key in JUNCTION)
        lines.append(f"{device['name']} {device['drain']} {gate} {device['source']} {body} "
                     f"{model} w={device['w']} l={device['l']} m={count} mult={count} "
                     f"{junction}")
    lines += cell["res"] + cell["mim"]
    for (a, b), (name, value) in cell["caps"].items():
        lines.append(f"{name} {a} {b} {value:.6g}")
    lines.append(f".ends {cell['subckt'].split()[1]}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return summary


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 tools/lightnet.py EXTRACTED.spice OUT.spice")
    try:
        summary = write(read(argv[1]), argv[1], argv[2])
    except LightnetError as error:
        sys.exit(f"lightnet: {argv[1]}: {error}")
    print(f"lightnet: {argv[2]}: {summary}")


if __name__ == "__main__":
    main(sys.argv)
