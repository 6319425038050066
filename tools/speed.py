#!/usr/bin/env python3
"""Wall time of the ac bench at tt on the drawn sections against the schematics (make speed).

Two configurations: the filter with pole1 alone drawn (the others on their schematics),
written to build/speed/ from signoff/cbpf.toml, and the filter as it stands, every drawn
section extracted. For each, `signoff sim CONFIG ac --corner tt --samples 0` runs with and
without --schematic, one after the other, REPEATS times; the table gives each median and
their ratio. A run that fails fails the whole.
"""
import argparse
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "speed"
BENCH = ["ac", "--corner", "tt", "--samples", "0"]


def without_cells(parts, names):
    """The parts file's text with the [[cell]] entries of the named cells taken out"""
    text = parts
    for name in names:
        entry = re.compile(r'^\[\[cell\]\]\nname = "%s"\n(?:[^\n\[]+\n)*\n*' % re.escape(name), re.M)
        text, count = entry.subn("", text)
        if count != 1:
            raise ValueError(f"the parts file has {count} [[cell]] entries named {name}")
    return text


def pole1_alone():
    """Write the configuration with pole1 alone drawn; returns its path"""
    OUT.mkdir(parents=True, exist_ok=True)
    parts = (ROOT / "signoff" / "filter.parts.toml").read_text()
    (OUT / "parts.toml").write_text("# written by tools/speed.py: signoff/filter.parts.toml with pole1 alone drawn\n"
                                    + without_cells(parts, ["pole2", "pole3"]))
    config = (ROOT / "signoff" / "cbpf.toml").read_text()
    if config.count('"signoff/filter.parts.toml"') != 1:
        raise ValueError("signoff/cbpf.toml does not include signoff/filter.parts.toml once")
    path = OUT / "cbpf_pole1.toml"
    path.write_text("# written by tools/speed.py: signoff/cbpf.toml with pole1 alone drawn\n"
                    + config.replace('"signoff/filter.parts.toml"', '"build/speed/parts.toml"'))
    return path


def timed(config, schematic):
    """Wall time in seconds of one signoff sim of the ac bench"""
    command = ["signoff", "sim", str(config), *BENCH, "--out", str(OUT / "run")]
    if schematic:
        command.append("--schematic")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0 or not re.search(r"^ac tt: .*f0_pre_pct=", result.stdout, re.M):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"{' '.join(command)} failed (exit {result.returncode})")
    return seconds


def ratio(drawn, schematic):
    """Median drawn time over median schematic time"""
    if not drawn or not schematic:
        raise ValueError("no times to compare")
    return statistics.median(drawn) / statistics.median(schematic)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--repeats", type=int, default=3)
    args = parser.parse_args()
    rows = []
    for label, config in (("pole1 alone drawn", pole1_alone()), ("every section drawn", ROOT / "signoff/cbpf.toml")):
        times = {True: [], False: []}
        for _ in range(args.repeats):
            for schematic in (False, True):
                times[schematic].append(timed(config, schematic))
        rows.append((label, times[False], times[True]))
    print("| configuration | drawn (s) | schematic (s) | ratio of medians |")
    print("|---|---|---|---|")
    for label, drawn, schematic in rows:
        print(f"| {label} | {' '.join(f'{t:.1f}' for t in drawn)} | {' '.join(f'{t:.1f}' for t in schematic)} "
              f"| {ratio(drawn, schematic):.2f} |")


if __name__ == "__main__":
    main()
