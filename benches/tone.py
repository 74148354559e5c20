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
it. Writes tone_record.txt (one conversion a line, decision 1 first) and the model's codes on the
same tone (tone_model_codes.txt, one a line), and prints done_count and
sndr_tran_db (model/metrics.py). Any failed run, missing file or short record exits non-zero.

Agreement (the specification's row `agreement`): the model (model/dunsar_model.py) converts the same
record, N = 128, M = 63, the same 1.2 Vpp tone and phase at the same sampling edges, with noise off
as in the transistors (no comparator noise, no jitter) and the parameters it needs at this corner
from the bench's own runs (benches/modelsim.py), after the record's four runs:
  - the LSB and each decision's time (the slowest of the record, bit k's valid from the sampling
    edge) from the record's own waves (the plates, comparator A's clock and the bit cells' valid
    are saved beside the register);
  - the sampler's polynomial and sampling instant from a short sampler run;
  - the comparators' offsets at the fixture's trim code 32 (cal = 0, nominal), offsetlib's bisection;
  - the CDAC's unit half-caps from the netlist, nominal (the record is nominal: no mismatch).
The two short runs go side by side once the record's four are done. Prints sndr_model_db and
sndr_delta_db = |sndr_model_db - sndr_tran_db|.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from waves import BenchError, channel_fixture, crossings, main, read_wrdata, signoff_env as env, value_at
from model.metrics import decisions_to_codes, parse_decisions, sndr_db
from model import dunsar_model as dm
import modelsim as ms

N, M = 128, 63            # coherent record: M = N/2 - 1 cycles in N samples
SEGMENTS = 4              # runs side by side, N / SEGMENTS recorded conversions each
NWARM = 4                 # warm-up conversions of each run
TPERIOD, TTRACK = 50e-9, 12.5e-9
# the register's outputs, and for the model the plates, A's clock and the bit cells' valid
NAMES = ms.WAVE_NAMES
SAVED = ms.SAVED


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
* step limit 100 ps: the comparators' latches regenerate within a few steps; bypass as the
* conversion bench (design notes)
.option klu bypass=1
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


def model_sndr(work: Path, folders: list[Path], codes_tran: np.ndarray) -> float:
    """The model's SNDR on the same record, noise off, parameters from this bench's own runs."""
    vdd = float(env("SIGNOFF_VDD"))
    parts = [ms.analyse_conversion(read_wrdata(f / "tone_waves.txt", NAMES), NWARM, N // SEGMENTS, vdd)
             for f in folders]
    held = np.concatenate([p["held"] for p in parts])
    codes = np.concatenate([p["codes"] for p in parts])
    t_dec = np.vstack([p["t_decision"] for p in parts])
    if not np.array_equal(codes, codes_tran):
        raise BenchError("the record's codes read twice differ")
    if not np.all(np.isfinite(t_dec)):
        raise BenchError("a decision of the record never finished: no decision time for the model")
    a, b = np.polyfit(held, codes + 0.5, 1)
    runs = ms.run_side_by_side({"sampler": lambda: ms.sampler_fit(work / "model_sampler"),
                                "trim": lambda: ms.trim_pair(work / "model_trim")})
    fit, thd = runs["sampler"]
    trim = runs["trim"]
    ch = dm.Channel(lsb_v=1.0 / a, vref=float(env("SIGNOFF_VREF")), sampler=fit,
                    cdac=dm.read_cdac(env("SIGNOFF_NETLIST")), offsets_v=trim["vos32"],
                    noise_v=0.0, jitter_s=0.0, t_decision_s=tuple(np.max(t_dec, axis=0)),
                    period_s=TPERIOD, track_s=TTRACK)
    # the record's sample g is taken at the falling edge of period NWARM + g of its run, where the
    # tone's phase is that of one long run from t = 0 with 20 degrees (deck above)
    codes_model = dm.tone_codes(ch, N, M, ms.AMPLITUDE, math.radians(20),
                                t0=NWARM * TPERIOD + ms.T_EDGE, rng=None, mismatch=False)
    t = NWARM * TPERIOD + ms.T_EDGE + np.arange(N) * TPERIOD + fit.t_sample_s
    held_model = dm.held(ms.AMPLITUDE * np.sin(2 * np.pi * M / (N * TPERIOD) * t + math.radians(20)), fit)
    print(f"# model: LSB {ch.lsb_v * 1e3:.4f} mV (record's line), sampler t_s {fit.t_sample_s * 1e12:.1f} ps "
          f"and THD of its held samples {thd:.2f} dBc, offsets at code 32 A {trim['vos32']['a'] * 1e3:.3f} "
          f"and B {trim['vos32']['b'] * 1e3:.3f} mV, slowest decision 9 {ch.t_decision_s[-1] * 1e9:.3f} ns")
    print(f"# model against the record: held input {np.sqrt(np.mean((held_model - held) ** 2)) / ch.lsb_v:.3f} LSB rms "
          f"apart; {int(np.sum(codes_model == codes))} of {N} codes equal, "
          f"largest difference {int(np.max(np.abs(codes_model - codes)))} LSB")
    (work / "tone_model_codes.txt").write_text("".join(f"{c}\n" for c in codes_model))
    return sndr_db(codes_model, M)


def body():
    work = Path(env("SIGNOFF_DIR"))
    rows, dones = [], 0
    folders = run_segments(work)
    for folder in folders:
        r, d = decisions(folder)
        rows += r
        dones += d
    (work / "tone_record.txt").write_text("\n".join(rows) + "\n")
    codes = decisions_to_codes(parse_decisions(rows, N))   # a short record raises here
    sndr_tran = sndr_db(codes, M)
    print(f"done_count = {dones}")
    print(f"sndr_tran_db = {sndr_tran:.3f}")
    sndr_model = model_sndr(work, folders, codes)
    print(f"sndr_model_db = {sndr_model:.3f}")
    print(f"sndr_delta_db = {abs(sndr_model - sndr_tran):.3f}")


if __name__ == "__main__":
    main(body)
