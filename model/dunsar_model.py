"""Behavioural model of the Dunsar channel: each error source as its equation, then the redundant SAR.

Units: volts and seconds at the input; LSB inside the converter, where one LSB is the differential
top-plate step of one unit half-cap switched on both sides,

    LSB = 2 vref Cu / C_side,        C_side = the whole top-plate capacitance of one side,

so C_side / Cu = 2 vref / LSB in units. The model takes LSB from a transistor conversion (the slope of
the line of code on held input), not from a capacitance guess.

Chain of one sample n (architecture, sections Timing and CDAC and code):

    t_n     = t_0 + n T + t_s + j_n                       sampling instant, j_n ~ N(0, sigma_j)
    x_n     = A sin(2 pi f t_n + phi)                     source tone, differential
    h_n     = sum_i c_i x_n^i                             held sample, sampler polynomial
    v_n     = h_n / LSB                                   into the converter
    r_1     = v_n
    b_k     = [r_k > o_k + e_k,n]                         o_k: offset of the deciding comparator
                                                          (A for k odd, B for k even), e ~ N(0, sigma_n)
    r_(k+1) = r_k - s_dn,k   if b_k = 1                   drawn steps of the CDAC (k = 1..8);
            = r_k + s_up,k   if b_k = 0                   ideally s_dn,k = s_up,k = w_k / 2
    b_k     = 0 where t_dec,k > T - T_track               a decision not done when clk rises reads
                                                          the register's cleared value
    code_n  = sum_k b_k w_k,   w = 120 64 32 16 8 8 4 2 1

The error sources and where their parameters come from (benches/model.py, at each corner):
    sampler distortion   held(), fit_sampler()       a short transistor sampler run
    CDAC mismatch        draw_steps(), unit_sigma()  the netlist's unit caps; 0.47 % / sqrt(W L)
    offsets after trim   trimmed_offset()            the trim step at codes 31 and 32 (transistors)
    comparator noise     convert()                   .noise at the start of integration: an ESTIMATE
    clock jitter         sampling_instants()         the architecture's budget, 1 ps rms (not measured)
    unfinished decisions decisions_done()            decision times of a short transistor conversion

SNDR comes from model/metrics.py (sndr_db). Every random draw comes from a numpy Generator that the
caller seeds, so a figure repeats.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model.metrics import WEIGHTS, NDEC, decisions_to_codes, sndr_db, thd_dbc

STEP_UNITS = (60, 32, 16, 8, 4, 4, 2, 1)   # unit half-caps of step k = 1..8, per side and per half
NSTEP = len(STEP_UNITS)
COMPARATOR = tuple("a" if k % 2 == 0 else "b" for k in range(NDEC))   # A: decisions 1 3 5 7 9
MIM_MATCHING = 0.0047                      # cap_mim_m3_1 sigma(dC/C) times sqrt(area in um2)
JITTER_BUDGET = 1e-12                      # architecture's budget, rms (the clock is the bench's)
VOTES = {bit: ({"a": 25, "b": 19} if bit < 2 else {"a": 15, "b": 11}) for bit in range(6)}


# --------------------------------------------------------------------------------------------------
# CDAC: unit half-caps and their mismatch
# --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class CdacArray:
    """The unit half-caps of dunsar_cdac as drawn: halves[(side, half, k)] lists the multiplicity m
    of each cap_mim_m3_1 instance of step k (1..8) on side 'p' or 'n', half 'a' (reset to vref) or
    'b' (reset to vss); fixed[side] likewise for the fixed cap; unit_area_um2 = W L of one unit."""
    halves: dict
    fixed: dict
    unit_area_um2: float

    def units(self, key) -> int:
        return int(sum(self.halves[key]))


def unit_sigma(area_um2: float) -> float:
    """Relative mismatch of one unit half-cap:  sigma_u = 0.47 % / sqrt(W L / um2)."""
    return MIM_MATCHING / math.sqrt(area_um2)


def read_cdac(netlist: str | Path) -> CdacArray:
    """The dunsar_cdac sub-circuit of a netlist: its cap_mim_m3_1 instances grouped by bottom plate.

    Bottom-plate nets pa<b>, pb<b>, na<b>, nb<b> (bit b = 8 - k for step k) and vss (the fixed caps,
    top plate topp or topn). Every instance must have the same W and L; its m (or mult, mf) is kept,
    so a cap drawn with m > 1 shares one draw, as in the kit."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(r"^\s*\.subckt\s+dunsar_cdac\s.*?^\s*\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt dunsar_cdac")
    halves: dict = {}
    fixed: dict = {"p": [], "n": []}
    areas = set()
    for line in m.group(0).splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x") or not any("cap_mim_m3_1" in t for t in tok):
            continue
        top, bottom = tok[1].lower(), tok[2].lower()
        params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line.lower()))
        w, l = float(params["w"]), float(params["l"])
        mult = int(float(params.get("m", 1))) * int(float(params.get("mult", 1))) * int(float(params.get("mf", 1)))
        areas.add((w, l))
        side = {"topp": "p", "topn": "n"}.get(top)
        if side is None:
            raise ValueError(f"{netlist}: cap {tok[0]} has top plate {top}")
        b = re.fullmatch(r"([pn])([ab])(\d)", bottom)
        if b:
            if b.group(1) != side:
                raise ValueError(f"{netlist}: cap {tok[0]} joins {top} to {bottom}")
            halves.setdefault((side, b.group(2), 8 - int(b.group(3))), []).append(mult)
        elif bottom in ("vss", "0"):
            fixed[side].append(mult)
        else:
            raise ValueError(f"{netlist}: cap {tok[0]} has bottom plate {bottom}")
    if len(areas) != 1:
        raise ValueError(f"{netlist}: unit caps of several sizes {sorted(areas)}")
    for s in "pn":
        for h in "ab":
            for k in range(1, NSTEP + 1):
                n = sum(halves.get((s, h, k), []))
                if n != STEP_UNITS[k - 1]:
                    raise ValueError(f"{netlist}: step {k} side {s} half {h} has {n} units, "
                                     f"{STEP_UNITS[k - 1]} expected")
    (w, l), = areas
    return CdacArray(halves=halves, fixed=fixed, unit_area_um2=w * l)


