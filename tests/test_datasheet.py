"""Tests of the datasheet's tables"""
import pytest

from tools import datasheet

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_worst_of_a_lower_limit_is_the_smallest_in_either_order():
    row = {"name": "r", "min": 30}
    assert datasheet.worst(row, [("tt", 41.0), ("ss", 40.6)]) == ("ss", 40.6)
    assert datasheet.worst(row, [("ss", 40.6), ("tt", 41.0)]) == ("ss", 40.6)


def test_worst_of_an_upper_limit_is_the_largest_in_either_order():
    row = {"name": "r", "max": -30}
    assert datasheet.worst(row, [("tt", -26.9), ("ss", -23.5)]) == ("ss", -23.5)
    assert datasheet.worst(row, [("ss", -23.5), ("tt", -26.9)]) == ("ss", -23.5)


def test_worst_of_a_window_is_the_farthest_from_its_middle():
    row = {"name": "r", "min": -30, "max": 30}
    assert datasheet.worst(row, [("ss", -21.3), ("ff", 22.9)]) == ("ff", 22.9)
    assert datasheet.worst(row, [("ff", 22.9), ("ss", -24.0)]) == ("ss", -24.0)


def test_a_row_without_a_limit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "r"}, [("tt", 1.0)])


def test_limit_text():
    assert datasheet.limit_text({"min": 30, "unit": "dB"}) == ">= 30 dB"
    assert datasheet.limit_text({"min": -2.5, "max": 2.5, "unit": "%"}) == "-2.5 to 2.5 %"
    assert datasheet.limit_text({"max": 0}) == "<= 0"


def test_values_table_read_and_garbled():
    values = datasheet.load_values(CASES / "datasheet_values.csv")
    assert values["im3"] == [("tt", -26.933), ("ss", -23.476)]
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.load_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_values(CASES / "no_such_values.csv")


def test_template_fields_must_be_known():
    assert datasheet.fill("a @SPEC@ b", {"SPEC": "x"}) == "a x b"
    with pytest.raises(datasheet.DatasheetError, match="unknown"):
        datasheet.fill("a @SPECS@ b", {"SPEC": "x"})


def test_trim_table_scales_the_reset_centre():
    text = (CASES / "gmcode_tt_table.md").read_text()
    table = datasheet.trim_table(text, -2.0, 8)
    lines = table.splitlines()
    assert lines[2 + 8].endswith("| 1.960 |")
    code15 = float(lines[2 + 15].split("|")[4])
    assert code15 == pytest.approx(1.96 * 10.637 / 8.222, abs=1e-3)
    # another reset code scales every centre from that code's Gm
    table = datasheet.trim_table(text, -2.0, 6)
    assert table.splitlines()[2 + 6].endswith("| 1.960 |")
    code8 = float(table.splitlines()[2 + 8].split("|")[4])
    assert code8 == pytest.approx(1.96 * 8.222 / 7.640, abs=1e-3)


def test_trim_table_needs_every_code():
    text = (CASES / "gmcode_tt_table.md").read_text()
    with pytest.raises(datasheet.DatasheetError, match="codes"):
        datasheet.trim_table(text.replace("| 12 |", "| x12 |"), 0.0, 6)


def test_within_the_limits():
    row = {"name": "r", "min": 40}
    assert datasheet.within(row, ("tt", 40.05))
    assert not datasheet.within(row, ("ss", 39.49))
    assert not datasheet.within(row, None)


