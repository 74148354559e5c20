#!/usr/bin/env python3
"""Start-up calibration search on the comparator pair (bench offset).

The search is dunsar_digital's (offsetlib.search): comparators A and B of one pair in parallel, inputs
shorted at the plates' common mode in calibration (VCM_CAL, benches/cmtable.py), six bits with biasn
on and then the last decision between the two codes around zero (design review D4). During the votes
each comparator sees its noise as an input: a Gaussian value a decision, of the rms that the `noise`
bench's .noise estimate gives at this corner and sample (an estimate), from a generator seeded per
sample.
With both half-step units off and no noise, bisections then give:
  - the rounding: Vos at the final code and at its neighbour across zero, at VCM_CAL, and
    rounding = |Vos(code)| / (|Vos(code)| + |Vos(neighbour)|), the residual in local steps
    (at most 0.5 for the code nearest zero; a truncating search reaches 1, design review R1);
  - the residual: Vos at the final code at each common mode the plates take at the fires in
    conversion (VCM_CONV, design review L2);
  - the drift: the same at the other end of -40 to 100 C (design review L1);
  - the offset before trim: the mean of Vos at codes 31 and 32 at the corner's vcm.
Prints residual_mv, before_mv, drift_mv (the larger magnitude over A, B and the common modes),
rounding_steps (the larger of A and B) and noise_uv. One ngspice process; exits non-zero when a
simulation fails or a value can't be parsed.
"""
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, __file__.rsplit("/", 1)[0])
import offsetlib as ol  # noqa: E402
import noiselib  # noqa: E402
from cmtable import CM, corner_cm  # noqa: E402

TEMP_ENDS = (-40.0, 100.0)   # the specification's temperature range

work, vdd, vcm, temp = ol.setup()
corner = ol.env("SIGNOFF_CORNER")
(VCM_CAL, VCM_CONV), _ = corner_cm(corner)
try:
    est = noiselib.estimate_uv(work, vdd, vcm, ol.env("SIGNOFF_HEADER"), ol.pair_netlist_file(),
                               cell="dunsar_comppair", tag="offset_noise")
except noiselib.NoiseError as err:
    sys.exit(f"offset: noise estimate: {err}")
sigma = est["noise_uv"] * 1e-6
rng = ol.rng_for_sample()
# draw each trial's noise for all its votes, then split it between the two parts of a bit's votes
pwl = {}
for bit in range(5, -1, -1):
    counts = ol.SEARCH_VOTES[bit]
    values = ol.noise_values(sigma, ol.DISCARD + max(counts.values()), rng)
    pwl[f"b{bit}"], pwl[f"b{bit}r"] = (ol.noise_pwl(part) for part in ol.noise_parts(values, counts))
for name in ("fu", "fl"):
    pwl[name] = ol.noise_pwl(ol.noise_values(sigma, ol.DISCARD + max(ol.FINAL_VOTES.values()), rng))
lines = ol.circuit(vdd, vcm, pwl)
ctl = [".control", "set num_threads=1", f"alter vcm dc = {VCM_CAL}"]
ctl += ol.search(vdd, noise=True)
ctl += [f"alter {ol.BIASN} dc = 0", f"alter {ol.BIASP} dc = 0"]

# the rounding, at the search's common mode: the final code, then its neighbour across zero
ctl.append("let pva = 0\nlet pvb = 0")
ctl += ol.bisect("round0", near_previous=True, window=(-8e-3, 8e-3), steps=12)
for c in ol.COMPS:
    ctl += [f"let nb{c} = code{c} + 1",
            f"if pv{c} gt 0",
            f"  let nb{c} = code{c} - 1",
            "end",
            f"if nb{c} lt 0",
            f"  let nb{c} = 1",
            "end",
            f"if nb{c} gt 63",
            f"  let nb{c} = 62",
            "end"]
    ctl += ol.code_lines(c, f"nb{c}", vdd)
