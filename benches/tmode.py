#!/usr/bin/env python3
"""tmode bench: image rejection as the production tester reads it"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402

AMPLITUDE = 0.1
T_ON, SETTLE, WINDOW = 1e-6, 8e-6, 10e-6
# the record runs a little past the last window
TAIL = 0.2e-6


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    # test mode off, then on: the tm pin's edge through 1 kOhm, 1 ns
    t_switch = T_ON + SETTLE + WINDOW
    stop = t_switch + SETTLE + WINDOW
    tm_wave = f"PWL(0 0 {t_switch:g} 0 {t_switch + 1e-9:g} {{vdd}})"
    body = f"""{fb.pins(code, tm=tm_wave)}
{fb.tone_inputs([(fb.F_CENTRE, AMPLITUDE, +1, T_ON, None)])}
{fb.control(fb.transient_outputs("tmode", "4n", f"{stop + TAIL:g}"))}"""
    session.run("tmode", body)

    data = session.data("tmode.txt")
    t = data["time"]
    z = fb.complex_output(data, "out")
    off = abs(measure.tone(t, z, fb.F_CENTRE, t_switch - WINDOW, t_switch))
    on = [measure.tone(t, z, side * fb.F_CENTRE, stop - WINDOW, stop) for side in (+1, -1)]
    on_total = (abs(on[0]) ** 2 + abs(on[1]) ** 2) ** 0.5
    print(f"{prefix}code = {code}")
    print(f"{prefix}irr_db = {fb.db(off / on_total):.3f}")


if __name__ == "__main__":
    main()