def test_gain_table_reads_each_corner_and_fails_on_a_missing_or_garbled_run(tmp_path):
    for corner, code, gain in (("tt", 8, -1.789), ("ss", 14, -1.8249), ("ff", 2, -1.7598)):
        folder = tmp_path / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = {code}\ngain_db = {gain}\n")
    lines = datasheet.gain_table(tmp_path).splitlines()
    assert lines[2:] == ["| tt | 8 | -1.79 |", "| ss | 14 | -1.82 |", "| ff | 2 | -1.76 |"]
    (tmp_path / "spec" / "ac" / "ss" / "command.log").write_text("code = 14\n")
    with pytest.raises(datasheet.DatasheetError, match="gain_db"):
        datasheet.gain_table(tmp_path)
    (tmp_path / "spec" / "ac" / "ss" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.gain_table(tmp_path)


def test_held_gain_table_reads_every_condition_and_fails_on_a_missing_or_mixed_run(tmp_path):
    conditions = datasheet.HELD
    ripple = {"tt": [0.48, 0.61, 0.52, 1.02, 0.77], "ss": [0.55, 0.50, 0.53, 0.71, 0.66],
              "ff": [0.66, 0.80, 0.75, 0.58, 0.49]}
    codes = {"tt": 6, "ss": 14, "ff": 2}
    for corner, values in ripple.items():
        for (temp, vdd), value in zip(conditions, values):
            folder = tmp_path / "spec" / "ac" / f"{corner}_temp_{temp}_vdd_{vdd}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"code = {codes[corner]}\nripple_db = {value}\n")
    lines = datasheet.held_gain_table(tmp_path).splitlines()
    assert lines[2] == "| tt | 6 | 0.48 | 0.61 | 0.52 | 1.02 | 0.77 | 1.02 |"
    # the worst is the largest wherever it sits
    assert lines[4] == "| ff | 2 | 0.66 | 0.80 | 0.75 | 0.58 | 0.49 | 0.80 |"
    mixed = tmp_path / "spec" / "ac" / "ss_temp_85_vdd_1.9" / "command.log"
    mixed.write_text("code = 13\nripple_db = 0.66\n")
    with pytest.raises(datasheet.DatasheetError, match="different codes"):
        datasheet.held_gain_table(tmp_path)
    mixed.write_text("code = 14\n")
    with pytest.raises(datasheet.DatasheetError, match="ripple_db"):
        datasheet.held_gain_table(tmp_path)
    mixed.unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.held_gain_table(tmp_path)


FLOW_ROWS = [{"name": f"{kind}_{corner}", "figure": f"flow.{kind}_slack_{corner}_ns", "min": 0, "unit": "ns",
              "about": f"{kind} {corner}"} for corner in ("slow", "fast") for kind in ("setup", "hold")]


def test_flow_rows_name_the_flows_corner_and_others_keep_theirs():
    rows = FLOW_ROWS + [{"name": "power", "figure": "chan.power_mw", "max": 2.4, "unit": "mW", "about": "power"}]
    values = {"setup_slow": [("tt", 4.3934)], "hold_slow": [("tt", 0.8709)],
              "setup_fast": [("tt", 4.8117)], "hold_fast": [("tt", 0.0979)], "power": [("tt", 2.0486)]}
    report = {"checks": {"spec": {"items": [{"name": row["name"], "status": "pass"} for row in rows]}}}
    lines = datasheet.spec_table(rows, values, report).splitlines()[2:]
    assert [line.split(" | ")[3] for line in lines] == [
        "4.3934 ns (slow)", "0.8709 ns (slow)", "4.8117 ns (fast)", "0.0979 ns (fast)", "2.0486 mW (tt)"]
    # the typical column keeps no place
    assert lines[0].split(" | ")[2] == "4.3934 ns"


def test_flow_corner_only_from_a_flow_figure_and_only_at_tt():
    assert datasheet.where_text({"name": "r", "figure": "ac.slow_fast_pct"}, "ss") == "ss"
    assert datasheet.where_text({"name": "r", "figure": "flow.violations"}, "tt") == "tt"
    assert datasheet.where_text({"name": "r", "figure": "flow.setup_slowest_ns"}, "tt") == "tt"
    assert datasheet.where_text(FLOW_ROWS[1], "tt") == "slow"
    assert datasheet.where_text(FLOW_ROWS[2], "tt") == "fast"
    with pytest.raises(datasheet.DatasheetError, match="not at tt"):
        datasheet.where_text(FLOW_ROWS[0], "ss")


def test_sections_table_gives_each_sections_area_and_fails_on_a_missing_figure():
    reports = [("pole1", {"verdict": "PASS", "figures": {"pole1.area_um2": 120802.7, "pole1.wiring_fF": 11602.5}}),
               ("pole2", {"verdict": "FAIL", "figures": {"pole2.area_um2": 122190.2, "pole2.wiring_fF": 10811.0}})]
    lines = datasheet.sections_table(reports).splitlines()
    assert lines[2:] == ["| pole1 | SIGNOFF PASS | 120803 | 11.60 |", "| pole2 | SIGNOFF FAIL | 122190 | 10.81 |"]
    reports[1][1]["figures"].pop("pole2.area_um2")
    with pytest.raises(datasheet.DatasheetError, match="pole2.area_um2"):
        datasheet.sections_table(reports)
