"""Calibration conversions of the channel: plates, decisions done, common mode.

Reads calshort_waves.txt. A fire is a comparator clock (clk_a or clk_b) rising through 10 % of vdd,
where its input pair starts to integrate. The conversions after the warm-up are measured: each must
fire five times (a conversion in cal makes decisions 1 to 5) and is done when the output register
holds done after the rising clk. The record has nconv conversions at 20 MS/s and then nconv at 25 MS/s.
"""

import os

import numpy as np

from cmtable import cal_inside, corner_cm
from waves import BenchError, corner_value, crossings, read_wrdata, value_at

NAMES = ["clk", "topp", "topn", "clk_a", "clk_b", "donein", "done"]
FIRES = 5                 # decisions a conversion in cal


def rate(t, w, vdd, falls, rises, fires, ready, first, count, tag):
    """Fires, done count and latest decision 5 of the conversions first .. first + count - 1."""
    measured, done, t_done = [], 0, []
    for n in range(first, first + count):
        ts = falls[n]
        later = rises[rises > ts]
        if later.size == 0:
            raise BenchError(f"no rising clk after conversion {n}")
        tr = later[0]
        f = fires[(fires > ts) & (fires < tr)]
        measured.append(f)
        r = ready[(ready > ts) & (ready < tr)]
        t_done.append(r[0] - ts if r.size else np.inf)
        # the register's output, settled after the rising clk and before the next sampling edge
        done += int(value_at(t, w["done"], tr + 5e-9) > vdd / 2)
        print(f"# conversion {n}{tag}: {f.size} fires, decision 5 at "
              f"{(r[0] - ts) * 1e9 if r.size else float('nan'):.3f} ns, rising clk at {(tr - ts) * 1e9:.3f} ns")
    if any(f.size < FIRES for f in measured):
        print(f"# fewer than {FIRES} fires in a conversion: the plates are judged at the fires made")
    print(f"done_count{tag} = {done}")
    if np.all(np.isfinite(t_done)):
        print(f"t_cal{tag}_ns = {max(t_done) * 1e9:.3f}")
    return np.concatenate(measured)


def analyse(d, nwarm, nconv):
    """The conversions after the warm-up: nconv at 20 MS/s, then nconv at 25 MS/s (suffix _25)."""
    w = read_wrdata(d / "calshort_waves.txt", NAMES)
    vdd = corner_value("vdd")
    t = w["time"]
    falls = crossings(t, w["clk"], vdd / 2, rising=False)
    rises = crossings(t, w["clk"], vdd / 2, rising=True)
    if falls.size < nwarm + 2 * nconv:
        raise BenchError(f"{falls.size} sampling edges, {nwarm + 2 * nconv} expected")
    fires = np.sort(np.r_[crossings(t, w["clk_a"], 0.1 * vdd, True), crossings(t, w["clk_b"], 0.1 * vdd, True)])
    ready = crossings(t, w["donein"], vdd / 2, True)
    fires = np.concatenate([rate(t, w, vdd, falls, rises, fires, ready, nwarm, nconv, ""),
                            rate(t, w, vdd, falls, rises, fires, ready, nwarm + nconv, nconv, "_25")])
    if fires.size == 0:
        raise BenchError("no fire in the measured conversions")
    diff = np.abs(value_at(t, w["topp"] - w["topn"], fires))
    cm = value_at(t, 0.5 * (w["topp"] + w["topn"]), fires)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (cm_cal, _), listed = corner_cm(corner)
    print(f"# offset bench's calibration common mode {cm_cal} V{'' if listed else ' (corner not in its table)'}")
    print(f"fires = {fires.size}")
    print(f"cm_fire_min_v = {np.min(cm):.4f}")
    print(f"cm_fire_max_v = {np.max(cm):.4f}")
    print(f"cm_in_table = {int(cal_inside(corner, np.min(cm)))}")
    print(f"plate_diff_uv = {np.max(diff) * 1e6:.3f}")
