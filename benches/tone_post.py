"""Post script of the `tone` bench: SNDR of the transistor channel's 128 codes (M = 63, N = 128).

Reads tone_waves.txt; each conversion's nine decisions are the output register's d[8:0] 5 ns after the
rising clk that ends it. Writes the decisions as tone_record.txt (one conversion a line, decision 1
first) and prints sndr_tran_db, computed by model/metrics.py, and done_count.
"""

import numpy as np

from waves import BenchError, deck_param, crossings, main, read_wrdata, run_dir, value_at
from model.metrics import decisions_to_codes, parse_decisions, sndr_db

NWARM = deck_param("tone.sp", "nwarm")   # warm-up periods of the deck
N, M = deck_param("tone.sp", "ntone"), deck_param("tone.sp", "mtone")
NAMES = ["clk", "done"] + [f"d{k}" for k in range(8, -1, -1)]


def body():
    d = run_dir()
    w = read_wrdata(d / "tone_waves.txt", NAMES)
    t = w["time"]
    half = float(np.max(w["clk"])) / 2
    falls = crossings(t, w["clk"], half, rising=False)
    rises = crossings(t, w["clk"], half, rising=True)
    rows, dones = [], 0
    for n in range(NWARM, NWARM + N):
        if n >= falls.size:
            break
        nxt = rises[rises > falls[n]]
        if nxt.size == 0:
            break
        tread = nxt[0] + 5e-9
        if tread > t[-1]:
            break
        rows.append(" ".join(str(int(value_at(t, w[f"d{k}"], tread) > half)) for k in range(8, -1, -1)))
        dones += int(value_at(t, w["done"], tread) > half)
    (d / "tone_record.txt").write_text("\n".join(rows) + "\n")
    codes = decisions_to_codes(parse_decisions(rows, N))   # a short record raises here
    print(f"done_count = {dones}")
    print(f"sndr_tran_db = {sndr_db(codes, M):.3f}")


main(body)
