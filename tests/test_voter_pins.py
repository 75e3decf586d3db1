import re
from itertools import combinations
from pathlib import Path

import pytest

LEF = Path(__file__).resolve().parents[1] / "lef" / "HMAJ3_X1.lef"
LEAST_SPACING = 1.0            # copies of a voted net reach the voter under SEP.a


def pin_rects(text, pin):
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.MULTILINE | re.DOTALL)
    assert block, f"no PIN {pin}"
    return [tuple(map(float, found)) for found in re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+) ;",
                                                             block.group(1))]


def envelope(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def spacing(first, second):
    """Distance between the envelopes of two pins, which never exceeds that of the pins."""
    a, b = envelope(first), envelope(second)
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5


def test_spacing_of_boxes():
    left = [(0.0, 0.0, 1.0, 1.0)]
    assert spacing(left, [(2.0, 0.0, 3.0, 1.0)]) == pytest.approx(1.0)
    assert spacing([(2.0, 0.0, 3.0, 1.0)], left) == pytest.approx(1.0)
    assert spacing(left, [(1.6, 1.8, 2.0, 2.0)]) == pytest.approx(1.0)
    assert spacing(left, [(1.9, 0.0, 3.0, 1.0)]) < LEAST_SPACING
    assert spacing(left, [(0.5, 0.5, 3.0, 1.0)]) == 0.0


@pytest.mark.parametrize("first, second", list(combinations("ABC", 2)))
def test_voter_inputs_far_apart(first, second):
    text = LEF.read_text()
    assert spacing(pin_rects(text, first), pin_rects(text, second)) >= LEAST_SPACING
