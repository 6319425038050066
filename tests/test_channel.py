"""Tests of the channel benches' shared steps and of the reset bench"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import filterbench as fb, measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import reset  # noqa: E402

F = fb.F_CENTRE
WANTED_WINDOW, IMAGE_WINDOW = (2e-6, 6e-6), (9e-6, 13e-6)


def record(wanted_gain, leak, mirror, stop=14e-6, points=28001):
    """Output I + jQ: the wanted tone until 7 us, then the image tone's two bins"""
    t = np.linspace(0, stop, points)
    first = wanted_gain * fb.CHANNEL_WANTED * np.exp(2j * np.pi * F * t)
    second = fb.CHANNEL_IMAGE * (leak * np.exp(-2j * np.pi * F * t) + mirror * np.exp(2j * np.pi * F * t))
    return t, np.where(t < 7e-6, first, second)


# wanted over image, each over its input

def test_channel_irr_known_answer():
    # gain 0.8 on the wanted side, 0.008 on the image side: 40 dB
    t, z = record(0.8, 0.008j, 0)
    assert fb.channel_irr_db(t, z, WANTED_WINDOW, IMAGE_WINDOW) == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("leak, mirror", [(0.006, 0.0048j), (0.0048, -0.006)])
def test_channel_irr_takes_both_bins_of_the_image_window(leak, mirror):
    t, z = record(0.8, leak, mirror)
    assert fb.channel_irr_db(t, z, WANTED_WINDOW, IMAGE_WINDOW) == pytest.approx(
        20 * np.log10(0.8 / np.hypot(0.006, 0.0048)), abs=1e-3)


def test_channel_irr_reads_the_wanted_tone_on_its_own_side():
    # a filter that passes the image: the wanted tone comes out at -F with a small
    # mirror at +F, and the image tone at +F
    t = np.linspace(0, 14e-6, 28001)
    first = fb.CHANNEL_WANTED * (0.8 * np.exp(-2j * np.pi * F * t) + 0.008 * np.exp(2j * np.pi * F * t))
    second = fb.CHANNEL_IMAGE * 0.8 * np.exp(2j * np.pi * F * t)
    z = np.where(t < 7e-6, first, second)
    assert fb.channel_irr_db(t, z, WANTED_WINDOW, IMAGE_WINDOW) == pytest.approx(-40.0, abs=1e-3)


def test_channel_irr_fails_on_a_missing_tone_or_bad_windows():
    t, z = record(0.8, 0, 0)
    with pytest.raises(measure.MeasureError):
        fb.channel_irr_db(t, z, WANTED_WINDOW, IMAGE_WINDOW)
    t, z = record(0.8, 0.008, 0)
    with pytest.raises(measure.MeasureError):
        fb.channel_irr_db(t, z, IMAGE_WINDOW, WANTED_WINDOW)
    with pytest.raises(measure.MeasureError):
        fb.channel_irr_db(t, z, WANTED_WINDOW, (9e-6, 15e-6))
    z[20000] = np.nan
    with pytest.raises(measure.MeasureError):
        fb.channel_irr_db(t, z, WANTED_WINDOW, IMAGE_WINDOW)


def test_window_ends_the_guard_before_the_gate():
    assert fb.window_before(45e-6, 8e-6) == pytest.approx((36e-6, 44e-6))


# pins from the supply ramp

def trim_sources(deck):
    return {int(k): source for k, source in re.findall(r"^Vtrim(\d) trim\d_s 0 (.*)$", deck, re.M)}


def test_ramp_pins_hold_the_reset_code():
    sources = trim_sources(fb.ramp_pins())
    assert sorted(sources) == [0, 1, 2, 3]
    for k, bit in enumerate(fb.bits(fb.RESET_CODE)):
        assert sources[k] == f"PWL(0 0 {fb.SUPPLY_RAMP:g} {{vdd*{bit}}})"
    assert "Vdd vdd 0 PWL(0 0 1e-06 {vdd})" in fb.ramp_pins()


@pytest.mark.parametrize("code", [0, 15])
def test_ramp_pins_step_to_a_code_late(code):
    sources = trim_sources(fb.ramp_pins(code_switch=(65e-6, code)))
    for k, (reset_bit, bit) in enumerate(zip(fb.bits(fb.RESET_CODE), fb.bits(code))):
        assert sources[k].endswith(f" 6.5e-05 {{vdd*{reset_bit}}} 6.5001e-05 {{vdd*{bit}}})")


# the reset bench

def test_reset_windows_are_settled_coherent_and_in_order():
    wanted, image = reset.windows()
    assert fb.SUPPLY_RAMP <= reset.T_WANTED < wanted[0] < wanted[1] < reset.T_IMAGE < image[0] < image[1]
    assert image[1] == pytest.approx(reset.T_END)
    # the run's last time point is T_END as the deck prints it
    assert float(f"{reset.T_END:g}") >= image[1]
    for start, stop in (wanted, image):
        cycles = (stop - start) * F
        assert cycles == pytest.approx(round(cycles), abs=1e-6) and round(cycles) >= 4


def test_reset_bench_refuses_a_held_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", str(fb.RESET_CODE))
    with pytest.raises(measure.MeasureError):
        reset.main()
