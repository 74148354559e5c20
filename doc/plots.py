#!/usr/bin/env python3
"""The datasheet's curves, drawn from a sign-off run's folders (generator of doc/*.png but the layout's).

    .venv/bin/python3 doc/plots.py [SPEC_DIR]     (default build/signoff/dunsar/spec, after `make signoff`)

Reads what the benches left in their run folders and the run's values.csv; writes
  doc/tone-spectrum.png    the transistor tone's spectrum (tone/tt/tone_record.txt) beside the model's
                            on the same 128-sample tone (tone/tt/tone_model_codes.txt)
  doc/sndr-corners.png     the model's SNDR (lowest of its mismatch draws) at each corner, with the
                            transistor tone at tt, against the 44 dB row and the 47 dB stretch
  doc/trim-transfer.png    each comparator's trip point against its trim code at each corner (trim/*/trim_vos.csv)
  doc/decisions.png        one conversion's decisions in time at tt, 20 MS/s (conversion/tt/conversion_waves.txt)
The layout's picture, doc/comppair-layout.png, is drawn by layout/png.py. A missing file is an error.
"""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))          # the project root first: `model` is the package, not benches/model.py
from model.metrics import decisions_to_codes, parse_decisions  # noqa: E402
from waves import crossings, read_wrdata, value_at  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DOCS = ROOT / "doc"
SIZE = (7.0, 4.0)


def need(path: Path) -> Path:
    if not path.is_file():
        sys.exit(f"plots: {path} is missing (run the sign-off first)")
    return path


def values(spec: Path) -> dict:
    rows = {}
    with open(need(spec / "values.csv")) as f:
        for r in csv.DictReader(f):
            rows.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    return rows


def spectrum_db(codes: np.ndarray) -> np.ndarray:
    x = codes - np.mean(codes)
    p = np.abs(np.fft.rfft(x)) ** 2
    return 10 * np.log10(p / np.max(p) + 1e-30)


def tone_spectrum(spec: Path):
    n = 128
    tran = decisions_to_codes(parse_decisions(need(spec / "tone/tt/tone_record.txt").read_text().split("\n"), n))
    model = np.loadtxt(need(spec / "tone/tt/tone_model_codes.txt"), dtype=int)
    if model.shape != (n,):
        sys.exit(f"plots: the model's tone record holds {model.size} codes, {n} expected")
    f = np.arange(n // 2 + 1) / n * 20.0
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(f, spectrum_db(tran), "o-", ms=3, lw=1, label="transistors (extracted pair)")
    ax.plot(f, spectrum_db(model), "s--", ms=3, lw=1, label="model, noise off")
    ax.set_xlabel("frequency (MHz), 20 MS/s")
    ax.set_ylabel("dB relative to the tone")
    ax.set_ylim(-100, 5)
    ax.set_title("128-sample coherent tone, 63 cycles, tt (sign-off run)")
    ax.grid(alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(DOCS / "tone-spectrum.png", dpi=100)


def sndr_corners(spec: Path):
    v = values(spec)
    if "sndr" not in v:
        sys.exit("plots: values.csv has no sndr row")
    model = dict(v["sndr"])
    fig, ax = plt.subplots(figsize=SIZE)
    x = np.arange(len(CORNERS))
    ax.plot(x, [model[c] for c in CORNERS], "o", ms=9, label="model, lowest of its 20 mismatch draws")
    if "tone" in v:
        ax.plot([0], [dict(v["tone"])["tt"]], "k*", ms=12, label="transistor tone, tt (128 samples)")
    ax.axhline(44, color="r", lw=1, label="row sndr, 44 dB")
    ax.axhline(47, color="r", lw=1, ls="--", label="stretch sndr_47, 47 dB")
    ax.set_xticks(x, CORNERS)
    ax.set_ylim(40, 52)
    ax.set_ylabel("SNDR (dB), near-Nyquist full-scale tone")
    ax.set_title("SNDR at each corner (sign-off run)")
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(DOCS / "sndr-corners.png", dpi=100)


def trim_transfer(spec: Path):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        table = np.loadtxt(need(spec / "trim" / c / "trim_vos.csv"), delimiter=",", skiprows=1)
        line, = ax.plot(table[:, 0], table[:, 1], lw=1.2, label=f"{c}, A")
        ax.plot(table[:, 0], table[:, 2], lw=1, ls="--", color=line.get_color(), label=f"{c}, B")
    for y in (-50, 50):
        ax.axhline(y, color="r", lw=1, ls=":")
    ax.text(1, 46, "row trim_range: +-50 mV reach (missed)", color="r", fontsize=8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("trip point (mV)")
    ax.set_title("Trim transfer of the drawn pair, nominal (sign-off run)")
    ax.grid(alpha=0.3)
    ax.legend(ncol=2, fontsize=7)
    fig.tight_layout()
    fig.savefig(DOCS / "trim-transfer.png", dpi=100)


def decisions(spec: Path):
    names = ["clk", "topp", "topn", "clk_a", "clk_b", "done9", "done"] + [f"d{k}" for k in range(8, -1, -1)]
    w = read_wrdata(need(spec / "conversion/tt/conversion_waves.txt"), names)
    t = w["time"]
    falls = crossings(t, w["clk"], 0.9, rising=False)
    t0 = falls[8]                                    # a conversion of the record, after the warm-up
    sel = (t > t0 - 2e-9) & (t < t0 + 24e-9)
    tt = (t[sel] - t0) * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(tt, (w["topp"] - w["topn"])[sel] * 1e3, lw=1.2)
    a1.set_ylabel("top plates, differential (mV)")
    a1.grid(alpha=0.3)
    a1.set_title("One conversion at tt, 20 MS/s (sign-off run)", fontsize=10)
    a2.plot(tt, w["clk_a"][sel], lw=1, label="clk_a (decisions 1 3 5 7 9)")
    a2.plot(tt, w["clk_b"][sel], lw=1, label="clk_b (decisions 2 4 6 8)")
    a2.plot(tt, w["done9"][sel], lw=1, label="decision 9 done")
    a2.set_xlabel("time from the sampling edge (ns)")
    a2.set_ylabel("V")
    a2.legend(fontsize=7, loc="upper right")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOCS / "decisions.png", dpi=100)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/dunsar/spec"
    tone_spectrum(spec)
    sndr_corners(spec)
    trim_transfer(spec)
    decisions(spec)


if __name__ == "__main__":
    main()
