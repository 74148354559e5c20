"""Plates' common mode at the fires, by corner: the offset bench's search and residual points.

In calibration the short's bootstrap draws charge from the plates as it closes, which lowers their
common mode; conversion spans a range. The values are what `calshort` (calibration, its lowest value)
and `conversion` (20 and 25 MS/s) measured on the drawn pair on 2026-12-21, rounded outward to
0.5 mV (tt's low end from its 20 MS/s run in the CI run of 78923b9, 0.8763 V); both benches print
whether their figures still lie inside (cm_in_table), so a change that moves them fails a row.
"""

CM = {  # corner: (calibration, (conversion low, conversion high)), V
    "tt": (0.8753, (0.876, 0.884)),
    "ss_cold": (0.8858, (0.888, 0.892)),
    "ss_hot": (0.8819, (0.8835, 0.887)),
    "ff_cold": (0.8632, (0.8625, 0.8685)),
    "ff_hot": (0.8599, (0.865, 0.8705)),
}
# a corner not in the table (the crossed corners) takes the widest pairing
ENVELOPE = (min(c for c, _ in CM.values()), (min(lo for _, (lo, _) in CM.values()),
                                             max(hi for _, (_, hi) in CM.values())))
# calibration: the lowest common mode at a fire lies within this of the table's value (the residual
# moves by about 0.04 mV a mV of common-mode error, design review L2)
CAL_TOLERANCE = 2e-3
# conversion: every fire's common mode lies inside the table's range widened by this
CONV_TOLERANCE = 0.5e-3


def corner_cm(corner):
    """(calibration, (conversion low, high)) for a corner, and whether it is in the table."""
    return CM.get(corner, ENVELOPE), corner in CM


def cal_inside(corner, cm_min):
    cal, _ = corner_cm(corner)[0]
    return abs(cm_min - cal) <= CAL_TOLERANCE


def conv_inside(corner, cm_min, cm_max):
    _, (lo, hi) = corner_cm(corner)[0]
    return lo - CONV_TOLERANCE <= cm_min and cm_max <= hi + CONV_TOLERANCE
