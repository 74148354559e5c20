"""Post script of the `calshort` bench: the top plates' difference at each fire in cal.

Reads calshort_waves.txt. A fire is a comparator clock (clk_a or clk_b) rising through 10 % of vdd,
where its input pair starts to integrate. Counts the fires of the conversions after the first (which
starts from power-up), requires nine a conversion, and prints plate_diff_uv, the largest magnitude,
and the plates' common mode at those fires (cm_fire_min_v, cm_fire_max_v: the common mode that the
calibration search sees, for the offset bench's parameters, design review L2).
"""

import numpy as np

from waves import BenchError, deck_param, corner_value, crossings, main, read_wrdata, run_dir, value_at

NWARM = deck_param("calshort.sp", "nwarm")   # warm-up periods of the deck
NCONV = deck_param("calshort.sp", "nconv")
NAMES = ["clk", "topp", "topn", "clk_a", "clk_b", "short"]


def body():
    d = run_dir()
    w = read_wrdata(d / "calshort_waves.txt", NAMES)
    vdd = corner_value("vdd")
    t = w["time"]
    falls = crossings(t, w["clk"], vdd / 2, rising=False)
    if falls.size < NWARM + NCONV:
        raise BenchError(f"{falls.size} sampling edges, {NWARM + NCONV} expected")
    t0 = falls[NWARM]
    fires = np.sort(np.r_[crossings(t, w["clk_a"], 0.1 * vdd, True), crossings(t, w["clk_b"], 0.1 * vdd, True)])
    fires = fires[fires > t0]
    if fires.size < 9 * NCONV:
        raise BenchError(f"{fires.size} fires in {NCONV} conversions, {9 * NCONV} expected")
    diff = np.abs(value_at(t, w["topp"] - w["topn"], fires))
    cm = value_at(t, 0.5 * (w["topp"] + w["topn"]), fires)
    print(f"fires = {fires.size}")
    print(f"cm_fire_min_v = {np.min(cm):.4f}")
    print(f"cm_fire_max_v = {np.max(cm):.4f}")
    print(f"plate_diff_uv = {np.max(diff) * 1e6:.3f}")


main(body)
