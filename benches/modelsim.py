"""Short transistor runs that give the model (model/dunsar_model.py) its parameters at one corner.

Shared by the `model` and `tone` benches as code, never as results: each bench runs its own decks in
its own $SIGNOFF_DIR through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

  sampler_fit    the sampler onto the CDAC in reset (as the `sampler` bench: 50 ohm per side, the
                 comparators' gates as 2 x 20 fF a plate), clocked as in the channel (the fixture's
                 clock through the channel's two clock inverters, loaded by the SAR's clock
                 inputs), a 1.2 Vpp tone of M = 15 cycles
                 in N = 32 samples after 4 periods; the held difference read 1 ns after each falling
                 edge; fitted by model.dunsar_model.fit_sampler (5th order).
  trim_pair      Vos of comparators A and B of the pair at trim codes 31 and 32 (cal = 0, the
                 corner's vcm; offsetlib's bisection): the trim step |Vos(32) - Vos(31)| and the
                 offsets at code 32, where the channel fixture holds both trims.
  conversion     NCONV conversions at 20 MS/s (SIGNOFF_TPERIOD if set) of a full-scale coherent tone
                 (M = NCONV/2 - 1) through the channel fixture after NWARM warm-up periods, analysed
                 by analyse_conversion (below).
  run_side_by_side  jobs on at most two threads, one ngspice process each.
"""

from __future__ import annotations

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# waves puts the project's root first on the path, ahead of benches/, so that `model` is the package
# model/ and not the bench script benches/model.py
from waves import BenchError, channel_fixture, crossings, read_wrdata, signoff_env, value_at  # noqa: E402
import offsetlib as ol  # noqa: E402
from model import dunsar_model as dm  # noqa: E402
from model.metrics import WEIGHTS, thd_dbc  # noqa: E402

TTRACK = 12.5e-9
T_EDGE = TTRACK - 25e-12          # the fixture's clock crosses vdd/2 here (falls from ttrack - 50 ps)
AMPLITUDE = 0.6                   # V, differential peak of the 1.2 Vpp tone at the sources
T_HELD = 100e-12                  # held input read this long before A's first fire (as conversion_post)
CODE_TOL = 0.75                   # LSB from the fitted line (design review L4, as conversion_post)


