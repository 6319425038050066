"""Tests of the raw-file reader and the noise shares"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("noiseshares", ROOT / "sizing" / "noiseshares.py")
noiseshares = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noiseshares)


def flat_gains(count, gain_i=1.0, gain_q=0.0):
    return np.full(count, gain_i, dtype=complex), np.full(count, gain_q, dtype=complex)


def test_raw_file_read_by_name():
    vectors = spice.read_raw(CASES / "noise_components_raw.txt")
    assert list(vectors["frequency"]) == [1.4e6, 2.0e6, 2.6e6]
    assert vectors["onoise_r.xdut.xcore.xpole2.xgix.xrl7b.rhead"][1] == pytest.approx(1e-8)
    assert len(vectors) == 10


def test_garbled_or_missing_raw_file_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.read_raw(CASES / "noise_components_raw_garbled.txt")
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_raw(CASES / "no_such_file.raw")


def test_device_of_takes_totals_and_leaves_parts():
    assert noiseshares.device_of("onoise.m.x.xgix.xm1.msky130_fd_pr__nfet_01v8_lvt") == "x.xgix.xm1"
    assert noiseshares.device_of("onoise.m.x.xgix.xm1.msky130_fd_pr__nfet_01v8_lvt.id") is None
    assert noiseshares.device_of("onoise_r.x.xgix.xrl7b.rbody") == "x.xgix.xrl7b"
    assert noiseshares.device_of("onoise_r.x.xgix.xrl7b.rhead") == "x.xgix.xrl7b"
    assert noiseshares.device_of("onoise_r.x.xgix.xrl7b.rbody_thermal") is None
    assert noiseshares.device_of("onoise_rtm") == "rtm"
    assert noiseshares.device_of("onoise_rtm_1overf") is None
    assert noiseshares.device_of("onoise_spectrum") is None


def test_groups_by_instance_path():
    group = noiseshares.group_of
    assert group("xdut.xcore.xpole2.xgix.xm1") == "gm cell pairs"
    assert group("xdut.xcore.xpole2.xgix.xm11") == "gm cell input-driven cascodes"
    assert group("xdut.xcore.xvii.xrl8c") == "gm cell load resistors"
    assert group("xdut.xcore.xpole3.xgq2.xrl7a") == "gm cell load resistors"
    assert group("xdut.xcore.xvii.xrl8") == "other"
    assert group("xdut.xcore.xpole1.xcmi.xpd") == "CMFB amplifiers"
    assert group("xdut.xcore.xbufqn.xm1") == "output buffers"
    assert group("xdut.xcore.xnew.xm1") == "other"


def test_shares_of_a_known_case():
    vectors = spice.read_raw(CASES / "noise_components_raw.txt")
    groups, devices, total = noiseshares.shares(vectors, *flat_gains(3))
    # flat densities over the 1 MHz band, gain 1: power = density^2 * 1e6
    assert total == pytest.approx((9 + 4 + 1 + 1) * 1e-16 * 1e6, rel=1e-9)
    assert groups["gm cell pairs"] / total == pytest.approx(9 / 15, rel=1e-9)
    assert groups["gm cell load resistors"] / total == pytest.approx(5 / 15, rel=1e-9)
    assert groups["output buffers"] / total == pytest.approx(1 / 15, rel=1e-9)
    assert devices["rtm"] == 0.0
    # a Q gain of the same size as the I gain halves every referred power
    halved = noiseshares.shares(vectors, *flat_gains(3, 1.0, 1.0))[2]
    assert halved == pytest.approx(total / 2, rel=1e-9)


def test_shares_that_do_not_add_up_fail():
    vectors = spice.read_raw(CASES / "noise_components_raw.txt")
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    with pytest.raises(noiseshares.SharesError, match="add up"):
        noiseshares.shares(vectors, *flat_gains(3))
    del vectors["onoise_spectrum"]
    with pytest.raises(noiseshares.SharesError, match="onoise_spectrum"):
        noiseshares.shares(vectors, *flat_gains(3))


@pytest.mark.parametrize("order", [1, -1])
def test_report_puts_the_largest_first_in_either_order(order):
    groups = dict(list({"gm cell pairs": 6.0, "output buffers": 1.0, "other": 0.0}.items())[::order])
    devices = dict(list({"a.xm1": 4.0, "b.xm1": 2.0, "c.xm1": 1.0}.items())[::order])
    lines = noiseshares.report("ss_hot", 14, groups, devices, 7.0, top=2)
    table = [line for line in lines if line.startswith("| ")]
    assert table[1].startswith("| gm cell pairs | 85.7 |")
    assert table[-2].startswith("| a.xm1 |") and table[-1].startswith("| b.xm1 |")
