#!/usr/bin/env python3
"""Gm of each gm cell size against trim code, on the real bias block.

One deck a code: ip/bias.spice sets vbt, vbc and vcm from its trim pins (driven
through 1 kOhm), and one gm cell of each size hangs on those lines. Each cell's
outputs are held at v(vcm) by ammeters, its load gate is driven by a bench loop
that zeroes the common-mode output current, and its inputs sit at vcm with 1 V
differential AC at 100 kHz. Gm = current into outp per differential volt.
Writes doc/gmcode_<corner>.md and doc/img/gmcode_<corner>.png.
"""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.filterbench import bits  # noqa: E402
from tools.kit import CORNERS, header  # noqa: E402
from tools.spice import FATAL, SpiceError, parse_figures  # noqa: E402

SIZES = (3, 6, 12, 16)
CODES = range(16)
FREQ = 100e3
# per-unit Gm of the sizes may differ by this much (% of their mean) at one code
LAW_TOL_PCT = 0.5
# Bench loop on the load gate: 10 mV per uA of common-mode output current, so the
# residual stays under 50 nA. A stiffer loop finds false roots hundreds of volts
# under the rail, where the load's mobility collapses; a clamped or tanh-limited
# one needs gmin stepping at every code.
CM_GAIN = 1e4 * 1e3
TARGET_US = 7.85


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


def deck(code, corner):
    """Bench of the four cell sizes on one bias block at one code"""
    process, temp, vdd, res = CORNERS[corner]
    trims = "\n".join(f"Vtrim{k} trim{k}_pin 0 {bit * vdd:g}\nRtrim{k} trim{k}_pin trim{k} 1k"
                      for k, bit in enumerate(bits(code)))
    cells = []
    for n in SIZES:
        cells.append(f"""* {n} units: outputs held at vcm, load gate set by the common-mode loop
Xc{n} inp inn outp{n} outn{n} cmfb{n} vbt vbc vdd 0 gm units={n}
Vop{n} outp{n} outcm 0
Von{n} outn{n} outcm 0
Bcm{n} cmfb{n} 0 V = v(vcm) - 0.45 + {CM_GAIN:g} * (i(Vop{n}) + i(Von{n}))""")
    control = ["set num_threads=1", "op"]
    control += ["let vcm_v = v(vcm)", "print vcm_v", "let vbt_v = v(vbt)", "print vbt_v",
                "let vbc_v = v(vbc)", "print vbc_v"]
    for n in SIZES:
        control += [f"let iu{n} = @m.xc{n}.xm5.msky130_fd_pr__nfet_01v8[id] / {n}", f"print iu{n}",
                    f"let icm{n} = i(Vop{n}) + i(Von{n})", f"print icm{n}",
                    f"let cmfb{n}_v = v(cmfb{n})", f"print cmfb{n}_v"]
    control.append(f"ac lin 1 {FREQ:g} {FREQ:g}")
    for n in SIZES:
        control += [f"let gm{n} = (real(i(Vop{n})) - real(i(Von{n}))) / 2", f"print gm{n}",
                    f"let gmq{n} = (imag(i(Vop{n})) - imag(i(Von{n}))) / 2", f"print gmq{n}"]
    return f"""* gmcode: gm cells on the bias block, code {code}, {corner}
{header(process, res)}
.temp {temp}
.option reltol=1e-4
.include {ROOT / 'ip' / 'bias.spice'}
.include {ROOT / 'ip' / 'gm.spice'}
Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
{trims}
Xbias en trim0 trim1 trim2 trim3 vbt vbc vbf vcm vdd 0 bias
* inputs at vcm with 1 V differential AC; outputs held at vcm
Ecm incm 0 vcm 0 1
Vip inp incm dc 0 ac 0.5
Vin inn incm dc 0 ac 0.5 180
Eout outcm 0 vcm 0 1
{chr(10).join(cells)}
.control
{chr(10).join(control)}
.endc
.end
"""


def run(code, corner, workdir):
    """Figures of one code's deck; a failed run or a fallback operating point raises"""
    path = Path(workdir) / f"code{code}.sp"
    path.write_text(deck(code, corner))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                          text=True, timeout=600)
    text = done.stdout + done.stderr
    (Path(workdir) / f"code{code}.log").write_text(text)
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    notes, stands = op_notes(text)
    if done.returncode != 0 or bad or not stands:
        raise SpiceError(f"code {code}: ngspice failed (exit {done.returncode}): "
                         + "; ".join((bad + notes)[:6]))
    figures = parse_figures(text)
    figures["stepped"] = float(bool(notes))
    _, _, vdd, _ = CORNERS[corner]
    missing = [f"{p}{n}" for n in SIZES for p in ("gm", "gmq", "iu", "icm", "cmfb")
               if (f"{p}{n}_v" if p == "cmfb" else f"{p}{n}") not in figures]
    missing += [k for k in ("vcm_v", "vbt_v", "vbc_v") if k not in figures]
    if missing:
        raise SpiceError(f"code {code}: no figure for {', '.join(missing)}")
    for n in SIZES:
        # the bench loop must have closed: load gate inside the rails, no common-mode current
        if not 0.0 < figures[f"cmfb{n}_v"] < vdd:
            raise SpiceError(f"code {code}: load gate of the {n}-unit cell at "
                             f"{figures[f'cmfb{n}_v']:.3f} V, outside the rails")
        if not 0.5e-6 < figures[f"iu{n}"] < 15e-6:
            raise SpiceError(f"code {code}: tail unit of the {n}-unit cell at "
                             f"{figures[f'iu{n}'] * 1e6:.3f} uA: the bias is not running")
        if abs(figures[f"icm{n}"]) > 0.02 * 2 * n * figures[f"iu{n}"]:
            raise SpiceError(f"code {code}: {n}-unit cell keeps {figures[f'icm{n}'] * 1e9:.1f} nA "
                             "of common-mode output current")
        if figures[f"gm{n}"] <= 0:
            raise SpiceError(f"code {code}: {n}-unit cell has Gm {figures[f'gm{n}']:.3g} S: "
                             "outp does not follow inp")
    return figures