def nominal_cdac() -> CdacArray:
    """The array of the dunsar_cdac schematic (each unit its own instance, 13 fixed units a side, 1.5 x 1.5 um)."""
    halves = {(s, h, k): [1] * STEP_UNITS[k - 1] for s in "pn" for h in "ab" for k in range(1, NSTEP + 1)}
    return CdacArray(halves=halves, fixed={"p": [1] * 13, "n": [1] * 13}, unit_area_um2=2.25)


def draw_steps(array: CdacArray, c_side_units: float, rng=None) -> tuple[np.ndarray, np.ndarray]:
    """Steps of decisions 1..8 in LSB, with every unit half-cap drawn (rng None: nominal).

    Each instance of multiplicity m draws one error:  C = m Cu (1 + e),  e ~ N(0, sigma_u / sqrt(m))
    (the kit's cap_mim_m3_1 draws one error for its m copies, scaled so; this array has m = 1).
    A half's capacitance U (in Cu) is the sum of its instances; a side's is g = C_side / C_side,nominal
    = 1 + (sum of m e over the side) / c_side_units (wiring and comparator gates taken as drawn).
    Decision k with b_k = 1 takes half a of P from vref to vss and half b of N from vss to vref:

        s_dn,k = (U_pa,k / g_p + U_nb,k / g_n) / 2
        s_up,k = (U_na,k / g_n + U_pb,k / g_p) / 2                 (nominal: w_k / 2)
    """
    sigma = unit_sigma(array.unit_area_um2)
    caps, dside = {}, {"p": 0.0, "n": 0.0}
    for key, mults in list(array.halves.items()) + [(("p", "f", 0), array.fixed["p"]),
                                                    (("n", "f", 0), array.fixed["n"])]:
        mults = np.asarray(mults, dtype=float)
        e = rng.normal(0.0, sigma / np.sqrt(mults)) if rng is not None else np.zeros(mults.size)
        caps[key] = float(np.sum(mults * (1.0 + e)))
        dside[key[0]] += float(np.sum(mults * e))
    g = {s: 1.0 + dside[s] / c_side_units for s in "pn"}
    k = range(1, NSTEP + 1)
    s_dn = np.array([(caps[("p", "a", j)] / g["p"] + caps[("n", "b", j)] / g["n"]) / 2 for j in k])
    s_up = np.array([(caps[("n", "a", j)] / g["n"] + caps[("p", "b", j)] / g["p"]) / 2 for j in k])
    return s_dn, s_up


