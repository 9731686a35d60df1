"""Inner tap rows of tall arrays"""

# LU.a and LU.b, nm. Only the distance across the rows is counted, because an array drawn without its ring
# can stand in an island much wider than itself.
LATCHUP_REACH = 20000


def farthest_from_ties(span, ties):
    """Largest vertical distance from a point of span (y0, y1) to the nearest tie edge below or above it."""
    low, high = span
    below = max((top for _, top in ties if top <= low), default=None)
    above = min((bottom for bottom, _ in ties if bottom >= high), default=None)
    if below is None or above is None:
        return float("inf")
    middle = min(max((below + above) / 2, low), high)
    return min(middle - below, above - middle)


def tap_choices(count):
    """Sets of row gaps for tap rows that keep the array symmetric about its centre, fewest taps first.

    Gap g lies between row g - 1 and row g, counted from the bottom.
    """
    pairs = sorted({tuple(sorted({gap, count - gap})) for gap in range(1, count)},
                   key=lambda pair: abs(pair[0] - count / 2))
    choices = []
    for mask in range(1 << len(pairs)):
        gaps = sorted({gap for index, pair in enumerate(pairs) if mask >> index & 1 for gap in pair})
        choices.append(gaps)
    return sorted(choices, key=len)


def stack_rows(rows, taps, gap, clearance, height):
    """Origins of rows given as (below, above) their origin, bottom first, gap apart; a tap row of the given
    height stands in each gap of taps, clearance from the rows beside it. Returns the origins and the taps' spans."""
    origins, spans = [], []
    previous_top = -gap
    for index, (below, above) in enumerate(rows):
        if index in taps:
            low = previous_top + clearance
            spans.append((low, low + height))
            previous_top = low + height + clearance - gap
        origin = previous_top + gap + below
        origins.append(origin)
        previous_top = origin + above
    return origins, spans


def choose_taps(count, reach_of):
    """The first gaps of tap_choices(count) whose reach_of(gaps) is within LATCHUP_REACH, with that reach;
    None and the least reach found when no choice is."""
    least = None
    for gaps in tap_choices(count):
        reach = reach_of(gaps)
        if reach <= LATCHUP_REACH:
            return gaps, reach
        least = reach if least is None else min(least, reach)
    return None, least
