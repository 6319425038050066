#!/usr/bin/env python3
"""ac bench: quadrature response after the trim search"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import filterbench as fb, measure, spice  # noqa: E402


def main():
    session = spice.Session()
    code, prefix = fb.trim_code(session)

    # reset code, then the held code on both sidebands, at the run's own conditions
    held = "\n".join(f"alter @vtrim{k}[dc] = {session.vdd * bit:g}" for k, bit in enumerate(fb.bits(code)))
    steps = f"""{fb.quadrature(+1)}
{fb.SWEEP}
{fb.OUTPUTS}
wrdata pre.txt outi
{held}
{fb.SWEEP}
{fb.OUTPUTS}
wrdata pos.txt outi outq
{fb.quadrature(-1)}
{fb.SWEEP}
{fb.OUTPUTS}
wrdata neg.txt outi outq"""
    body = f"""{fb.pins(fb.RESET_CODE)}
{fb.ac_inputs()}
{fb.control(steps)}"""
    session.run("ac", body)

    pre = session.data("pre.txt")
    pos = session.data("pos.txt")
    neg = session.data("neg.txt")
    f = pos["frequency"]
    f0_pre = measure.centre(pre["frequency"], pre["outi"])
    f0 = measure.centre(f, pos["outi"])
    wanted = [measure.at_frequency(f, pos[k], fb.F_CENTRE) for k in ("outi", "outq")]
    image = [measure.at_frequency(f, neg[k], fb.F_CENTRE) for k in ("outi", "outq")]
    figures = {
        "f0_pre_pct": f"{fb.percent(f0_pre):.3f}",
        "code": f"{code}",
        "f0_err_pct": f"{fb.percent(f0):.3f}",
        "irr_db": f"{measure.image_rejection_db(wanted, image):.3f}",
        "ripple_db": f"{measure.ripple_db(f, pos['outi'], 1.5e6, 2.5e6):.4f}",
        "ripple_centred_db": f"{measure.centred_ripple_db(f, pos['outi']):.4f}",
        "gain_db": f"{fb.db(abs(wanted[0])):.4f}",
    }
    for name, value in figures.items():
        print(f"{prefix}{name} = {value}")


if __name__ == "__main__":
    main()
