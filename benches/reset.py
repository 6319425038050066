#!/usr/bin/env python3
"""reset bench: the whole filter from the supply ramp at the reset code, no trim search"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402

# wanted tone on once the supply is up. At tt the bias starts and the outputs
# appear by about 6 us; the wanted tone's 2 us window moves 0.11 dB from 8 to 9 us,
# and the image bins settle within 3 us of the image gate.
T_WANTED = fb.SUPPLY_RAMP
T_IMAGE = 12e-6
T_END = 18e-6
WINDOW = 2e-6


def windows():
    """The wanted tone's window, 9 to 11 us, and the image tone's, 16 to 18 us"""
    return fb.window_before(T_IMAGE, WINDOW), (T_END - WINDOW, T_END)


def main():
    if fb.held_code() is not None:
        raise measure.MeasureError("reset: the bench runs at the reset code only and holds no other")
    session = spice.Session()

    # supply, en and the reset code ramp up together; no search, no code switch
    body = f"""{fb.ramp_pins()}
{fb.channel_tones(T_WANTED, T_IMAGE)}
{fb.control(f"tran 4n {T_END:g} 0 4n uic", fb.OUTPUTS, "wrdata reset.txt outi outq")}"""
    session.run("reset", body)

    data = session.data("reset.txt")
    irr = fb.channel_irr_db(data["time"], fb.complex_output(data, "out"), *windows())
    print(f"code = {fb.RESET_CODE}")
    print(f"irr_db = {irr:.3f}")


if __name__ == "__main__":
    main()
