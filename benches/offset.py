#!/usr/bin/env python3
"""offset bench (command, cell dunsar_comp): the start-up calibration search on two comparators.

The search is the architecture's (section Calibration), run on comparators A and B in parallel with
their inputs shorted at vcm and cal = 1: for each trim bit, MSB first, set the trial code (bit = 1),
discard one decision, take the votes (15 for A, 12 for B, one clocked decision each) and keep the bit
if the votes for outp = 1 are at least those for outn = 1 (a tie keeps it), else clear it.
Then, with cal = 0: Vos at the final code (bisection) is the residual; the mean of Vos at codes 31
and 32 is the offset before trim.

Prints residual_mv and before_mv: the larger magnitude of A and B, in mV. One ngspice process.
Exits non-zero when the simulation fails or a value can't be parsed.
"""
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, __file__.rsplit("/", 1)[0])
import offsetlib as ol  # noqa: E402

work, vdd, vcm = ol.setup()
lines, t_stop = ol.circuit(vdd, vcm)
ctl = [".control", "set num_threads=1", f"let vhalf = {vdd / 2}", "alter vcal dc = " + str(vdd)]
for c in ol.COMPS:
    ctl += ol.set_code(c, 0, vdd) + [f"let code{c} = 0"]
for bit in range(5, -1, -1):
    for c in ol.COMPS:
        ctl.append(f"alter vt{c}{bit} dc = {vdd}")           # trial: bit = 1
    ctl += ol.votes(f"bit{bit}", t_stop)
    for c in ol.COMPS:
        ctl += [f"if vp{c} ge vn{c}",                          # a tie keeps the bit
                f"  let code{c} = code{c} + {2 ** bit}",
                "else",
                f"  alter vt{c}{bit} dc = 0",
                "end"]
    ctl.append("destroy all")
for c in ol.COMPS:
    ctl.append(f"echo CODE {c} $&code{c}")
ctl.append("alter vcal dc = 0")
ctl += ol.bisect("final")
for code in (31, 32):
    for c in ol.COMPS:
        ctl += ol.set_code(c, code, vdd)
    ctl += ol.bisect(f"c{code}")
ctl += [".endc"]

text = ol.run(lines + ctl, "offset")
codes = {m.group(1): int(float(m.group(2))) for m in re.finditer(r"^CODE ([ab]) (\S+)\s*$", text, re.M)}
if set(codes) != set(ol.COMPS):
    sys.exit("offset: final codes not parsed")
vos = ol.parse_vos(text, ["final", "c31", "c32"])
for c in ol.COMPS:
    print(f"# comparator {c}: code {codes[c]}, residual {vos[('final', c)] * 1e3:.3f} mV, "
          f"Vos(31) {vos[('c31', c)] * 1e3:.3f} mV, Vos(32) {vos[('c32', c)] * 1e3:.3f} mV")
residual = max(abs(vos[("final", c)]) for c in ol.COMPS)
before = max(abs(0.5 * (vos[("c31", c)] + vos[("c32", c)])) for c in ol.COMPS)
print(f"residual_mv = {residual * 1e3:.4f}")
print(f"before_mv = {before * 1e3:.4f}")
