#!/usr/bin/env python3
"""Bench `model` (command): SNDR of the Dunsar model (model/dunsar_model.py) at one corner.

The model's parameters come from short transistor runs at this corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (benches/modelsim.py), one ngspice process after another:
  - an 8-conversion record at 20 MS/s (SIGNOFF_TPERIOD if a row sets it) of a full-scale tone,
    M = 3, through the channel fixture (trims at code 32): the conversion check and the decision
    times (each decision's slowest valid, from the sampling edge) and the LSB (line of code on held
    input);
  - then the sampler fit (32 held samples, 5th-order polynomial and sampling instant), the trim
    step (comparators A and B at codes 31 and 32, offsetlib's bisection, nominal), and the
    comparator noise (noiselib: .noise at the start of integration, an ESTIMATE).
From the netlist: the CDAC's unit half-caps (dunsar_cdac's cap_mim_m3_1 instances, W and L).
Not measured: the sampling clock's jitter, 1 ps rms, is the architecture's budget (the clock comes
from the bench).

The conversion check comes first (second review, case 1): every conversion done and no code more than
0.75 LSB from the fitted line (as benches/conversion_post.py); otherwise the bench exits non-zero and
prints no SNDR.

Then the model converts a near-Nyquist full-scale tone (N = 1024, M = 511, 1.2 Vpp differential)
with every error source on, over DRAWS fixed-seed draws (CDAC units, the two trimmed offsets,
jitter, noise), and prints the lowest as sndr_db, with the parameters it used.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
# benches/ is on the path as this script's folder; waves puts the project's root ahead of it, so that
# `model` below is the package model/, not this script
from waves import BenchError, main, signoff_env  # noqa: E402
import modelsim as ms  # noqa: E402
import noiselib  # noqa: E402
import offsetlib  # noqa: E402
from model import dunsar_model as dm  # noqa: E402

N, M = 1024, 511          # the tone: coherent, near Nyquist
DRAWS = 20                # fixed-seed draws of mismatch, offsets, jitter and noise
SEED = 20261220
NCONV, NWARM = 8, 4       # the short transistor conversion


def seconds(text: str) -> float:
    """A SPICE time ('50n', '4e-08') in seconds."""
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([munp]?)s?\s*", text)
    if not m:
        raise BenchError(f"SIGNOFF_TPERIOD = {text!r} is not a time")
    return float(m.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[m.group(2)]


def short_runs(work: Path, vdd: float, vcm: float):
    """Sampler fit, trim step and noise estimate, one ngspice process after another."""
    fit, thd = ms.sampler_fit(work / "sampler")
    trim = ms.trim_pair(work / "trim")
    (work / "noise").mkdir(parents=True, exist_ok=True)
    try:
        noise = noiselib.estimate_uv(work / "noise", vdd, vcm, signoff_env("SIGNOFF_HEADER"),
                                     offsetlib.pair_netlist_file(), cell="dunsar_comppair", tag="model_noise")
    except noiselib.NoiseError as err:
        raise BenchError(f"noise estimate: {err}") from None
    return fit, thd, trim, noise


def body():
    work = Path(signoff_env("SIGNOFF_DIR"))
    vdd, vcm, vref = (float(signoff_env(f"SIGNOFF_{k}")) for k in ("VDD", "VCM", "VREF"))
    period = seconds(os.environ.get("SIGNOFF_TPERIOD") or "50n")
    # one process at a time: the sign-off's other runs hold the remaining cores
    conv = ms.conversion(work / "conversion", NCONV, NWARM, period)
    fit, thd, trim, noise = short_runs(work, vdd, vcm)

    # the conversion check (second review, case 1): no figure unless every code is done and right
    if conv["done_count"] != NCONV or conv["errors"] != 0 or not np.all(np.isfinite(conv["t_decision"])):
        raise BenchError(f"the transistor conversion check failed: {conv['done_count']} of {NCONV} done, "
                         f"{conv['errors']} codes more than {ms.CODE_TOL} LSB from the line "
                         f"(worst {np.max(np.abs(conv['dev'])):.3f} LSB): no SNDR")
    print(f"# transistor conversion check: {NCONV} conversions at {1e-6 / period:g} MS/s, "
          f"M = {NCONV // 2 - 1}, trims at code 32: all done, none more than {ms.CODE_TOL} LSB off")
    print(f"conv_done_count = {conv['done_count']}")
    print(f"conv_code_errors = {conv['errors']}")
    print(f"conv_worst_dev_lsb = {np.max(np.abs(conv['dev'])):.3f}")

    t_dec = tuple(float(x) for x in np.max(conv["t_decision"], axis=0))
    netlist = signoff_env("SIGNOFF_NETLIST")
    ch = dm.Channel(lsb_v=conv["lsb_v"], vref=vref, sampler=fit, cdac=dm.read_cdac(netlist),
                    trim_step_v=trim["step"], offsets_v=None, noise_v=noise["noise_uv"] * 1e-6,
                    jitter_s=dm.JITTER_BUDGET, t_decision_s=t_dec, period_s=period, track_s=ms.TTRACK)
    sndr = dm.sndr_draws(ch, N, M, ms.AMPLITUDE, math.radians(20), DRAWS, SEED)
    # the same draws with fewer sources, to show where the dB go
    ideal = dm.without(ch, sampler=dm.IDEAL_SAMPLER, trim_step_v={"a": 0.0, "b": 0.0}, noise_v=0.0,
                       jitter_s=0.0, t_decision_s=(0.0,) * 9)
    partial = {"the quantizer alone": (ideal, False), "CDAC mismatch alone": (ideal, True),
               "no noise and no jitter": (dm.without(ch, noise_v=0.0, jitter_s=0.0), True)}

    print("# parameters of the model at this corner (from the short runs above unless stated)")
    print(f"lsb_mv = {ch.lsb_v * 1e3:.4f}")
    print(f"full_scale_vpp = {256 * ch.lsb_v:.4f}")
    print("# sampler: held = " + " + ".join(f"{c:.4e} x^{i}" for i, c in enumerate(fit.coef))
          + f" (V); fit residual {fit.residual_v * 1e6:.1f} uV rms")
    print(f"sampler_t_sample_ps = {fit.t_sample_s * 1e12:.2f}")
    print(f"sampler_thd_held_dbc = {thd:.2f}")
    print(f"sampler_thd_fit_dbc = {dm.thd_of_fit(fit, ms.AMPLITUDE):.2f}")
    print(f"cdac_unit_area_um2 = {ch.cdac.unit_area_um2:.4f}")
    print(f"cdac_unit_sigma_pct = {100 * dm.unit_sigma(ch.cdac.unit_area_um2):.4f}")
    print(f"cdac_side_units = {ch.c_side_units:.2f}")
    for c in "ab":
        print(f"trim_step_{c}_mv = {trim['step'][c] * 1e3:.4f}")
    print(f"# comparator noise: ESTIMATE from .noise (noiselib), T_int {noise['t_int_ns']:.4f} ns")
    print(f"noise_estimate_uv = {noise['noise_uv']:.2f}")
    print(f"# jitter: the architecture's budget, not measured (the clock comes from the bench)")
    print(f"jitter_budget_ps = {ch.jitter_s * 1e12:.3f}")
    print("# decision times, slowest of the record, from the sampling edge (ns): "
          + " ".join(f"{t * 1e9:.3f}" for t in t_dec))
    print(f"t_decision9_ns = {t_dec[-1] * 1e9:.3f}")
    print(f"t_available_ns = {(period - ms.TTRACK) * 1e9:.3f}")
    print(f"decisions_cut = {int(np.sum(~dm.decisions_done(t_dec, period - ms.TTRACK)))}")
    for name, (c, mismatch) in partial.items():
        s = dm.sndr_draws(c, N, M, ms.AMPLITUDE, math.radians(20), DRAWS, SEED, mismatch)
        print(f"# SNDR with {name}: {np.min(s):.3f} to {np.max(s):.3f} dB over the same draws")
    print(f"# SNDR over {DRAWS} draws (N = {N}, M = {M}, 1.2 Vpp): lowest {np.min(sndr):.3f}, "
          f"median {np.median(sndr):.3f}, highest {np.max(sndr):.3f} dB")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"sndr_db = {np.min(sndr):.3f}")


main(body)
