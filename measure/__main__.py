"""Figures read from a deck's log: model.bench prints dc's and ripple's after those whole-ADC decks, and
`python3 -m measure dc LOG`, `ripple LOG` or `scurve LOG` reads a kept log again.

They give figures as `name = number`. Any missing or garbled value raises an error (on the command line: why, on
stderr, and exit 1), so a bench fails rather than passing on a wrong figure.
"""

import sys

from . import codes, scurve


def dc(text):
    vins, found = codes.paired(text, "vin", "code", least=8)
    return {
        "code_error_lsb": codes.code_error_lsb(vins, found),
        "line_error_lsb": codes.line_error_lsb(vins, found),
        "gain_error_pct": codes.gain_error_pct(vins, found),
    }


def ripple(text):
    # The ripple deck pairs each of its three inputs with both ripple polarities: six pairs.
    quiet, disturbed = codes.paired(text, "code", "rcode", least=6)
    return {"code_shift_lsb": codes.code_shift_lsb(quiet, disturbed)}


JOBS = {"dc": dc, "ripple": ripple, "scurve": scurve.figures}


def main(argv):
    if len(argv) != 2 or argv[0] not in JOBS:
        print(f"usage: python3 -m measure {{{'|'.join(JOBS)}}} LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1], errors="replace") as handle:
            text = handle.read()
        figures = JOBS[argv[0]](text)
    except (OSError, codes.MeasureError) as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
