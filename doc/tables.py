#!/usr/bin/env python3
"""The datasheet's table of results, from a sign-off run's values.csv (generator of the section of
doc/datasheet.md between its 'tables.py' markers).

    .venv/bin/python3 doc/tables.py build/signoff/dunsar/spec/values.csv "RUN NAME"

For every row of signoff/dunsar.limits.toml and signoff/dunsar.toml: its limit, then the run's
figures at each corner (the least and greatest over the mismatch samples where the row has them),
the least, the typical (tt, nominal or the samples' median) and the greatest, and the netlist the run
simulated. A row with no figure in values.csv is printed as 'no figure'. Rewrites the section in
doc/datasheet.md in place.
"""

import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BEGIN = "<!-- tables.py: begin (generated from values.csv; edit doc/tables.py, not this table) -->"
END = "<!-- tables.py: end -->"
# what each bench simulates (the comparator pair is drawn: every bench that holds it simulates its extraction)
CHANNEL = "pair extracted, other blocks schematic, 46 fF wiring estimate a top plate"
NETLIST = {"conversion": CHANNEL, "tone": CHANNEL, "calshort": CHANNEL, "model": f"model; its short runs: {CHANNEL}",
           "cosim": f"{CHANNEL}, RTL in d_cosim; one mismatch sample",
           "sampler": "sampler schematic, CDAC load with 40 fF wiring estimate a top plate",
           "cdac": "CDAC schematic with 40 fF wiring estimate a top plate",
           "offset": "pair extracted", "trim": "pair extracted", "comparator": "pair extracted",
           "noise": "pair extracted", "logic": "RTL (Icarus)", "flow": "routed sky130hd gates"}


def rows():
    out = []
    for path in ("signoff/dunsar.limits.toml", "signoff/dunsar.toml"):
        with open(ROOT / path, "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def limit(r):
    unit = r.get("unit", "")
    parts = []
    if "min" in r:
        parts.append(f">= {r['min']:g}")
    if "max" in r:
        parts.append(f"<= {r['max']:g}")
    text = " and ".join(parts) if parts else "none (printed)"
    if r.get("stretch") and parts:
        text += " (stretch)"
    return f"{text} {unit}".strip()


def fmt(x):
    return f"{x:.4g}"


def main():
    values_path, run = Path(sys.argv[1]), sys.argv[2]
    figures = {}
    with open(values_path) as f:
        for v in csv.DictReader(f):
            where = v["where"].split()
            corner = where[0]
            figures.setdefault(v["row"], {}).setdefault(corner, []).append(float(v["value"]))
    lines = [BEGIN, "",
             f"Figures of {run}. Each corner shows its figure, or the least and greatest of its fixed-seed",
             "mismatch samples. Typical is tt (the median of its samples where the row has them).", "",
             "| row | limit | samples | " + " | ".join(CORNERS) + " | least | typical | greatest | netlist |",
             "|---" * (7 + len(CORNERS)) + "|"]
    for r in rows():
        name = r["name"]
        got = figures.get(name)
        samples = r.get("samples", 0)
        if not got:
            lines.append(f"| {name} | {limit(r)} | {samples or '-'} | " + " | ".join([""] * len(CORNERS))
                         + " | no figure | | | |")
            continue
        cells, allv = [], []
        for c in CORNERS:
            vals = got.get(c)
            if not vals:
                cells.append("")
                continue
            allv += vals
            cells.append(fmt(vals[0]) if len(vals) == 1 else f"{fmt(min(vals))} to {fmt(max(vals))}")
        typ = got.get("tt")
        typ_text = fmt(statistics.median(typ)) if typ else ""
        net = NETLIST[r["figure"].split(".")[0]]
        lines.append(f"| {name} | {limit(r)} | {samples or '-'} | " + " | ".join(cells)
                     + f" | {fmt(min(allv))} | {typ_text} | {fmt(max(allv))} | {net} |")
    lines += ["", END]
    ds = ROOT / "doc" / "datasheet.md"
    text = ds.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("doc/datasheet.md has no tables.py markers")
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: "\n".join(lines), text, flags=re.S)
    ds.write_text(text)


if __name__ == "__main__":
    main()