def normalised_weights(s_dn, s_up) -> np.ndarray:
    """Step weights as the cdac bench prints them:  W_k = s_dn,k + s_up,k,  w_k = 254 W_k / sum W."""
    w = np.asarray(s_dn) + np.asarray(s_up)
    return w * np.sum(WEIGHTS[:NSTEP]) / np.sum(w)


# --------------------------------------------------------------------------------------------------
# Sampler: distortion polynomial and sampling instants
# --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class SamplerFit:
    """held = sum_i coef[i] x^i (V), x the source's differential voltage at the sampling instant,
    which lies t_sample_s after the bench clock's falling edge (from the fitted phase)."""
    coef: tuple
    t_sample_s: float
    residual_v: float = 0.0        # rms of held less the polynomial over the fit's samples


IDEAL_SAMPLER = SamplerFit(coef=(0.0, 1.0), t_sample_s=0.0)


def held(x, fit: SamplerFit) -> np.ndarray:
    """Held sample:  h = c_0 + c_1 x + c_2 x^2 + ... (odd and even terms)."""
    return np.polynomial.polynomial.polyval(np.asarray(x, dtype=float), fit.coef)


def fit_sampler(t_edge, h, amplitude, freq, phase_rad, order=5) -> SamplerFit:
    """Fit of held samples h taken at falling clock edges t_edge of a tone A sin(2 pi f t + phi).

    The fundamental of h fixes the sampling instant: h ~ a sin(theta) + b cos(theta) + c with
    theta = 2 pi f t_edge + phi gives  t_s = atan2(b, a) / (2 pi f); then, with
    x = A sin(2 pi f (t_edge + t_s) + phi), a least-squares polynomial of the given order."""
    t_edge, h = np.asarray(t_edge, float), np.asarray(h, float)
    theta = 2 * np.pi * freq * t_edge + phase_rad
    a, b, _ = np.linalg.lstsq(np.c_[np.sin(theta), np.cos(theta), np.ones_like(theta)], h, rcond=None)[0]
    t_s = math.atan2(b, a) / (2 * np.pi * freq)
    x = amplitude * np.sin(theta + 2 * np.pi * freq * t_s)
    coef = np.polynomial.polynomial.polyfit(x, h, order)
    res = float(np.sqrt(np.mean((h - np.polynomial.polynomial.polyval(x, coef)) ** 2)))
    return SamplerFit(coef=tuple(float(c) for c in coef), t_sample_s=float(t_s), residual_v=res)


def sampling_instants(n, period, t0, fit: SamplerFit, jitter_rms=0.0, rng=None) -> np.ndarray:
    """t_n = t0 + n T + t_s + j_n,  j_n ~ N(0, sigma_j) (the clock comes from the bench: sigma_j is
    the architecture's budget, 1 ps rms, not a measured figure)."""
    t = t0 + np.arange(n) * period + fit.t_sample_s
    if jitter_rms > 0:
        t = t + rng.normal(0.0, jitter_rms, n)
    return t


