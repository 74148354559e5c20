#!/usr/bin/env python3
"""Calibration conversions at the trip point (bench calshort).

The trims are found first: the calibration search on the comparator pair alone (offsetlib.search,
no noise) at the plates' common mode in calibration, so each comparator's trip point ends within
half a step of zero, as after a real search. The channel then runs in cal with a full-scale
tone applied and both trims at those codes: warm-up and NCONV conversions at 20 MS/s,
then NCONV at 25 MS/s, one record. Prints what benches/calshort_post.py measures: the plates' largest
difference at a fire, the conversions done and the latest decision 5 at each rate.
Any failed run, missing file or unparsed line exits non-zero with no figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, str(Path(__file__).resolve().parent))
import offsetlib as ol  # noqa: E402
from calshort_post import analyse  # noqa: E402
from cmtable import corner_cm  # noqa: E402
from waves import ROOT, BenchError, channel_fixture, main, signoff_env  # noqa: E402


def trims(vdd, vcm_cal):
    """Both comparators' codes after the calibration search, at this corner (and sample)."""
    lines = ol.circuit(vdd, vcm_cal)
    ctl = [".control", "set num_threads=1"] + ol.search(vdd) + [".endc"]
    codes = ol.parse_codes(ol.run(lines + ctl, "calshort_search"))
    return {c: final for c, (_, final) in codes.items()}


TTRACK = 12.5e-9   # the track phase, as the channel fixture's ttrack


def clock(nwarm, nconv):
    """The bench clock as the fixture's pulse, with nwarm + nconv periods of 50 ns, then nconv of 40 ns."""
    points, start = ["0 {vdd}"], 0.0
    for period in [50e-9] * (nwarm + nconv) + [40e-9] * nconv:
        points += [f"{start + TTRACK - 50e-12:.6g} {{vdd}}", f"{start + TTRACK:.6g} 0",
                   f"{start + period - 50e-12:.6g} 0", f"{start + period:.6g} {{vdd}}"]
        start += period
    return f"vclk clk 0 pwl({' '.join(points)})"


def fixture(codes, nwarm, nconv):
    """The channel fixture with each comparator's trim sources at its code and the two-rate clock."""
    out = []
    for line in channel_fixture().splitlines():
        if line.startswith("vclk "):
            line = clock(nwarm, nconv)
        m = re.match(r"vt([ab])(\d) t([ab])(\d) 0 ", line)
        if m:
            comp, bit = m.group(1), int(m.group(2))
            level = "{vdd}" if (codes[comp] >> bit) & 1 else "0"
            line = f"vt{comp}{bit} t{comp}{bit} 0 {level}"
        out.append(line)
    if not any(line.startswith("vclk clk 0 pwl(") for line in out):
        raise BenchError("the channel fixture has no vclk line to replace with the two-rate clock")
    return "\n".join(out)


def deck(codes):
    body = (ROOT / "benches" / "calshort.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include benches/channel_fixture.sp", fixture(codes, deck_int("nwarm"), deck_int("nconv")))
    return "\n".join([title,
                      f".include {signoff_env('SIGNOFF_HEADER')}",
                      f".include {signoff_env('SIGNOFF_NETLIST')}",
                      rest])


def deck_int(name):
    m = re.search(rf"^\.param {name}=(\d+)\s*$", (ROOT / "benches" / "calshort.sp").read_text(), re.M)
    if not m:
        raise BenchError(f"benches/calshort.sp: no .param {name}")
    return int(m.group(1))


def body():
    work = Path(signoff_env("SIGNOFF_DIR"))
    vdd = float(signoff_env("SIGNOFF_VDD"))
    (vcm_cal, _), _ = corner_cm(os.environ.get("SIGNOFF_CORNER", ""))
    print(f"# searching the trims at {vcm_cal} V")
    codes = trims(vdd, vcm_cal)
    print(f"# trims after the search: A {codes['a']}, B {codes['b']}")
    (work / "calshort.sp").write_text(deck(codes))
    with open(work / "calshort.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "calshort.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "calshort.log").read_text(errors="replace")
    if r.returncode != 0 or "Error" in text or "error:" in text:
        raise BenchError(f"ngspice failed (exit {r.returncode}): see {work / 'calshort.log'}")
    runs = text.count("Initial Transient Solution")
    if runs != 1:
        raise BenchError(f"{runs} transients in calshort.log, one expected (design review L8)")
    analyse(work, deck_int("nwarm"), deck_int("nconv"))


main(body)
