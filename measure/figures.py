"""The `name = number` lines that decks, post scripts and our checks print, read into a dict."""

import math
import re

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    """A `name = value` line whose value is not a finite number."""


def read(text, source):
    """{name: value} of every `name = number` line in text; a garbled or non-finite number fails, naming source."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FigureError(f"{source}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{source}: {match[1]} is not finite")
        found[match[1]] = value
    return found


def lines(text, source):
    """Every `name = number` line of text, stripped, in order and as printed (a name may repeat); a garbled or
    non-finite number fails, naming source."""
    read(text, source)
    return [line.strip() for line in text.splitlines() if _FIGURE.match(line)]
