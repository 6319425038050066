"""Running ngspice decks and reading what they write"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from tools import kit

ROOT = Path(__file__).resolve().parent.parent

# lines of an ngspice log that void a run
FATAL = re.compile(
    r"(^\s*error\b|\berror:|fatal|singular matrix|timestep too small|"
    r"no such vector|simulation\(s\) aborted|could not find a valid modelname|"
    r"unknown subckt|measure.*failed|doAnalyses: )",
    re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed something unusable"""


def parse_figures(text):
    """The 'name = number' lines of a log, as floats; a garbled number is an error"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise SpiceError(f"unparsed figure line: {line.strip()!r}") from error
        if not np.isfinite(figures[name]):
            raise SpiceError(f"figure is not a number: {line.strip()!r}")
    return figures


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"data file {path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"data file {path} has a garbled line") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpiceError(f"data file {path}: {len(names)} names against {data.shape} values")
    columns = {names[0]: data[:, 0]}
    k = 1
    while k < len(names):
        if k + 1 < len(names) and names[k + 1] == names[k]:
            columns[names[k]] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            columns[names[k]] = data[:, k]
            k += 1
    return columns


def read_raw(path):
    """Real vectors of an ngspice raw file written with filetype=ascii, by name"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing raw file {path}")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    counts = dict(re.findall(r"^No\. (Variables|Points): (\d+)$", head, re.M))
    if not found or "Variables" not in counts or "Points" not in counts or "\nVariables:\n" not in head:
        raise SpiceError(f"raw file {path} is garbled: no variable list or values")
    if not re.search(r"^Flags: real\b", head, re.M):
        raise SpiceError(f"raw file {path} is not real-valued")
    size, points = int(counts["Variables"]), int(counts["Points"])
    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[1].splitlines() if line.strip()]
    tokens = values.split()
    if len(names) != size or len(tokens) != points * (size + 1):
        raise SpiceError(f"raw file {path} is garbled: {len(names)} names and {len(tokens)} values "
                         f"for {size} variables at {points} points")
    try:
        table = np.array(tokens, dtype=float).reshape(points, size + 1)
    except ValueError as error:
        raise SpiceError(f"raw file {path} is garbled: {error}") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SpiceError(f"raw file {path} is garbled: its point numbers are out of order")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def op_notes(text):
    """ngspice's operating-point fallback notes in a log, and whether the op stands.

    A gmin or source stepping that completed still solves the circuit itself.
    The op does not stand if a transient op was started, or if the last
    fallback note is not a completed stepping.
    """
    notes = [line.strip() for line in text.splitlines()
             if re.search(r"gmin stepping|source stepping|transient op", line, re.I)]
    stands = not notes or (re.search(r"stepping completed", notes[-1], re.I) is not None
                           and not any(re.search(r"transient op", n, re.I) for n in notes))
    return notes, stands


class Session:
    """Decks of one run, in the run's own folder, on one corner's models.

    Session() serves a bench under signoff and takes the header and netlist that
    the sign-off run wrote. Session.from_kit() serves a design aid: the header
    comes from tools/kit.py and the netlist is the ip/ files themselves.
    """

    def __init__(self, folder=None, header=None, includes=None, temp=None, vdd=None, corner=None,
                 environment=None):
        if folder is None:
            missing = [v for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(v)]
            if missing:
                raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            includes = [Path(os.environ["SIGNOFF_NETLIST"]), ROOT / "ip" / "cbpf.spice"]
            temp = float(os.environ["SIGNOFF_TEMP"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.folder = Path(folder)
        self.header = header
        self.includes = list(includes)
        self.temp = temp
        self.vdd = vdd
        self.corner = corner
        self.environment = environment
        self.text = ""
        self.notes = []

    @classmethod
    def from_kit(cls, folder, corner, process, temp, vdd, res, mismatch=False, seed=1):
        """A session on the kit's models and the ip/ netlists, outside sign-off"""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        # the kit's own ngspice settings, one thread
        if not kit.SPINIT.is_file():
            raise SpiceError(f"the kit's ngspice settings {kit.SPINIT} are missing")
        (folder / ".spiceinit").write_text("set num_threads=1\n" + kit.SPINIT.read_text())
        header = (f"{kit.header(process, res, mismatch=mismatch, seed=seed)}\n"
                  f".option reltol=1e-4\n.temp {temp:g}\n.param vdd={vdd:g}")
        includes = sorted((ROOT / "ip").glob("*.spice"))
        if not includes:
            raise SpiceError("no netlist in ip/")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        return cls(folder, header, includes, temp, vdd, corner, environment)

    def header_at(self, temp, vdd):
        """The corner's model header with its temperature and supply replaced"""
        text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", self.header, flags=re.M)
        text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M)
        if temps != 1 or supplies != 1:
            raise SpiceError(f"header has {temps} .temp and {supplies} vdd lines, expected one each")
        return text

    def run(self, name, body, temp=None, vdd=None, op_must_stand=False):
        """Run one deck; returns its printed figures.

        self.notes keeps the run's operating-point fallback notes; with
        op_must_stand, an operating point that fell back to a transient one, or
        whose stepping did not complete, fails the run.
        """
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        includes = "\n".join(f".include {path}" for path in self.includes)
        deck.write_text(f"* {name} at {self.corner}, {temp:g} C, {vdd:g} V\n"
                        f"{self.header_at(temp, vdd)}\n"
                        f"{includes}\n"
                        f"{body}\n.end\n")
        print(f"{name}: ngspice at {temp:g} C, {vdd:g} V", flush=True)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, env=self.environment,
                              capture_output=True, text=True, timeout=1800)
        text = done.stdout + done.stderr
        log.write_text(text)
        self.text = text
        bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
        if done.returncode != 0 or bad:
            raise SpiceError(f"{name}: ngspice failed (exit {done.returncode}): "
                             + "; ".join(bad[:5]) + f" (log {log})")
        self.notes, stands = op_notes(text)
        if op_must_stand and not stands:
            raise SpiceError(f"{name}: the operating point failed: " + "; ".join(self.notes[:6])
                             + f" (log {log})")
        return parse_figures(text)

    def data(self, filename):
        return read_wrdata(self.folder / filename)
