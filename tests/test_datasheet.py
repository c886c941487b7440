"""Short tests of measure/datasheet.py: a values.csv with known values, both orders, and bad input."""

import pytest

from measure import datasheet


def write_values(path, extra=()):
    lines = ["row,where,value,unit,netlist"]
    for label, row, how, fmt, source in datasheet.LINES:
        if how == "product":
            continue
        for corner in datasheet.CORNERS:
            if how == "value":
                lines.append(f"{row},{corner},1,x,schematic")
            else:
                lines.append(f"{row},{corner} sample 1,1,x,schematic")
                lines.append(f"{row},{corner} sample 2,1,x,schematic")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_one_value_a_corner_and_a_crossing_left_out(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "v.csv", ["preamp_gain,ff_hot vdd=1.08,8.4,V/V,schematic",
                                                                     'spread,"ss_cold, sigma of 20 samples",4.9,codes,x']))
    assert "preamp_gain" not in values
    assert values["spread"] == {"ss_cold": [4.9]}
    assert values["function"] == {"ss_cold": [1.0], "tt": [1.0], "ff_hot": [1.0]}


def test_range_worst_and_least_in_either_order():
    for values in ([-0.8, 0.3, 0.5], [0.5, 0.3, -0.8]):
        assert datasheet.cell(values, "range", "{:+.2f}") == "-0.80 to +0.50"
        assert datasheet.cell(values, "worst", "{:.2f}") == "-0.80"
        assert datasheet.cell(values, "least", "{:.1f}") == "-0.8"


def test_a_single_value_row_with_two_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell([1.0, 2.0], "value", "{:.1f}")


def test_table_puts_each_corner_in_its_column(tmp_path):
    path = write_values(tmp_path / "v.csv")
    text = path.read_text().replace("function,ss_cold,1,", "function,ss_cold,7,").replace("function,ff_hot,1,", "function,ff_hot,3,")
    path.write_text(text)
    out = datasheet.table(datasheet.read_values(path))
    line = next(row for row in out.splitlines() if row.startswith("| code error"))
    assert line.split(" | ")[1:4] == ["7", "1", "3"]


def test_missing_row_garbled_value_or_file_fails(tmp_path):
    path = write_values(tmp_path / "v.csv")
    text = path.read_text()
    path.write_text("\n".join(l for l in text.splitlines() if not l.startswith("noise,")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="noise"):
        datasheet.table(datasheet.read_values(path))
    path.write_text(text.replace("dnl,tt sample 1,1,", "dnl,tt sample 1,0.3x,"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_rewrite_needs_its_markers_and_keeps_the_rest(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text(f"# D\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    out = datasheet.rewrite(doc, "| t |", "abc1234", "2026-12-25")
    assert "old" not in out and "| t |" in out and "abc1234" in out and out.endswith("after\n")
    doc.write_text("# D\nno markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite(doc, "| t |", "abc1234", "2026-12-25")


def test_crossings_table_puts_each_corner_in_its_column_and_skips_others(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,where,value,unit,netlist\ngain,sf_cold,14.7,V/V,s\ngain,fs_hot,10.3,V/V,s\n"
                    "ready,tt,53.3,cycles,s\n")
    out = datasheet.crossings_table(datasheet.read_values(path), ["fs_hot", "sf_cold"]).splitlines()
    assert out[2] == "| gain | 10.3 | 14.7 |"
    assert len(out) == 3
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossings_table(datasheet.read_values(path), ["ss_1v32_cold"])


def test_untrimmed_sigma_is_the_code_sigma_times_the_step(tmp_path):
    path = write_values(tmp_path / "v.csv")
    text = path.read_text()
    text = text.replace("trim_code_spread,ss_cold,1,", "trim_code_spread,ss_cold,4,")
    text = text.replace("trim_step,ss_cold,1,", "trim_step,ss_cold,0.5,")
    text = text.replace("trim_step,ff_hot,1,", "trim_step,ff_hot,0.25,")
    path.write_text(text)
    out = datasheet.table(datasheet.read_values(path))
    line = next(row for row in out.splitlines() if row.startswith("| untrimmed offset sigma"))
    assert line.split(" | ")[1:4] == ["2.00", "1.00", "0.25"]


def test_untrimmed_sigma_blank_without_a_step_and_fails_on_two_values(tmp_path):
    values = {"trim_code_spread": {"tt": [4.0], "ff_hot": [3.0]}, "trim_step": {"tt": [0.5]}}
    rows = ("trim_code_spread", "trim_step")
    assert datasheet.product(values, rows, "tt", "{:.2f}") == "2.00"
    assert datasheet.product(values, rows, "ff_hot", "{:.2f}") == ""
    values["trim_step"]["tt"] = [0.5, 0.6]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.product(values, rows, "tt", "{:.2f}")


def test_gain_error_keeps_its_sign(tmp_path):
    path = write_values(tmp_path / "v.csv")
    path.write_text(path.read_text().replace("gain_error,tt,1,", "gain_error,tt,-1.35,"))
    out = datasheet.table(datasheet.read_values(path))
    line = next(row for row in out.splitlines() if row.startswith("| gain error"))
    assert line.split(" | ")[2] == "-1.35"
