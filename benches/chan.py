#!/usr/bin/env python3
"""chan bench: the whole filter from the supply ramp, wanted tone then image tone"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402

RAMP = 1e-6
WANTED = 0.05
IMAGE = WANTED * 10 ** (10 / 20)
T_WANTED, T_IMAGE, T_CODE, T_END = 25e-6, 45e-6, 65e-6, 80e-6
WINDOW = 8e-6
GUARD = 1e-6
POWER_WINDOW = 5e-6


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    # supply, en and the reset code ramp up together; the searched code is set late
    ramp = f"PWL(0 0 {RAMP:g} {{vdd}})"
    trims = []
    for reset_bit, held_bit in zip(fb.bits(fb.RESET_CODE), fb.bits(code)):
        trims.append(f"PWL(0 0 {RAMP:g} {{vdd*{reset_bit}}} {T_CODE:g} {{vdd*{reset_bit}}} "
                     f"{T_CODE + 1e-9:g} {{vdd*{held_bit}}})")
    tones = [(fb.F_CENTRE, WANTED, +1, T_WANTED, T_IMAGE), (fb.F_CENTRE, IMAGE, -1, T_IMAGE, T_CODE)]
    body = f"""{fb.pins(fb.RESET_CODE, en=ramp, supply=ramp, trims=trims)}
{fb.tone_inputs(tones)}
{fb.control(f"tran 4n {T_END:g} 0 4n uic", fb.OUTPUTS, "let supply = -v(vdd) * i(vdd)",
            "wrdata chan.txt outi outq supply")}"""
    session.run("chan", body)

    data = session.data("chan.txt")
    t = data["time"]
    z = fb.complex_output(data, "out")
    # windows end 1 us before each gate, where I and Q stop a quarter period apart
    wanted = abs(measure.tone(t, z, fb.F_CENTRE, T_IMAGE - GUARD - WINDOW, T_IMAGE - GUARD)) / WANTED
    mirror = measure.tone(t, z, fb.F_CENTRE, T_CODE - GUARD - WINDOW, T_CODE - GUARD)
    leak = measure.tone(t, z, -fb.F_CENTRE, T_CODE - GUARD - WINDOW, T_CODE - GUARD)
    image = (abs(mirror) ** 2 + abs(leak) ** 2) ** 0.5 / IMAGE
    power = measure.average(t, data["supply"], T_END - POWER_WINDOW, T_END)
    print(f"{prefix}code = {code}")
    print(f"{prefix}irr_db = {fb.db(wanted / image):.3f}")
    print(f"{prefix}p_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