def thd_of_fit(fit: SamplerFit, amplitude, n=64, m=31) -> float:
    """THD (dBc) of the polynomial alone on a coherent tone, for comparison with the sampler bench."""
    x = amplitude * np.sin(2 * np.pi * m * np.arange(n) / n)
    return thd_dbc(held(x, fit), m)


# --------------------------------------------------------------------------------------------------
# Comparators: offsets after the trim search, noise
# --------------------------------------------------------------------------------------------------

def trimmed_offset(rng, step, noise_rms, comparator="a", v0=None) -> float:
    """Offset left by the start-up search (architecture, section Calibration) on a linear trim.

    Trip point at code c:  V(c) = V0 + (c - 31.5) s;  while cal = 1 it is V(c) - s/2 (the half-step
    unit, so the search rounds). For bit 5..0: trial c' = c + 2^bit; votes n_i = [e_i > V(c') - s/2]
    with e_i ~ N(0, sigma_n) (inputs shorted; A 15 votes, B 11, on the last two bits 25 and 19);
    keep the bit when the votes for outp = 1 are a majority. Residual, cal = 0:  V0 + (c - 31.5) s.
    Without noise it lies in [-s/2, s/2); the noise adds the vote's error near a step's edge.
    V0 (the untrimmed offset) only sets where zero falls within a step: by default it is drawn
    uniform over the trim's reach less one step at each end."""
    if v0 is None:
        v0 = rng.uniform(-30.5 * step, 30.5 * step)
    code = 0
    for bit in range(5, -1, -1):
        trial = code + 2 ** bit
        trip = v0 + (trial - 31.5) * step - step / 2
        n = VOTES[bit][comparator]
        e = rng.normal(0.0, noise_rms, n) if noise_rms > 0 else np.zeros(n)
        if np.sum(e > trip) > n / 2:
            code = trial
    return v0 + (code - 31.5) * step


def decision_offsets(offset_a, offset_b) -> np.ndarray:
    """o_k of decisions 1..9: A's offset on decisions 1 3 5 7 9, B's on 2 4 6 8."""
    return np.array([offset_a if c == "a" else offset_b for c in COMPARATOR])


# --------------------------------------------------------------------------------------------------
# Timing: unfinished decisions
# --------------------------------------------------------------------------------------------------

def decisions_done(t_decision, t_available) -> np.ndarray:
    """done_k = [t_dec,k <= T - T_track] (decision k's valid, from the sampling edge, before clk rises);
    a decision after one not done is not done either (the search is a chain)."""
    done = np.asarray(t_decision, dtype=float) <= t_available
    return np.logical_and.accumulate(done)


# --------------------------------------------------------------------------------------------------
# The conversion
# --------------------------------------------------------------------------------------------------

def convert(v_lsb, s_dn=None, s_up=None, offsets=None, noise_rms=0.0, rng=None, done=None) -> np.ndarray:
    """Decisions (rows MSB first) of the redundant SAR for inputs v (LSB):

        r_1 = v;  b_k = [r_k > o_k + e_k];  r_(k+1) = r_k - s_dn,k if b_k else r_k + s_up,k;
        b_k = 0 where decision k is not done.

    Defaults: nominal steps w_k / 2, no offset, no noise, every decision done."""
    half = WEIGHTS[:NSTEP] / 2.0
    s_dn = half if s_dn is None else np.asarray(s_dn, float)
    s_up = half if s_up is None else np.asarray(s_up, float)
    o = np.zeros(NDEC) if offsets is None else np.asarray(offsets, float)
    r = np.atleast_1d(np.asarray(v_lsb, dtype=float)).copy()
    bits = np.zeros((r.size, NDEC), dtype=int)
    for k in range(NDEC):
        threshold = o[k] + (rng.normal(0.0, noise_rms, r.size) if noise_rms > 0 else 0.0)
        bits[:, k] = r > threshold
        if k < NSTEP:
            r = np.where(bits[:, k] == 1, r - s_dn[k], r + s_up[k])
    if done is not None:
        bits[:, ~np.asarray(done, bool)] = 0
    return bits


