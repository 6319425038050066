#!/usr/bin/env python3
"""chan bench: the whole filter from the supply ramp, wanted tone then image tone"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402

T_WANTED, T_IMAGE, T_CODE, T_END = 25e-6, 45e-6, 65e-6, 80e-6
WINDOW = 8e-6
POWER_WINDOW = 5e-6


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    # supply, en and the reset code ramp up together; the searched code is set late
    body = f"""{fb.ramp_pins(code_switch=(T_CODE, code))}
{fb.channel_tones(T_WANTED, T_IMAGE, T_CODE)}
{fb.control(f"tran 4n {T_END:g} 0 4n uic", fb.OUTPUTS, "let supply = -v(vdd) * i(vdd)",
            "wrdata chan.txt outi outq supply")}"""
    session.run("chan", body)

    data = session.data("chan.txt")
    t = data["time"]
    z = fb.complex_output(data, "out")
    irr = fb.channel_irr_db(t, z, fb.window_before(T_IMAGE, WINDOW), fb.window_before(T_CODE, WINDOW))
    power = measure.average(t, data["supply"], T_END - POWER_WINDOW, T_END)
    print(f"{prefix}code = {code}")
    print(f"{prefix}irr_db = {irr:.3f}")
    print(f"{prefix}p_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
