"""Post script of the `conversion` bench: conversion time, power, conversions done and wrong codes.

Reads conversion_waves.txt and the .meas results in run.log from the run folder. A conversion n samples at
the n-th falling clk; its time is from that edge (vdd/2) to the ninth decision (the SAR's done9 rising
through vdd/2); its code is what the output register shows after the next rising clk. The held input
is the top plates' difference just before the first fire. The ideal quantizer takes the channel's own
gain and offset from a least-squares fit of code on held input over the 32 conversions, then converts
the held input with the ideal redundant search (model/metrics.py); a code more than 1 LSB from it is
an error (design review R3, R5). t_conv_ns and power_mw are printed only when all 32 conversions are
done and none is wrong (second review, case 1): a wrong or cut conversion has no conversion time.
"""

import numpy as np

from waves import BenchError, deck_param, corner_value, crossings, main, read_measures, read_wrdata, run_dir, value_at
from model.metrics import WEIGHTS, ideal_codes

NWARM = deck_param("conversion.sp", "nwarm")   # warm-up periods of the deck
NCONV = deck_param("conversion.sp", "ntone")
NAMES = ["clk", "topp", "topn", "clk_a", "done9", "done"] + [f"d{k}" for k in range(8, -1, -1)]


def body():
    d = run_dir()
    w = read_wrdata(d / "conversion_waves.txt", NAMES)
    s = read_measures(d / "run.log", ["ivdd", "ivref"])
    vdd, vref = corner_value("vdd"), corner_value("vref")
    t = w["time"]
    half = vdd / 2
    falls = crossings(t, w["clk"], half, rising=False)
    rises = crossings(t, w["clk"], half, rising=True)
    if falls.size < NWARM + NCONV:
        raise BenchError(f"{falls.size} sampling edges, {NWARM + NCONV} expected")
    fire = crossings(t, w["clk_a"], half, rising=True)
    done9 = crossings(t, w["done9"], half, rising=True)
    tconv, held, codes, dones = [], [], [], []
    for n in range(NWARM, NWARM + NCONV):
        ts = falls[n]
        nxt = rises[rises > ts]
        if nxt.size == 0:
            raise BenchError(f"no rising clk after conversion {n}")
        tr = nxt[0]
        f = fire[(fire > ts) & (fire < tr)]
        if f.size == 0:
            raise BenchError(f"conversion {n}: comparator A never fired")
        held.append(float(value_at(t, w["topp"] - w["topn"], f[0] - 20e-12)))
        dn = done9[(done9 > ts) & (done9 < tr)]
        tconv.append(dn[0] - ts if dn.size else np.inf)
        tread = tr + 5e-9                                  # the register's outputs, settled
        bits = [int(value_at(t, w[f"d{k}"], tread) > half) for k in range(8, -1, -1)]
        codes.append(int(np.dot(bits, WEIGHTS)))
        dones.append(int(value_at(t, w["done"], tread) > half))
    held, codes = np.array(held), np.array(codes)
    # the channel's gain (LSB) and offset from the codes themselves: code + 0.5 = held/lsb + 128 - off
    a, b = np.polyfit(held, codes + 0.5, 1)
    lsb = 1.0 / a
    ideal = ideal_codes(held / lsb + (b - 128.0))
    errors = int(np.sum(np.abs(codes - ideal) > 1))
    done_count = int(sum(dones))
    print(f"done_count = {done_count}")
    print(f"code_errors = {errors}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    if done_count == NCONV and errors == 0 and np.all(np.isfinite(tconv)):
        power = -(s["ivdd"] * vdd + s["ivref"] * vref)
        print(f"t_conv_ns = {max(tconv) * 1e9:.3f}")
        print(f"power_mw = {power * 1e3:.4f}")
    else:
        bad = [n for n in range(NCONV) if not dones[n] or abs(codes[n] - ideal[n]) > 1]
        print(f"# no t_conv_ns or power_mw: conversions {bad} not done or wrong")


main(body)
