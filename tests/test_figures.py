"""Short tests of measure/figures.py, the `name = number` reader."""

import pytest

from measure import figures


def test_known_lines_read_and_others_pass_by():
    text = "noise_uv = 212.5\n  gain = 1.2e1 \nrow preamp_gain, met: 12 V/V\nx=-3\n"
    assert figures.read(text, "deck") == {"noise_uv": 212.5, "gain": 12.0, "x": -3.0}


def test_a_later_line_of_the_same_name_wins():
    assert figures.read("a = 1\na = 2\n", "deck") == {"a": 2.0}


@pytest.mark.parametrize("line", ["gain = 12,5", "gain = nan", "gain = inf", "gain = 12mV"])
def test_a_garbled_or_non_finite_value_fails(line):
    with pytest.raises(figures.FigureError, match="deck"):
        figures.read(line, "deck")


def test_nothing_to_read_is_empty_not_zero():
    assert figures.read("", "deck") == {}


def test_lines_keep_every_line_in_order_as_printed():
    text = "code = 512\nrow x, met\n  rcode = 513 \ncode = 3.0e2\n"
    assert figures.lines(text, "deck") == ["code = 512", "rcode = 513", "code = 3.0e2"]


def test_lines_fail_on_a_garbled_value():
    with pytest.raises(figures.FigureError, match="deck"):
        figures.lines("code = 512\ncode = 5l2\n", "deck")