ctl += ol.bisect("round1", near_previous=True, window=(-4e-3, 4e-3), steps=11)
for c in ol.COMPS:
    ctl += ol.code_lines(c, f"code{c}", vdd)
tags = []
for k, cm in enumerate(VCM_CONV):          # the second common mode next to the first: 10 halvings, 3.9 uV
    ctl.append(f"alter vcm dc = {cm}")
    # the first within 8 mV of zero, where a rounding search leaves it (12 halvings, 3.9 uV); a
    # residual outside is not bracketed and voids the run
    if k == 0:
        ctl.append("let pva = 0\nlet pvb = 0")
    ctl += ol.bisect(f"final{k}", near_previous=True, window=(-8e-3, 8e-3) if k == 0 else (-2e-3, 2e-3),
                     steps=12 if k == 0 else 10)
    tags.append(f"final{k}")
# the drift: at the first conversion common mode, within 10 mV of the residual (12 halvings, 4.9 uV)
t_other = TEMP_ENDS[0] if abs(temp - TEMP_ENDS[1]) < 1.0 else TEMP_ENDS[1]
ctl += [f"option temp = {t_other:g}", f"alter vcm dc = {VCM_CONV[0]}"]
ctl += ol.bisect("drift", near_previous=True, window=(-10e-3, 10e-3), steps=12)
ctl += [f"option temp = {temp:g}", f"alter vcm dc = {vcm}"]
for code in (31, 32):
    for c in ol.COMPS:
        ctl += ol.set_code(c, code, vdd)
    ctl += ol.bisect(f"c{code}", near_previous=code == 32)
ctl += [".endc"]

text = ol.run(lines + ctl, "offset")
found = ol.parse_codes(text)
codes = {c: final for c, (_, final) in found.items()}
if f"TEMP = {t_other:.6f}" not in text:
    sys.exit("offset: the drift's temperatures were not simulated")
vos = ol.parse_vos(text, tags + ["drift", "c31", "c32", "round0", "round1"])
rounding = {}
for c in ol.COMPS:
    here, there = abs(vos[("round0", c)]), abs(vos[("round1", c)])
    if vos[("round0", c)] * vos[("round1", c)] > 0:
        print(f"# comparator {c}: its neighbour code is not across zero (Vos {vos[('round0', c)] * 1e3:.3f} "
              f"and {vos[('round1', c)] * 1e3:.3f} mV): the code is at an end of the trim")
    rounding[c] = here / (here + there)
for c in ol.COMPS:
    res = ", ".join(f"{vos[(t, c)] * 1e3:.3f}" for t in tags)
    print(f"# comparator {c}: code {found[c][0]} after the six bits, {codes[c]} after the last decision, "
          f"rounding {rounding[c]:.3f} steps; residual {res} mV at vcm {VCM_CONV}, "
          f"at {t_other:g} C: {vos[('drift', c)] * 1e3:.3f} mV, Vos(31) {vos[('c31', c)] * 1e3:.3f} mV, Vos(32) {vos[('c32', c)] * 1e3:.3f} mV")
residual = max(abs(vos[(t, c)]) for t in tags for c in ol.COMPS)
drift = max(abs(vos[("drift", c)]) for c in ol.COMPS)
before = max(abs(0.5 * (vos[("c31", c)] + vos[("c32", c)])) for c in ol.COMPS)
print(f"# common modes: search at {VCM_CAL} V, residual at {VCM_CONV} V"
      f"{'' if corner in CM else ' (corner not in the table: the widest pairing)'}")
print(f"# noise applied to the votes: {sigma * 1e6:.1f} uV rms a decision (the noise bench's estimate)")
print(f"residual_mv = {residual * 1e3:.4f}")
print(f"before_mv = {before * 1e3:.4f}")
print(f"drift_mv = {drift * 1e3:.4f}")
print(f"rounding_steps = {max(rounding.values()):.4f}")
print(f"noise_uv = {sigma * 1e6:.2f}")
