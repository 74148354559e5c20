#!/usr/bin/env python3
"""trim bench (command, cell dunsar_comppair): Vos at all 64 trim codes of comparators A and B of the
pair (cal = 0, at the corner's vcm).

before = mean of Vos(31) and Vos(32) (the untrimmed offset, as the offset bench defines it).
range_mv = the smallest of Vos(63) - before and before - Vos(0) over both comparators: the trim's
reach both ways from the untrimmed offset. step_mv = the largest |Vos(c+1) - Vos(c)| over both.
A higher code raises Vos (the cell's stated polarity); a reversed trim gives a negative range.
One ngspice process, bisection per code.

Then the rounding with a planted offset (design review R1): a second process runs the calibration
search (offsetlib.search, no noise) with each comparator's input held 0.75 of a step above Vos(PLANT),
between Vos(PLANT) and Vos(PLANT + 1). A rounding search ends on PLANT + 1, a quarter step away; a
truncating one on PLANT. rounding_planted_steps is the larger distance, in that step, of the input
from the final code's Vos. Exits non-zero when a simulation fails or a value can't be parsed.
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, __file__.rsplit("/", 1)[0])
import offsetlib as ol  # noqa: E402

work, vdd, vcm, _ = ol.setup()
lines = ol.circuit(vdd, vcm)
ctl = [".control", "set num_threads=1", "alter vbiasn dc = 0"]
for code in range(64):
    for c in ol.COMPS:
        ctl += ol.set_code(c, code, vdd)
    ctl += ol.bisect(f"c{code}", near_previous=code > 0)
ctl += [".endc"]

text = ol.run(lines + ctl, "trim")
vos = ol.parse_vos(text, [f"c{k}" for k in range(64)])
rng, step = None, 0.0
with open(os.path.join(work, "trim_vos.csv"), "w") as f:
    f.write("code," + ",".join(f"vos_{c}_mv" for c in ol.COMPS) + "\n")
    for k in range(64):
        f.write(f"{k}," + ",".join(f"{vos[(f'c{k}', c)] * 1e3:.4f}" for c in ol.COMPS) + "\n")
for c in ol.COMPS:
    v = [vos[(f"c{k}", c)] for k in range(64)]
    before = 0.5 * (v[31] + v[32])
    r = min(v[63] - before, before - v[0])
    rng = r if rng is None else min(rng, r)
    step = max(step, max(abs(v[k + 1] - v[k]) for k in range(63)))
    print(f"# comparator {c}: Vos(0) {v[0] * 1e3:.3f} mV, before {before * 1e3:.3f} mV, Vos(63) {v[63] * 1e3:.3f} mV")
print(f"range_mv = {rng * 1e3:.4f}")
print(f"step_mv = {step * 1e3:.4f}")

# planted offset: the input 0.75 of a step above Vos(PLANT)
PLANT, FRACTION = {"a": 20, "b": 43}, 0.75
held = {c: vos[(f"c{PLANT[c]}", c)] + FRACTION * (vos[(f"c{PLANT[c] + 1}", c)] - vos[(f"c{PLANT[c]}", c)])
        for c in ol.COMPS}
ctl = [".control", "set num_threads=1"] + [f"alter vd{c} dc = {held[c]:.6e}" for c in ol.COMPS]
ctl += ol.search(vdd) + [".endc"]
codes = ol.parse_codes(ol.run(ol.circuit(vdd, vcm) + ctl, "trim_planted"))
worst = 0.0
for c in ol.COMPS:
    final = codes[c][1]
    local = vos[(f"c{PLANT[c] + 1}", c)] - vos[(f"c{PLANT[c]}", c)]
    steps = abs(held[c] - vos[(f"c{final}", c)]) / abs(local)
    worst = max(worst, steps)
    print(f"# comparator {c}: input {held[c] * 1e3:.3f} mV between codes {PLANT[c]} and {PLANT[c] + 1}, "
          f"search ends on {final} ({codes[c][0]} after six bits), {steps:.3f} steps away")
print(f"rounding_planted_steps = {worst:.4f}")