def ngspice(work: Path, name: str, text: str, transients: int | None = 1) -> str:
    """Write work/name.sp, run ngspice once, return its log; raise on any failure."""
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    with open(work / f"{name}.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    out = (work / f"{name}.log").read_text(errors="replace")
    if r.returncode != 0 or "Error" in out or "error:" in out or "Timestep too small" in out:
        raise BenchError(f"{name}: ngspice failed (exit {r.returncode}), see {work / name}.log")
    if transients is not None and out.count("Initial Transient Solution") != transients:
        raise BenchError(f"{name}: {out.count('Initial Transient Solution')} transients in its log, "
                         f"{transients} expected (design review L8)")
    return out


def run_side_by_side(jobs: dict):
    """{name: callable} on two threads (each call runs its ngspice processes one after another)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


# --------------------------------------------------------------------------------------------------

# 32 held samples fit the 5th-order polynomial and the instant; the clock register's load makes
# each period about four times the sampler bench's cost
SAMPLER_N, SAMPLER_M, SAMPLER_WARM = 32, 15, 4
T_READ_HELD = 1e-9


def sampler_fit(work: Path, period: float = 50e-9, phase_deg: float = 0.0):
    """The sampler's polynomial and sampling instant at this corner (a short transistor run), and
    the THD (dBc) of its held samples (model.metrics.thd_dbc)."""
    fin = SAMPLER_M / (SAMPLER_N * period)
    stop = (SAMPLER_WARM + SAMPLER_N) * period + T_EDGE + 2e-9
    register = "\n".join(f"xlr{k} 0 clk_i lq{k} vdd 0 dunsar_dff" for k in range(10))
    deck = f"""* model: sampler fit, {SAMPLER_N} samples of M = {SAMPLER_M} at {1 / period / 1e6:g} MS/s
.include {signoff_env("SIGNOFF_HEADER")}
.include {signoff_env("SIGNOFF_NETLIST")}
.option num_threads=1 reltol=1e-4
* supply ramped over two periods with the clock running, as in the sampler bench
vdd vdd 0 pwl(0 0 100n {{vdd}})
vref vref 0 {{vref}}
* the channel fixture's clock (starts high, falls from ttrack - 50 ps) and the channel's clock buffer
vclk clk 0 pulse({{vdd}} 0 {TTRACK - 50e-12:g} 50p 50p {period - TTRACK - 50e-12:g} {period:g})
xck1 clk clk_n vdd 0 dunsar_inv
xck2 clk_n clk_i vdd 0 dunsar_inv m=4
* the SAR's loads on the channel's clock (an inverter, a delay, a NAND and the output register's ten
* flip-flops), so that the sampling edge comes as late as in the channel
xlk1 clk_i lk1 vdd 0 dunsar_inv
xlk2 clk_i lk2 vdd 0 dunsar_delay
xlk3 clk_i lk2 lk3 vdd 0 dunsar_nand2
{register}
vsp srcp 0 sin({{vcm}} {AMPLITUDE / 2} {fin:.9g} 0 0 {phase_deg})
vsn srcn 0 sin({{vcm}} {-AMPLITUDE / 2} {fin:.9g} 0 0 {phase_deg})
rsp srcp vinp 50
rsn srcn vinn 50
xdut vinp vinn topp topn clk_i vdd 0 dunsar_sampler
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vdd 0 dunsar_cdac
* the two comparators' gates (about 20 fF each) on each plate, as in the sampler bench
cla topp 0 20f
clb topp 0 20f
cma topn 0 20f
cmb topn 0 20f
.control
set num_threads=1
save v(topp) v(topn)
tran 20p {stop:.6g} 0 50p
wrdata model_sampler.txt v(topp) v(topn)
.endc
.end
"""
    ngspice(work, "model_sampler", deck)
    w = read_wrdata(work / "model_sampler.txt", ["topp", "topn"])
    edges = T_EDGE + np.arange(SAMPLER_WARM, SAMPLER_WARM + SAMPLER_N) * period
    if edges[-1] + T_READ_HELD > w["time"][-1]:
        raise BenchError("model_sampler: the run ends before the last held sample")
    h = value_at(w["time"], w["topp"] - w["topn"], edges + T_READ_HELD)
    # t_s of the fit counts from the clock's vdd/2 crossing at the bench, as the model's instants do
    return dm.fit_sampler(edges, h, AMPLITUDE, fin, math.radians(phase_deg)), thd_dbc(h, SAMPLER_M)


# --------------------------------------------------------------------------------------------------

def trim_pair(work: Path) -> dict:
    """Vos (V) of A and B at codes 31 and 32, nominal, cal = 0, at the corner's vcm (offsetlib)."""
    vdd, vcm = float(signoff_env("SIGNOFF_VDD")), float(signoff_env("SIGNOFF_VCM"))
    lines = ol.circuit(vdd, vcm)
    ctl = [".control", "set num_threads=1", "alter vbiasn dc = 0"]
    for code in (31, 32):
        for c in ol.COMPS:
            ctl += ol.set_code(c, code, vdd)
        ctl += ol.bisect(f"c{code}", near_previous=code == 32)
    ctl += [".endc"]
    text = ngspice(work, "model_trim", "\n".join(lines + ctl) + "\n.end\n", transients=None)
    try:
        vos = ol.parse_vos(text, ["c31", "c32"])
    except SystemExit as err:                       # offsetlib exits on an unbracketed search
        raise BenchError(f"model_trim: {err}") from None
    return {"step": {c: abs(vos[("c32", c)] - vos[("c31", c)]) for c in ol.COMPS},
            "vos32": {c: vos[("c32", c)] for c in ol.COMPS},
            "vos31": {c: vos[("c31", c)] for c in ol.COMPS}}


# --------------------------------------------------------------------------------------------------

DECISION_NODES = [f"xdut.xsar.v{k}" for k in range(1, 9)] + ["xdut.xsar.done9"]
WAVE_NODES = ["clk", "xdut.topp", "xdut.topn", "xdut.clk_a"] + DECISION_NODES + ["done"] + \
    [f"d{k}" for k in range(8, -1, -1)]
WAVE_NAMES = ["clk", "topp", "topn", "clk_a"] + [f"v{k}" for k in range(1, 10)] + ["done"] + \
    [f"d{k}" for k in range(8, -1, -1)]
SAVED = " ".join(f"v({n})" for n in WAVE_NODES)


def conversion(work: Path, nconv: int = 16, nwarm: int = 4, period: float = 50e-9) -> dict:
    """nconv conversions of a full-scale coherent tone, M = nconv/2 - 1, through the channel."""
    m = nconv // 2 - 1
    stop = (nwarm + nconv) * period + TTRACK + 6e-9
    deck = f"""* model: {nconv} conversions of a full-scale tone, M = {m}, at {1 / period / 1e6:g} MS/s
.include {signoff_env("SIGNOFF_HEADER")}
.include {signoff_env("SIGNOFF_NETLIST")}
.param tperiod={period:g}
.param ttrack={TTRACK:g}
.param mtone={m}
.param ntone={nconv}
.param calv=0
{channel_fixture()}
* step limit 100 ps, KLU and bypass: the channel benches' accuracy (design notes)
.option klu bypass=1
.tran 50p {stop:.6g} 0 100p
.control
set num_threads=1
save {SAVED}
run
linearize {SAVED}
wrdata model_conversion.txt {SAVED}
.endc
.end
"""
    ngspice(work, "model_conversion", deck)
    w = read_wrdata(work / "model_conversion.txt", WAVE_NAMES)
    return analyse_conversion(w, nwarm, nconv, float(signoff_env("SIGNOFF_VDD")))


def analyse_conversion(w: dict, nwarm: int, nconv: int, vdd: float) -> dict:
    """Per conversion: held input (plates 100 ps before A's first fire), code (register 5 ns after the
    rising clk), done, and each decision's time from the sampling edge (bit k's valid, done9 for
    decision 9, rising through vdd/2; inf when it never rose before clk). The line
    code + 0.5 = a held + b (least squares) gives LSB = 1/a; a code is wrong more than 0.75 LSB off it."""
    t, half = w["time"], vdd / 2
    falls = crossings(t, w["clk"], half, rising=False)
    rises = crossings(t, w["clk"], half, rising=True)
    fire = crossings(t, w["clk_a"], half, rising=True)
    valid = [crossings(t, w[f"v{k}"], half, rising=True) for k in range(1, 10)]
    if falls.size < nwarm + nconv:
        raise BenchError(f"{falls.size} sampling edges, {nwarm + nconv} expected")
    held, codes, dones, tdec = [], [], [], []
    for n in range(nwarm, nwarm + nconv):
        ts = falls[n]
        nxt = rises[rises > ts]
        if nxt.size == 0 or nxt[0] + 5e-9 > t[-1]:
            raise BenchError(f"conversion {n}: the run ends before its code is read")
        tr = nxt[0]
        f = fire[(fire > ts) & (fire < tr)]
        if f.size == 0:
            raise BenchError(f"conversion {n}: comparator A never fired")
        held.append(float(value_at(t, w["topp"] - w["topn"], f[0] - T_HELD)))
        row = []
        for v in valid:
            e = v[(v > ts) & (v < tr)]
            row.append(e[0] - ts if e.size else np.inf)
        tdec.append(row)
        tread = tr + 5e-9
        bits = [int(value_at(t, w[f"d{k}"], tread) > half) for k in range(8, -1, -1)]
        codes.append(int(np.dot(bits, WEIGHTS)))
        dones.append(int(value_at(t, w["done"], tread) > half))
    held, codes, tdec = np.array(held), np.array(codes), np.array(tdec)
    a, b = np.polyfit(held, codes + 0.5, 1)
    if not a > 0:
        raise BenchError(f"code does not rise with the held input (slope {a:g} per V)")
    dev = codes + 0.5 - (a * held + b)
    return {"held": held, "codes": codes, "done": np.array(dones), "t_decision": tdec,
            "lsb_v": 1.0 / a, "line_offset_lsb": b - 128.0, "dev": dev,
            "errors": int(np.sum(np.abs(dev) > CODE_TOL)), "done_count": int(np.sum(dones))}
