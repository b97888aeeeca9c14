UNITS = 13
OCTANTS = 8
CODES = UNITS * OCTANTS


def rotator_map(code):
    """Return (sa, sb, w) for CODE: one-hot side selects and the thirteen steering bits.

    Octant n = code // 13 spans 45*n to 45*(n + 1) degrees. In an even octant side A holds
    the start phase and side B the end phase, in an odd octant the other way round, and
    k = code % 13 units sit on the end side. Side A's pairs are (ph0,ph4) (ph2,ph6) (ph4,ph0)
    (ph6,ph2) and side B's (ph1,ph5) (ph3,ph7) (ph5,ph1) (ph7,ph3), so octant n starts on
    phase n and ends on phase n + 1.

    At the first code of an octant the side that is about to take units is empty, and its
    select already points at the octant's end phase. The select therefore changes between
    code 13n - 1 and 13n together with the last unit leaving that side: the logic must put
    the select change in a word of its own, after the weights going up and before them
    going down, so that it always lands while that side carries no unit.
    """
    if not isinstance(code, int) or isinstance(code, bool):
        raise TypeError(f"rotator code must be an int, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"rotator code {code} outside 0..{CODES - 1}")

    octant, k = divmod(code, UNITS)
    start, end = octant, octant + 1
    if octant % 2 == 0:
        a_phase, b_phase = start, end
        units_on_b = k
    else:
        a_phase, b_phase = end, start
        units_on_b = UNITS - k

    a_select = (a_phase // 2) % 4
    b_select = (b_phase // 2) % 4
    sa = [int(i == a_select) for i in range(4)]
    sb = [int(i == b_select) for i in range(4)]
    w = [int(i < units_on_b) for i in range(UNITS)]
    return sa, sb, w


def side_phase_deg(code):
    """Phases of sides A and B and the share of units on B, for CODE (for checking)."""
    sa, sb, w = rotator_map(code)
    a_deg = 90 * sa.index(1)
    b_deg = 45 + 90 * sb.index(1)
    return a_deg, b_deg, sum(w) / UNITS


def ideal_phase_deg(code):
    """Phase that a linear blend of the two sides gives, in degrees, 0 <= phase < 360."""
    a_deg, b_deg, share_b = side_phase_deg(code)
    offset = (b_deg - a_deg + 180) % 360 - 180
    return (a_deg + share_b * offset) % 360
