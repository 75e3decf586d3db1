"""Least charge that upsets a cell, by bracket and bisection over a trial that says whether a charge upsets it."""

import math
from dataclasses import dataclass, field

QMIN = 0.5e-15               # C, bottom of the bracket
QMAX = 200e-15               # C, top of the bracket
STEPS = 10                   # bisection steps between the bracket ends
SPAN = 2.0                   # a bracket started from a known figure reaches this factor either side

NO_UPSET = "no upset up to Qmax"
UPSET_BELOW = "upset below Qmin"


class SearchError(RuntimeError):
    pass


@dataclass
class Result:
    figure: float | None = None          # C, the least charge seen to upset
    outcome: str | None = None           # NO_UPSET or UPSET_BELOW, in place of a figure
    low: float | None = None             # C, the greatest charge seen not to upset
    trials: list = field(default_factory=list)

    def key(self):
        """Sort key: an upset below Qmin is least, no upset up to Qmax greatest, and figures by their low end."""
        if self.outcome == UPSET_BELOW:
            return (0, 0.0)
        if self.outcome == NO_UPSET:
            return (2, 0.0)
        return (1, self.figure if self.low is None else self.low)


def ends(start, qmin=QMIN, qmax=QMAX):
    """Tops in rising order and bottoms in falling order, each list ending at the bracket's own end."""
    if start is None:
        return [qmax], [qmin]
    if not (qmin < start < qmax):
        raise SearchError(f"start {start:g} C lies outside the bracket {qmin:g} to {qmax:g} C")
    tops = [q for q in (start * SPAN, qmax) if q <= qmax]
    bottoms = [q for q in (start / SPAN, qmin) if q >= qmin]
    return sorted(set(tops)), sorted(set(bottoms), reverse=True)


def search(trial, start=None, steps=STEPS, qmin=QMIN, qmax=QMAX):
    """Both ends of the bracket first, then a geometric bisection of a fixed count of steps.

    trial(q) returns True when a charge q upsets the output. A start narrows the bracket to
    SPAN either side of it, and an end that does not hold widens it to qmin or qmax.
    """
    result = Result()

    def run(charge):
        upset = trial(charge)
        if not isinstance(upset, bool):
            raise SearchError(f"trial at {charge:g} C gave {upset!r}, not a decision")
        result.trials.append((charge, upset))
        return upset

    tops, bottoms = ends(start, qmin, qmax)
    low = high = None

    # TOP END
    for charge in tops:
        if run(charge):
            high = charge
            break
        low = charge
    if high is None:
        result.outcome, result.low = NO_UPSET, low
        return result

    # BOTTOM END
    if low is None:
        for charge in bottoms:
            if charge >= high:
                continue
            if not run(charge):
                low = charge
                break
            high = charge
        if low is None:
            result.outcome = UPSET_BELOW
            return result

    # BISECTION
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if run(middle):
            high = middle
        else:
            low = middle
    result.figure, result.low = high, low
    return result


def least(items, result=lambda item: item):
    """The item whose result is least, outcomes included; the first one is kept on a tie."""
    items = list(items)
    if not items:
        raise SearchError("no result to pick the least of")
    return min(items, key=lambda item: result(item).key())