def dnl_lsb(s_dn, s_up, offsets=None, step=5e-4, span=130.0) -> np.ndarray:
    """DNL of codes 1..254 from a fine ramp of v (LSB) through convert(): width(c) / mean width - 1."""
    v = np.arange(-span, span, step) + step / 3
    codes = decisions_to_codes(convert(v, s_dn, s_up, offsets))
    inner = np.bincount(codes, minlength=256)[1:255].astype(float)
    return inner / np.mean(inner) - 1.0


# --------------------------------------------------------------------------------------------------
# The channel and its tone
# --------------------------------------------------------------------------------------------------

@dataclass
class Channel:
    """Parameters of one corner (labelled as the model bench prints them)."""
    lsb_v: float                              # LSB, V differential (transistor conversion's line)
    vref: float = 0.7
    sampler: SamplerFit = IDEAL_SAMPLER
    cdac: CdacArray = field(default_factory=nominal_cdac)
    trim_step_v: dict = field(default_factory=lambda: {"a": 0.0, "b": 0.0})
    offsets_v: dict | None = None             # fixed offsets of A and B; None: drawn by trimmed_offset
    noise_v: float = 0.0                      # comparator noise, rms a decision (.noise: an ESTIMATE)
    jitter_s: float = 0.0                     # sampling jitter, rms (JITTER_BUDGET: a budget)
    t_decision_s: tuple = (0.0,) * NDEC       # each decision's valid from the sampling edge
    period_s: float = 50e-9
    track_s: float = 12.5e-9

    @property
    def c_side_units(self) -> float:
        """C_side / Cu = 2 vref / LSB."""
        return 2.0 * self.vref / self.lsb_v


def tone_codes(ch: Channel, n, m, amplitude, phase_rad, t0=0.0, rng=None, mismatch=True) -> np.ndarray:
    """Codes of a coherent tone A sin(2 pi f t + phi), f = m / (n T), sampled at the clock's falling
    edges t0 + k T. rng: one Generator for the draws of this record (CDAC units when mismatch, the
    offsets after trim when ch.offsets_v is None, jitter, noise)."""
    f = m / (n * ch.period_s)
    t = sampling_instants(n, ch.period_s, t0, ch.sampler, ch.jitter_s, rng)
    v = held(amplitude * np.sin(2 * np.pi * f * t + phase_rad), ch.sampler) / ch.lsb_v
    s_dn, s_up = draw_steps(ch.cdac, ch.c_side_units, rng if mismatch else None)
    if ch.offsets_v is None:
        off = {c: trimmed_offset(rng, ch.trim_step_v[c], ch.noise_v, c) for c in "ab"}
    else:
        off = ch.offsets_v
    o = decision_offsets(off["a"], off["b"]) / ch.lsb_v
    done = decisions_done(ch.t_decision_s, ch.period_s - ch.track_s)
    bits = convert(v, s_dn, s_up, o, ch.noise_v / ch.lsb_v, rng, done)
    return decisions_to_codes(bits)


def sndr_draws(ch: Channel, n=1024, m=511, amplitude=0.6, phase_rad=math.radians(20), draws=20,
               seed=20261220, mismatch=True) -> np.ndarray:
    """SNDR (dB) of the tone over `draws` draws, draw d from the Generator seeded (seed, d)."""
    return np.array([sndr_db(tone_codes(ch, n, m, amplitude, phase_rad,
                                        rng=np.random.default_rng([seed, d]), mismatch=mismatch), m)
                     for d in range(draws)])


def without(ch: Channel, **changes) -> Channel:
    """A copy of the channel with some parameters changed (e.g. noise_v=0, jitter_s=0)."""
    return replace(ch, **changes)
