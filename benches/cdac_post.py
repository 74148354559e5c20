"""Post script of the `cdac` bench: the CDAC's step weights in LSB and the DNL they give the search.

Reads the CDACSTEP lines that benches/cdac.sp echoes into run.log: for each of the 16 pulses (bp[k],
then bn[k], k = 7..0) the differential top-plate voltage vd before the pulse, half-way through and at
its end. For decision j = 1..8 (bit k = 8 - j):

    s_dn(j) = vd_before - vd_end  of bp[k]   (the P side was higher: the difference falls)
    s_up(j) = vd_end - vd_before  of bn[k]   (the N side was higher: the difference rises)
    W(j)    = s_dn(j) + s_up(j)              (the distance between the two residues decision j leaves)
    LSB     = (W(1) + ... + W(8)) / 254      (254 = 120 + 64 + 32 + 16 + 8 + 8 + 4 + 2: the ideal sum,
                                              so the gain of the whole array is not counted as DNL)
    w_j     = W(j) / LSB

The search is the ideal redundant SAR of model/metrics.py with the measured steps in LSB:

    r_1 = v;  b_j = [r_j > 0];  r_(j+1) = r_j - s_dn(j)/LSB if b_j else r_j + s_up(j)/LSB;  b_9 = [r_9 > 0]

decoded with the ideal output weights (metrics.decisions_to_codes, WEIGHTS 120 64 32 16 8 8 4 2 1).
With s_dn = s_up = WEIGHTS/2 it is metrics.sar_convert itself: each run checks that it gives
metrics.ideal_codes on the whole ramp. DNL: a ramp of inputs v from -130 to +130 LSB in steps of
0.0005 LSB; the width of code c is the share of the ramp that gives c (a code split in two pieces by
the redundancy counts both); DNL(c) = width(c) / mean width of codes 1..254 - 1 (codes 0 and 255 are
open), a missing code -1.

Prints w1 .. w8 (LSB), dnl_lsb (largest |DNL| of codes 1..254), and '#' lines: the LSB in mV, the
asymmetry s_dn - s_up and the settling (end less half-way) of each step. Exits non-zero when the log
is missing, a step is absent or of the wrong sign, the transient ran more than once, or the
search check fails.
"""
import re

import numpy as np

from waves import BenchError, main, run_dir
from model.metrics import WEIGHTS, decisions_to_codes, ideal_codes

NSTEP = 8
IDEAL_SUM = int(np.sum(WEIGHTS[:NSTEP]))       # 254
DV = 5e-4                                      # ramp step, LSB
V_SPAN = 130.0                                 # ramp from -V_SPAN to +V_SPAN, LSB


def read_steps(text):
    """{(bit, dir): (before, mid, end)} from the CDACSTEP lines, all 16 of them."""
    steps = {}
    for m in re.finditer(r"^CDACSTEP\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M):
        bit, d = int(float(m.group(2))), int(float(m.group(3)))
        vals = tuple(float(m.group(k)) for k in (4, 5, 6))
        if not all(np.isfinite(vals)):
            raise BenchError(f"step bit {bit} dir {d}: a value is not a number")
        steps[(bit, d)] = vals
    want = {(b, d) for b in range(NSTEP) for d in (0, 1)}
    if set(steps) != want:
        raise BenchError(f"run.log holds {len(steps)} of the 16 CDACSTEP lines")
    return steps


def search(v, s_dn, s_up):
    """Decisions of the redundant search for inputs v (LSB) with measured steps (LSB), MSB first."""
    r = np.asarray(v, dtype=float).copy()
    bits = np.zeros((r.size, len(WEIGHTS)), dtype=int)
    for j in range(len(WEIGHTS)):
        bits[:, j] = r > 0
        if j < NSTEP:
            r = np.where(bits[:, j] == 1, r - s_dn[j], r + s_up[j])
    return bits


def dnl(codes):
    """DNL of codes 1..254 from a uniform ramp's codes (histogram of widths)."""
    counts = np.bincount(codes, minlength=256).astype(float)
    inner = counts[1:255]
    mean = np.mean(inner)
    if mean <= 0:
        raise BenchError("the ramp gives no inner code")
    return inner / mean - 1.0


def body():
    log = run_dir() / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    text = log.read_text()
    n_tran = text.count("Initial Transient Solution")
    if n_tran != 1:
        raise BenchError(f"run.log shows {n_tran} transients, one expected")
    steps = read_steps(text)
    # decision j = 1..8 switches bit k = 8 - j; dir 0 is bp[k] (difference falls), 1 is bn[k]
    s_dn = np.array([steps[(NSTEP - 1 - j, 0)][0] - steps[(NSTEP - 1 - j, 0)][2] for j in range(NSTEP)])
    s_up = np.array([steps[(NSTEP - 1 - j, 1)][2] - steps[(NSTEP - 1 - j, 1)][0] for j in range(NSTEP)])
    settle = np.array([[steps[(NSTEP - 1 - j, d)][2] - steps[(NSTEP - 1 - j, d)][1] for d in (0, 1)]
                       for j in range(NSTEP)])
    if np.any(s_dn <= 0) or np.any(s_up <= 0):
        raise BenchError(f"a step has the wrong sign: s_dn {s_dn}, s_up {s_up} V")
    w_v = s_dn + s_up
    lsb = np.sum(w_v) / IDEAL_SUM
    w = w_v / lsb

    v = np.arange(-V_SPAN, V_SPAN + DV / 2, DV) + DV / 3      # off the ideal transitions
    # the search with ideal steps must be the model's own
    if not np.array_equal(decisions_to_codes(search(v, WEIGHTS[:NSTEP] / 2, WEIGHTS[:NSTEP] / 2)),
                          ideal_codes(v)):
        raise BenchError("the search with ideal steps differs from model.metrics.ideal_codes")
    codes = decisions_to_codes(search(v, s_dn / lsb, s_up / lsb))
    d = dnl(codes)
    worst = int(np.argmax(np.abs(d))) + 1

    print(f"# LSB {lsb * 1e3:.5f} mV (full scale 254 LSB = {np.sum(w_v) * 1e3:.3f} mV of steps)")
    print("# s_dn - s_up (LSB): " + " ".join(f"{x:+.4f}" for x in (s_dn - s_up) / lsb))
    print("# settling, end less half-way (LSB): " + " ".join(f"{x:+.5f}" for x in settle.ravel() / lsb))
    print(f"# worst DNL at code {worst}: {d[worst - 1]:+.4f} LSB; missing codes: {int(np.sum(d <= -1))}")
    for j in range(NSTEP):
        print(f"w{j + 1} = {w[j]:.5f}")
    print(f"dnl_lsb = {np.max(np.abs(d)):.5f}")


main(body)
