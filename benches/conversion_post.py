"""The `conversion` bench's analysis: conversion time, power, conversions done, wrong codes, full scale.

benches/conversion.py runs the deck and then this; it reads conversion_waves.txt and the averages
the deck echoed into conversion.log, from the run folder. A
conversion n samples at the n-th falling clk; its time is from that edge (vdd/2) to the ninth
decision (the SAR's done9 rising through vdd/2); its code is what the output register shows after
the next rising clk. The held input is the top plates' difference 100 ps before the first fire.
A least-squares line of code on held input gives the channel's gain and offset; a code is wrong when
it lies more than 0.75 LSB from that line (0.5 LSB of quantization and 0.25 for reading the held
input: design review L4), so a code 1 LSB off fails. The line's slope gives the channel's
differential full scale, 256 LSB (full_scale_vpp; own row: at least 1.2 Vpp). The plates' common
mode at every fire of A and B is printed (cm_fire_min_v, cm_fire_max_v) for the offset bench's
parameters (design review L2), with cm_in_table = 1 while they lie inside the offset bench's
table (benches/cmtable.py). t_conv_ns and power_mw are printed only when all 32 conversions are
done and none is wrong (second review, case 1): a wrong or cut conversion has no conversion time.
"""

import numpy as np

import os

from cmtable import conv_inside
from waves import BenchError, deck_param, corner_value, crossings, read_measures, read_wrdata, value_at
from model.metrics import WEIGHTS

NWARM = deck_param("conversion.sp", "nwarm")   # warm-up periods of the deck
NCONV = deck_param("conversion.sp", "ntone")
NAMES = ["clk", "topp", "topn", "clk_a", "clk_b", "done9", "done"] + [f"d{k}" for k in range(8, -1, -1)]
# the held input is read this long before comparator A's clock crosses vdd/2 at the first fire: 20 ps
# read part of A's kickback at the sf crossings (design notes, crossed corners)
T_HELD = 100e-12


def analyse(d, nconv=NCONV):
    """The record's nconv conversions after the warm-up (the deck's ntone unless a row sets it)."""
    w = read_wrdata(d / "conversion_waves.txt", NAMES)
    s = read_measures(d / "conversion.log", ["ivdd", "ivref"])
    vdd, vref = corner_value("vdd"), corner_value("vref")
    t = w["time"]
    half = vdd / 2
    falls = crossings(t, w["clk"], half, rising=False)
    rises = crossings(t, w["clk"], half, rising=True)
    if falls.size < NWARM + nconv:
        raise BenchError(f"{falls.size} sampling edges, {NWARM + nconv} expected")
    fire = crossings(t, w["clk_a"], half, rising=True)
    done9 = crossings(t, w["done9"], half, rising=True)
    tconv, held, codes, dones = [], [], [], []
    for n in range(NWARM, NWARM + nconv):
        ts = falls[n]
        nxt = rises[rises > ts]
        if nxt.size == 0:
            raise BenchError(f"no rising clk after conversion {n}")
        tr = nxt[0]
        f = fire[(fire > ts) & (fire < tr)]
        if f.size == 0:
            raise BenchError(f"conversion {n}: comparator A never fired")
        held.append(float(value_at(t, w["topp"] - w["topn"], f[0] - T_HELD)))
        dn = done9[(done9 > ts) & (done9 < tr)]
        tconv.append(dn[0] - ts if dn.size else np.inf)
        tread = tr + 5e-9                                  # the register's outputs, settled
        bits = [int(value_at(t, w[f"d{k}"], tread) > half) for k in range(8, -1, -1)]
        codes.append(int(np.dot(bits, WEIGHTS)))
        dones.append(int(value_at(t, w["done"], tread) > half))
    held, codes = np.array(held), np.array(codes)
    # the channel's gain and offset from the codes themselves: code + 0.5 = a held + b (a = 1 / LSB)
    a, b = np.polyfit(held, codes + 0.5, 1)
    if not a > 0:
        raise BenchError(f"code does not rise with the held input (slope {a:g} per V)")
    lsb = 1.0 / a
    dev = codes + 0.5 - (a * held + b)
    errors = int(np.sum(np.abs(dev) > 0.75))
    done_count = int(sum(dones))
    # the plates' common mode at every fire after the first sampling edge of the record
    fires = np.r_[fire, crossings(t, w["clk_b"], half, rising=True)]
    fires = fires[(fires > falls[NWARM]) & (fires < falls[NWARM + nconv - 1] + 40e-9)]
    if fires.size < 9 * nconv:
        raise BenchError(f"{fires.size} fires in {nconv} conversions, {9 * nconv} expected")
    cm = value_at(t, 0.5 * (w["topp"] + w["topn"]), fires - 20e-12)
    print(f"done_count = {done_count}")
    print(f"code_errors = {errors}")
    print(f"worst_code_dev_lsb = {np.max(np.abs(dev)):.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"full_scale_vpp = {256 * lsb:.4f}")
    print(f"cm_fire_min_v = {np.min(cm):.4f}")
    print(f"cm_fire_max_v = {np.max(cm):.4f}")
    # the offset bench's common-mode table still covers these fires
    print(f"cm_in_table = {int(conv_inside(os.environ.get('SIGNOFF_CORNER', ''), np.min(cm), np.max(cm)))}")
    if done_count == nconv and errors == 0 and np.all(np.isfinite(tconv)):
        power = -(s["ivdd"] * vdd + s["ivref"] * vref)
        print(f"t_conv_ns = {max(tconv) * 1e9:.3f}")
        print(f"power_mw = {power * 1e3:.4f}")
    else:
        bad = [n for n in range(nconv) if not dones[n] or abs(dev[n]) > 0.75]
        print(f"# no t_conv_ns or power_mw: conversions {bad} not done or wrong")

