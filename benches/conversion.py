#!/usr/bin/env python3
"""Bench `conversion` (command): 32 conversions of a full-scale near-Nyquist tone through the channel.

Writes benches/conversion.sp into $SIGNOFF_DIR with the period first (SIGNOFF_TPERIOD, which a row's
`at = {tperiod = "40n"}` sets; 50 ns, 20 MS/s, otherwise; a row's `ntone` shortens the record to that
many conversions of a coherent tone), the signoff header and cell netlist, and
the channel fixture; runs ngspice once; checks that its log holds one transient (design review L8);
then prints what benches/conversion_post.py measures. Any failed run, missing file or unparsed
line exits non-zero with no figure.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import ROOT, BenchError, channel_fixture, deck_param, main, signoff_env  # noqa: E402
from conversion_post import NCONV, analyse  # noqa: E402


def tone(nconv: int) -> tuple[int, int]:
    """A coherent near-Nyquist tone for a shorter record: the largest odd M below N / 2 prime to N."""
    return max(m for m in range(1, nconv // 2, 2) if math.gcd(m, nconv) == 1), nconv


def deck(tperiod: str, nconv: int) -> str:
    body = (ROOT / "benches" / "conversion.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include benches/channel_fixture.sp", channel_fixture())
    if nconv != NCONV:
        m, n = tone(nconv)
        default = f".param mtone={deck_param('conversion.sp', 'mtone')}\n.param ntone={NCONV}\n"
        if default not in rest:
            raise BenchError("benches/conversion.sp: no .param mtone and ntone lines to set the record's length")
        rest = rest.replace(default, f".param mtone={m}\n.param ntone={n}\n")
    return "\n".join([title,
                      f".include {signoff_env('SIGNOFF_HEADER')}",
                      f".include {signoff_env('SIGNOFF_NETLIST')}",
                      f".param tperiod={tperiod}",
                      rest])


def body():
    work = Path(signoff_env("SIGNOFF_DIR"))
    tperiod = os.environ.get("SIGNOFF_TPERIOD") or "50n"
    # a row's at = {ntone = N} shortens the record (the faults' rows)
    nconv = int(float(os.environ.get("SIGNOFF_NTONE") or NCONV))
    (work / "conversion.sp").write_text(deck(tperiod, nconv))
    with open(work / "conversion.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "conversion.log").read_text(errors="replace")
    if r.returncode != 0 or "Error" in text or "error:" in text:
        raise BenchError(f"ngspice failed (exit {r.returncode}): see {work / 'conversion.log'}")
    runs = text.count("Initial Transient Solution")
    if runs != 1:
        raise BenchError(f"{runs} transients in conversion.log, one expected (design review L8)")
    print(f"# tperiod = {tperiod}, {nconv} conversions")
    analyse(work, nconv)


main(body)