def table(rows, corner):
    """Markdown table of the run; rows = (code, figures)"""
    process, temp, vdd, res = CORNERS[corner]
    lines = ["<!-- generated by sizing/gmcode.py; do not edit -->",
             f"# Gm against trim code, {corner}",
             "",
             f"{process} models, {temp} C, vdd {vdd:g} V, resistors and MIM {res}. One bias block "
             "(ip/bias.spice, trim pins through 1 kOhm) drives a gm cell of 3, 6, 12 and 16 units "
             "(ip/gm.spice). Outputs held at v(vcm) by ammeters, load gate set by a bench loop that "
             "zeroes the common-mode output current, inputs at vcm, 1 V differential AC at "
             f"{FREQ / 1e3:g} kHz. Gm per unit = current into outp per differential volt over the "
             f"units; target {TARGET_US} uS a unit at f0 = 2 MHz with 10 pF. Spread = (max - min) / "
             f"mean of the four sizes (limit {LAW_TOL_PCT} %); f0 step = change of the mean from the "
             "code below.",
             "",
             "| code | I_u uA | vcm V | " + " | ".join(f"Gm/u {n}u uS" for n in SIZES)
             + " | spread % | f0 step % |",
             "|---:|---:|---:|" + "---:|" * len(SIZES) + "---:|---:|"]
    previous = None
    for code, fig in rows:
        per_unit = np.array([fig[f"gm{n}"] / n for n in SIZES])
        mean = per_unit.mean()
        spread = (per_unit.max() - per_unit.min()) / mean * 100
        step = "" if previous is None else f"{(mean / previous - 1) * 100:+.2f}"
        previous = mean
        lines.append(f"| {code} | {fig['iu16'] * 1e6:.3f} | {fig['vcm_v']:.3f} | "
                     + " | ".join(f"{g * 1e6:.3f}" for g in per_unit)
                     + f" | {spread:.3f} | {step} |")
    return lines


def plot(rows, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = [code for code, _ in rows]
    fig, ax = plt.subplots(figsize=(6, 4))
    for n, marker in zip(SIZES, "os^v"):
        ax.plot(codes, [f[f"gm{n}"] / n * 1e6 for _, f in rows], marker=marker, ms=4,
                label=f"{n} units")
    ax.axhline(TARGET_US, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("trim code")
    ax.set_ylabel("Gm per unit (uS)")
    ax.set_title(f"gm cell Gm against trim code, {corner}")
    ax.set_xticks(codes)
    ax.grid(True, lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args()
    corner = args.corner
    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        for code in CODES:
            print(f"gmcode: {corner} code {code}", flush=True)
            try:
                rows.append((code, run(code, corner, workdir)))
            except SpiceError as error:
                sys.exit(f"gmcode: {error}")
    lines = table(rows, corner)
    print("\n".join(lines[4:]))
    means = [np.mean([f[f"gm{n}"] / n for n in SIZES]) for _, f in rows]
    steps = [(b / a - 1) * 100 for a, b in zip(means, means[1:])]
    spreads = [np.ptp([f[f"gm{n}"] / n for n in SIZES]) / m * 100 for (_, f), m in zip(rows, means)]
    summary = (f"span Gm(15)/Gm(0) = {means[-1] / means[0]:.3f}; f0 step {min(steps):+.2f} to "
               f"{max(steps):+.2f} %; worst spread between sizes {max(spreads):.3f} %")
    lines += ["", summary]
    stepped = [str(code) for code, f in rows if f["stepped"]]
    if stepped:
        lines += ["", "Operating point found by gmin or source stepping (it completed, and the "
                  "bias current, load gate and common-mode current were checked) at codes "
                  + ", ".join(stepped) + "."]
    docs = ROOT / "doc"
    (docs / "img").mkdir(parents=True, exist_ok=True)
    (docs / f"gmcode_{corner}.md").write_text("\n".join(lines) + "\n")
    plot(rows, corner, docs / "img" / f"gmcode_{corner}.png")
    print(summary)
    print(f"gmcode: wrote doc/gmcode_{corner}.md and doc/img/gmcode_{corner}.png")
    bad = [code for (code, _), s in zip(rows, spreads) if s > LAW_TOL_PCT]
    if bad:
        sys.exit(f"gmcode: sizes do not follow one law (spread > {LAW_TOL_PCT} %) at codes "
                 + ", ".join(map(str, bad)))


if __name__ == "__main__":
    main()
