#!/usr/bin/env python3
"""im3 bench: in-band two-tone intermodulation after the trim search"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402

F1, F2 = 1.9e6, 2.1e6
AMPLITUDE = 0.1
T_ON, WINDOW, SETTLE = 1e-6, 10e-6, 12e-6
# the record runs a little past the last window
TAIL = 0.2e-6
NODES = (1, 2, 3)


def node_lines():
    """I and Q differential voltage of each ladder node"""
    lines = []
    for node in NODES:
        for path in ("i", "q"):
            lines.append(f"let n{node}{path} = v(xdut.xcore.n{node}{path}p) - v(xdut.xcore.n{node}{path}n)")
    return "\n".join(lines)


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    stop = T_ON + SETTLE + WINDOW
    columns = " ".join(["outi", "outq"] + [f"n{node}{path}" for node in NODES for path in ("i", "q")])
    steps = f"""tran 2n {stop + TAIL:g} 0 2n
{fb.OUTPUTS}
{node_lines()}
wrdata im3.txt {columns}"""
    tones = [(F1, AMPLITUDE, +1, T_ON, None), (F2, AMPLITUDE, +1, T_ON, None)]
    body = f"""{fb.pins(code)}
{fb.tone_inputs(tones)}
{fb.control(steps)}"""
    session.run("im3", body)

    data = session.data("im3.txt")
    t = data["time"]
    start = stop - WINDOW
    figures = {"code": f"{code}"}
    # each node as I + jQ; the tones must sit on the wanted side there too
    for node in NODES:
        z = data[f"n{node}i"] + 1j * data[f"n{node}q"]
        wanted = abs(measure.tone(t, z, F1, start, stop))
        mirror = abs(measure.tone(t, z, -F1, start, stop))
        if not wanted > mirror:
            raise measure.MeasureError(f"node {node}: the tone at {F1:g} Hz lands on the image side "
                                       f"({wanted:.3g} against {mirror:.3g} V)")
        figures[f"im3_node{node}_dbc"] = f"{measure.im3_dbc(t, z, F1, F2, start, stop):.3f}"
    z = fb.complex_output(data, "out")
    figures["im3_dbc"] = f"{measure.im3_dbc(t, z, F1, F2, start, stop):.3f}"
    for name, value in figures.items():
        print(f"{prefix}{name} = {value}")


if __name__ == "__main__":
    main()
