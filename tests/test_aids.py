"""Tests of the parsing and the mismatch figures of the design aid sizing/optable.py"""
from pathlib import Path

import pytest

from sizing import optable
from tools.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
DEVICE = "m.xdut.xm1.msky130_fd_pr__nfet_01v8"


def test_subckts_join_continuations_and_keep_labels():
    subckts = optable.parse_subckts((CASES / "aids_netlist.spice").read_text())
    assert set(subckts) == {"cell", "top"}
    assert subckts["cell"]["xm1"] == ("sky130_fd_pr__nfet_01v8", "input device")
    assert subckts["cell"]["xm2"] == ("sky130_fd_pr__pfet_01v8", "load")
    assert subckts["top"]["xc1"] == ("sky130_fd_pr__cap_mim_m3_1", "")


def test_subckt_without_ends_fails():
    with pytest.raises(ValueError):
        optable.parse_subckts((CASES / "aids_netlist_garbled.spice").read_text())


def test_listing_gives_mos_devices_only():
    devices = optable.parse_listing((CASES / "aids_listing.txt").read_text())
    assert devices == [
        ("m.xdut.xcore.xbias.xmen1n.msky130_fd_pr__nfet_01v8", "xdut.xcore.xbias.en_b", "en", "0", "0"),
        ("m.xdut.xcore.xbias.xmen1p.msky130_fd_pr__pfet_01v8", "xdut.xcore.xbias.en_b", "en", "vdd", "vdd")]


def test_values_parse_and_classify():
    values = optable.parse_values((CASES / "aids_print.txt").read_text(), [DEVICE])
    assert values[DEVICE]["vdsat"] == pytest.approx(0.174)
    point = optable.classify(values[DEVICE])
    assert point["margin"] == pytest.approx(0.044)
    assert point["region"] == "sat"


def test_garbled_or_missing_values_fail():
    with pytest.raises(SpiceError):
        optable.parse_values((CASES / "aids_print_garbled.txt").read_text(), [DEVICE])
    with pytest.raises(SpiceError):
        optable.parse_values((CASES / "aids_print.txt").read_text(), [DEVICE, "m.xdut.xm2.msky130_fd_pr__nfet_01v8"])


def gm_cell(ids):
    """Devices and values of one gm cell from its tail, load and cascode currents"""
    devices, values = {}, {}
    for local, current in ids.items():
        name = f"m.xdut.xcore.xpole2.xgi1.{local}.msky130_fd_pr__nfet_01v8"
        devices[name] = {"cell": "gm", "path": f"xcore.xpole2.xgi1.{local}"}
        values[name] = {"id": current}
    return devices, values


def test_load_ratios_are_each_load_over_half_the_tail():
    devices, values = gm_cell({"xm5": 6e-6, "xm6": 6e-6, "xm7": 6.6e-6, "xm8": -5.4e-6, "xm9": 6.6e-6})
    ratios = optable.load_ratios(values, devices)
    assert ratios["xcore.xpole2.xgi1"] == pytest.approx([1.1, 0.9])


def test_load_ratios_fail_without_a_device_or_a_tail_current():
    devices, values = gm_cell({"xm5": 6e-6, "xm6": 6e-6, "xm7": 6e-6})
    with pytest.raises(SpiceError):
        optable.load_ratios(values, devices)
    devices, values = gm_cell({"xm5": 0.0, "xm6": 0.0, "xm7": 6e-6, "xm8": 6e-6})
    with pytest.raises(SpiceError):
        optable.load_ratios(values, devices)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_extremes_name_their_samples_in_either_order(order):
    sampled = [(1, {"c": [1.02, 0.97]}), (2, {"c": [0.95, 1.01]}), (3, {"c": [1.00, 1.04]})][::order]
    assert optable.ratio_extremes(sampled, "c") == ((0.95, 2), (1.04, 3))
    with pytest.raises(SpiceError):
        optable.ratio_extremes([], "c")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_takes_the_least_margin_in_either_order(order):
    def point(vds):
        return {DEVICE: {"vds": vds, "vgs": 0.8, "vth": 0.6, "vdsat": 0.15, "id": 1e-5}}
    runs = [(1, point(0.30)), (2, point(0.17)), (3, point(0.25))][::order]
    worst, seed = optable.worst_point(runs, DEVICE)
    assert seed == 2 and worst["margin"] == pytest.approx(0.02)
    with pytest.raises(SpiceError):
        optable.worst_point([(1, {})], DEVICE)


def test_code_argument_takes_a_code_or_the_searched_word():
    assert optable.code_arg("0") == 0 and optable.code_arg("15") == 15
    assert optable.code_arg("Searched") == optable.SEARCHED
    for bad in ("16", "-1", "7.5", "", "search"):
        with pytest.raises(optable.argparse.ArgumentTypeError):
            optable.code_arg(bad)


def test_codes_line_names_each_samples_own_code():
    runs = [(1, {}, {}, 9), (2, {}, {}, 12)]
    line = optable.codes_line(optable.SEARCHED, 10, runs)
    assert "10 without mismatch" in line and "9 (sample 1)" in line and "12 (sample 2)" in line
    assert optable.codes_line(14, 14, [(1, {}, {})]) == "Code 14 in every run."
    with pytest.raises(SpiceError):
        optable.codes_line(optable.SEARCHED, 10, [(1, {}, {})])
    with pytest.raises(SpiceError):
        optable.codes_line(optable.SEARCHED, None, runs)


@pytest.mark.parametrize("order", [1, -1])
def test_searched_report_gives_the_worst_samples_own_code(order):
    devices, nominal = gm_cell({"xm5": 6e-6, "xm6": 6e-6, "xm7": 6e-6, "xm8": -6e-6})
    devices = {name: dict(d, intent="", label="") for name, d in devices.items()}

    def values(vds):
        return {name: {"vds": vds, "vgs": 0.8, "vth": 0.6, "vdsat": 0.15, "id": v["id"]}
                for name, v in nominal.items()}
    nodes = {"idd": 1e-3, "vcm": 1.2}
    runs = [(1, values(0.30), nodes, 14), (2, values(0.10), nodes, 13), (3, values(0.25), nodes, 14)][::order]
    results = [("ss_hot", optable.SEARCHED, (values(0.3), nodes, 14), runs, devices, {})]
    lines = optable.mismatch_report(results, 3)
    assert any("14 without mismatch" in line and "13 (sample 2)" in line for line in lines)
    rows = [line for line in lines if line.startswith("| xcore.xpole2.xgi1.xm5 ")]
    assert rows == ["| xcore.xpole2.xgi1.xm5 | gm | -50 | 2 | 13 | 0.100 | 0.150 | 6.000 | +150 |"]
    assert any(line.startswith("Devices meant to be saturated that reach triode in a sample: 4.")
               for line in lines)
