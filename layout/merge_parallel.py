#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extraction of the comparator pair into devices with m = N.

    python3 layout/merge_parallel.py build/extracted/dunsar_comppair.spice build/extracted/dunsar_comppair.merged.spice

Magic writes each finger and each parallel unit of the drawn pair as a device of its own (828 MOS
lines against the schematic's 140 instances with m): the benches then simulate about five times
slower than on the schematic (offset bench at ff_hot; design notes, comparator pair layout). Devices
with the same gate, bulk, model, W and L and the same two channel nets (either way round) are one
device with m = N here; their junction areas and perimeters are the group's mean, taken with the
group's first device's orientation, so that m = N gives the drawn sums. Each merged device also gets
mult = N: the kit draws one mismatch sample per instance, scaled by 1/sqrt(l w mult), so m alone
would give N fingers the sigma of one. Every capacitor line is
kept as Magic wrote it. The result is the netlist that signoff simulates for the pair (the `extracted`
key of signoff/dunsar.toml); signoff checks that it matches the schematic and holds Magic's
capacitance.
"""
import re
import sys
from collections import OrderedDict


def parse_params(tokens):
    params = OrderedDict()
    for t in tokens:
        k, _, v = t.partition("=")
        params[k.lower()] = v
    return params


def main(src, dst):
    lines = open(src).read().splitlines()
    out, groups, order = [], {}, []
    for line in lines:
        tok = line.split()
        if not tok or not tok[0][0] in "Xx" or len(tok) < 6 or "=" in tok[5]:
            out.append(("line", line))
            continue
        d, g, s, b, model = tok[1:6]
        p = parse_params(tok[6:])
        if "m" in p or "w" not in p or "l" not in p:
            sys.exit(f"merge_parallel: unexpected device line: {line}")
        key = (g, b, model, p["w"], p["l"], tuple(sorted((d, s))))
        if key not in groups:
            groups[key] = {"name": tok[0], "d": d, "s": s, "n": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "p": p}
            order.append(key)
            out.append(("dev", key))
        grp = groups[key]
        same = d == grp["d"]
        ad, as_ = (p.get("ad", "0"), p.get("as", "0")) if same else (p.get("as", "0"), p.get("ad", "0"))
        pd, ps = (p.get("pd", "0"), p.get("ps", "0")) if same else (p.get("ps", "0"), p.get("pd", "0"))
        grp["ad"] += float(ad)
        grp["as"] += float(as_)
        grp["pd"] += float(pd)
        grp["ps"] += float(ps)
        grp["n"] += 1
    n_in = sum(grp["n"] for grp in groups.values())
    with open(dst, "w") as f:
        f.write(f"* dunsar_comppair: Magic's extraction with parallel fingers merged (layout/merge_parallel.py,\n"
                f"* generated; {n_in} MOS lines into {len(groups)} devices with mult and m)\n")
        for kind, item in out:
            if kind == "line":
                f.write(item + "\n")
                continue
            grp = groups[item]
            g, b, model, w, l, _ = item
            n = grp["n"]
            f.write(f"{grp['name']} {grp['d']} {g} {grp['s']} {b} {model} "
                    f"ad={grp['ad'] / n:.6g} pd={grp['pd'] / n:.6g} as={grp['as'] / n:.6g} ps={grp['ps'] / n:.6g} "
                    f"w={w} l={l} mult={n} m={n}\n")
    print(f"merge_parallel: {n_in} MOS lines into {len(groups)} devices; "
          f"{sum(1 for k, i in out if k == 'line' and re.match(r'^[Cc]', i))} capacitors kept")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
