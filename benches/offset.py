#!/usr/bin/env python3
"""offset bench (command, cell dunsar_comppair): the start-up calibration search on the comparator pair.

The search is the architecture's (section Calibration), run on comparators A and B of one pair in
parallel, inputs shorted at the plates' common mode in calibration (VCM_CAL, from the table CM) and cal = 1 (the
half-step unit, so the search rounds: design review R1). For each trim bit, MSB first: set the trial
code (bit = 1), discard one decision, take the votes (A 15, B 11; on the last two bits A 25, B 19:
odd counts, design review L3) and keep the bit when the votes for outp = 1 outnumber those for
outn = 1, else clear it. During the votes each comparator sees its noise as an input: a Gaussian
value a decision, of the rms that the `noise` bench's .noise estimate gives at this corner and
sample (benches/noise.py, an estimate), from a generator seeded per sample.
Then, with cal = 0 and no noise: Vos at the final code (bisection) at each common mode the plates
take at the fires in conversion (VCM_CONV) gives the residual; the mean of Vos at codes 31 and 32
(at the corner's vcm) is the offset before trim. Last, the drift (design review L1): the same sample
at the final code, at the other end of -40 to 100 C (100 C from 27 C, the farther end), at the first
conversion common mode.

Prints residual_mv, before_mv and drift_mv: the larger magnitude over A, B and the common modes, in mV;
noise_uv, the rms noise applied to the votes. One ngspice process. Exits non-zero when a simulation
fails or a value can't be parsed.
"""
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, __file__.rsplit("/", 1)[0])
import offsetlib as ol  # noqa: E402
import noiselib  # noqa: E402

# The plates' common mode at the fires (V) at each corner: in calibration (the short's bootstrap draws
# charge from the plates as it closes, which lowers it) and the range it takes in conversion, chosen
# to cover what `calshort` (cal: its lowest value) and `conversion` (20 and 25 MS/s) print as
# cm_fire_min_v and cm_fire_max_v on the drawn pair (design notes, residual_offset on the drawn pair).
# A corner not in the table (the crossed corners) takes the widest pairing: the lowest calibration
# and both ends of every conversion range.
CM = {  # corner: (calibration, (conversion low, conversion high))
    "tt": (0.8734, (0.877, 0.883)),
    "ss_cold": (0.8860, (0.887, 0.892)),
    "ss_hot": (0.8807, (0.885, 0.890)),
    "ff_cold": (0.8606, (0.871, 0.877)),
    "ff_hot": (0.8543, (0.868, 0.874)),
}
ENVELOPE = (min(c for c, _ in CM.values()), (min(lo for _, (lo, _) in CM.values()),
                                             max(hi for _, (_, hi) in CM.values())))
VOTES = {bit: ({"a": 25, "b": 19} if bit < 2 else {"a": 15, "b": 11}) for bit in range(6)}
TEMP_ENDS = (-40.0, 100.0)   # the specification's temperature range

work, vdd, vcm, temp = ol.setup()
corner = ol.env("SIGNOFF_CORNER")
VCM_CAL, VCM_CONV = CM.get(corner, ENVELOPE)
try:
    est = noiselib.estimate_uv(work, vdd, vcm, ol.env("SIGNOFF_HEADER"), ol.pair_netlist_file(),
                               cell="dunsar_comppair", tag="offset_noise")
except noiselib.NoiseError as err:
    sys.exit(f"offset: noise estimate: {err}")
sigma = est["noise_uv"] * 1e-6
rng = ol.rng_for_sample()
pwl = {f"b{bit}": ol.noise_pwl(sigma, ol.DISCARD + max(VOTES[bit].values()), rng) for bit in range(5, -1, -1)}
lines = ol.circuit(vdd, vcm, pwl)
ctl = [".control", "set num_threads=1", f"alter vcm dc = {VCM_CAL}", f"alter vcal dc = {vdd}"]
for c in ol.COMPS:
    ctl += ol.set_code(c, 0, vdd) + [f"let code{c} = 0"]
for bit in range(5, -1, -1):
    for c in ol.COMPS:
        ctl.append(f"alter vt{c}{bit} dc = {vdd}")           # trial: bit = 1
    ctl.append(f"alter vgb{bit} dc = 1")                     # this trial's noise in
    ctl += ol.votes(f"bit{bit}", VOTES[bit], vdd)
    ctl.append(f"alter vgb{bit} dc = 0")
    for c in ol.COMPS:
        ctl += [f"if vp{c} gt vn{c}",                          # majority for outp = 1 keeps the bit
                f"  let code{c} = code{c} + {2 ** bit}",
                "else",
                f"  alter vt{c}{bit} dc = 0",
                "end"]
    ctl.append("destroy all")
for c in ol.COMPS:
    ctl.append(f"echo CODE {c} $&code{c}")
ctl.append("alter vcal dc = 0")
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
codes = {m.group(1): int(float(m.group(2))) for m in re.finditer(r"^CODE ([ab]) (\S+)\s*$", text, re.M)}
if set(codes) != set(ol.COMPS):
    sys.exit("offset: final codes not parsed")
if f"TEMP = {t_other:.6f}" not in text:
    sys.exit("offset: the drift's temperatures were not simulated")
vos = ol.parse_vos(text, tags + ["drift", "c31", "c32"])
for c in ol.COMPS:
    res = ", ".join(f"{vos[(t, c)] * 1e3:.3f}" for t in tags)
    print(f"# comparator {c}: code {codes[c]}, residual {res} mV at vcm {VCM_CONV}, "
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
print(f"noise_uv = {sigma * 1e6:.2f}")
