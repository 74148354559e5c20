"""Bench `tone` (command): SNDR of the transistor channel for a 128-sample coherent near-Nyquist tone.

The record is N = 128 conversions of a full-scale tone of M = 63 cycles at 20 MS/s, noise off, through
the channel of spice/dunsar_channel.spice with the fixture of benches/channel_fixture.sp (50 ohm per
side, trims at code 32). It is simulated in SEGMENTS runs of N / SEGMENTS conversions each, one
ngspice process a run, side by side: run s starts its tone at sample 32 s (the tone's phase moved by
360 M (N / SEGMENTS) s / N degrees) and converts NWARM warm-up samples first, so that the bootstrap
pumps, the plates and the comparators enter the recorded conversions as they would in one long run
(a conversion keeps no state past the next track but those). One run of 132 conversions took about
over an hour at the accuracy the latches need (a 100 ps step limit; design notes).

Each conversion's nine decisions are the output register's d[8:0] 5 ns after the rising clk that ends
it. Writes tone_record.txt (one conversion a line, decision 1 first) and prints done_count and
sndr_tran_db (model/metrics.py). Any failed run, missing file or short record exits non-zero.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from waves import BenchError, channel_fixture, crossings, main, read_wrdata, signoff_env as env, value_at
from model.metrics import decisions_to_codes, parse_decisions, sndr_db

N, M = 128, 63            # coherent record: M = N/2 - 1 cycles in N samples
SEGMENTS = 4              # runs side by side, N / SEGMENTS recorded conversions each
NWARM = 4                 # warm-up conversions of each run
TPERIOD, TTRACK = 50e-9, 12.5e-9
NAMES = ["clk", "done"] + [f"d{k}" for k in range(8, -1, -1)]
SAVED = "v(clk) v(done) " + " ".join(f"v(d{k})" for k in range(8, -1, -1))


def deck(segment: int) -> str:
    per = N // SEGMENTS
    phase = (20 + 360.0 * M * per * segment / N) % 360.0
    stop = (NWARM + per) * TPERIOD + TTRACK + 6e-9
    return f"""* tone, run {segment} of {SEGMENTS}: samples {per * segment} to {per * (segment + 1) - 1} of the record
.include {env("SIGNOFF_HEADER")}
.include {env("SIGNOFF_NETLIST")}
.param tperiod={TPERIOD:g}
.param ttrack={TTRACK:g}
.param mtone={M}
.param ntone={N}
.param calv=0
{channel_fixture()}
.param phase={phase:.6f}
* step limit 100 ps: the comparators' latches regenerate within a few steps (design notes)
.option klu
.tran 50p {stop:.6g} 0 100p
.control
set num_threads=1
save {SAVED}
run
linearize {SAVED}
wrdata tone_waves.txt {SAVED}
.endc
.end
"""


def run_segments(work: Path) -> list[Path]:
    procs = []
    for s in range(SEGMENTS):
        folder = work / f"run{s}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "tone.sp").write_text(deck(s))
        log = open(folder / "tone.log", "w")
        procs.append((folder, log, subprocess.Popen(["ngspice", "-b", "tone.sp"], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for folder, log, proc in procs:
        proc.wait()
        log.close()
        text = (folder / "tone.log").read_text(errors="replace")
        if proc.returncode != 0 or "Error" in text or "error:" in text:
            failed.append(f"{folder.name} (exit {proc.returncode})")
    if failed:
        raise BenchError(f"ngspice failed in {', '.join(failed)}: see their tone.log")
    return [folder for folder, _, _ in procs]


def decisions(folder: Path) -> tuple[list[str], int]:
    w = read_wrdata(folder / "tone_waves.txt", NAMES)
    t = w["time"]
    half = float(np.max(w["clk"])) / 2
    falls = crossings(t, w["clk"], half, rising=False)
    rises = crossings(t, w["clk"], half, rising=True)
    rows, dones = [], 0
    for n in range(NWARM, NWARM + N // SEGMENTS):
        if n >= falls.size:
            break
        nxt = rises[rises > falls[n]]
        if nxt.size == 0 or nxt[0] + 5e-9 > t[-1]:
            break
        tread = nxt[0] + 5e-9
        rows.append(" ".join(str(int(value_at(t, w[f"d{k}"], tread) > half)) for k in range(8, -1, -1)))
        dones += int(value_at(t, w["done"], tread) > half)
    return rows, dones


def body():
    work = Path(env("SIGNOFF_DIR"))
    rows, dones = [], 0
    for folder in run_segments(work):
        r, d = decisions(folder)
        rows += r
        dones += d
    (work / "tone_record.txt").write_text("\n".join(rows) + "\n")
    codes = decisions_to_codes(parse_decisions(rows, N))   # a short record raises here
    print(f"done_count = {dones}")
    print(f"sndr_tran_db = {sndr_db(codes, M):.3f}")


if __name__ == "__main__":
    main(body)
