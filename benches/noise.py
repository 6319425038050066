#!/usr/bin/env python3
"""noise bench: input-referred noise per input pin after the trim search"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402

BAND = (1.5e6, 2.5e6)
SWEEP = "lin 241 1.4meg 2.6meg"


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    # gains from the I pair alone and the Q pair alone, then .noise at the I output
    steps = f"""{fb.pair_gains(SWEEP)}
noise v(outip,outin) vsip {SWEEP}
setplot previous
let density = onoise_spectrum
wrdata density.txt density"""
    body = f"""{fb.pins(code)}
{fb.ac_inputs(noiseless=True)}
{fb.control(steps)}"""
    session.run("noise", body)

    gain_i = session.data("gain_i.txt")
    gain_q = session.data("gain_q.txt")
    density = session.data("density.txt")
    f = gain_i["frequency"]
    if len(density["frequency"]) != len(f) or abs(density["frequency"] - f).max() > 1e-3:
        raise measure.MeasureError("noise and gain sweeps differ")
    rms = measure.input_noise_rms(f, density["density"] ** 2, gain_i["gain"], gain_q["gain"], *BAND)
    print(f"{prefix}code = {code}")
    print(f"{prefix}vn_in_uvrms = {rms * 1e6:.3f}")


if __name__ == "__main__":
    main()
