"""Code records to figures: raw SAR decisions to codes, SNDR and THD of a coherent record.

The channel makes nine decisions a conversion, MSB first, with output weights
120 64 32 16 8 8 4 2 1 (sum 255): code = sum(b_k * w_k). Decision k (k <= 8) moves the
residue by w_k / 2 LSB, so the ideal conversion of an input v (in LSB, 0 at mid-scale) is

    r_1 = v;  b_k = [r_k > 0];  r_(k+1) = r_k - (2 b_k - 1) w_k / 2   (k = 1..8);  b_9 = [r_9 > 0]

A record is coherent: N samples of a tone with M cycles, M odd and 0 < M < N/2, so the tone falls
on one FFT bin and no window is needed.

    SNDR = 10 log10( P(bin M) / sum of every other bin but DC )
    THD  = 10 log10( sum of the harmonics 2..H, each folded into 0..N/2 / P(bin M) )
"""

from __future__ import annotations

import math
from typing import Iterable, Mapping, Sequence

import numpy as np

WEIGHTS = np.array([120, 64, 32, 16, 8, 8, 4, 2, 1])
NDEC = len(WEIGHTS)


class RecordError(ValueError):
    """A record that is truncated, garbled or not coherent: no figure is made from it."""


def decisions_to_codes(raw) -> np.ndarray:
    """Rows of nine 0/1 decisions, decision 1 (MSB) first, to codes 0..255."""
    bits = np.asarray(raw)
    if bits.ndim != 2 or bits.shape[1] != NDEC:
        raise RecordError(f"a decision record needs rows of {NDEC} decisions, got shape {bits.shape}")
    if bits.shape[0] == 0:
        raise RecordError("an empty decision record")
    if not np.all((bits == 0) | (bits == 1)):
        raise RecordError("a decision record holds a value that is neither 0 nor 1")
    return bits.astype(int) @ WEIGHTS


def parse_decisions(lines: Iterable[str], count: int) -> np.ndarray:
    """Text rows of nine 0/1 decisions ('1 0 1 ...' or '101...'), exactly `count` of them."""
    rows = []
    for n, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split() if " " in text else list(text)
        if len(fields) != NDEC or any(f not in ("0", "1") for f in fields):
            raise RecordError(f"line {n}: '{text}' is not {NDEC} decisions of 0 or 1")
        rows.append([int(f) for f in fields])
    if len(rows) != count:
        raise RecordError(f"the record holds {len(rows)} conversions, {count} expected")
    return np.array(rows)


def sar_convert(v_lsb) -> np.ndarray:
    """Ideal decisions of the redundant search for inputs v (LSB, 0 at mid-scale); rows MSB first."""
    r = np.atleast_1d(np.asarray(v_lsb, dtype=float)).copy()
    bits = np.zeros((r.size, NDEC), dtype=int)
    for k in range(NDEC):
        bits[:, k] = r > 0
        if k < NDEC - 1:
            r -= (2 * bits[:, k] - 1) * WEIGHTS[k] / 2.0
    return bits


def ideal_codes(v_lsb) -> np.ndarray:
    """Codes of the ideal redundant SAR for inputs v (LSB, 0 at mid-scale)."""
    return decisions_to_codes(sar_convert(v_lsb))


def _check_coherent(x, cycles: int) -> np.ndarray:
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise RecordError(f"a record is one row of samples, got shape {x.shape}")
    n = x.size
    if n < 8:
        raise RecordError(f"a record of {n} samples is too short")
    if not np.all(np.isfinite(x)):
        raise RecordError("a record holds a value that is not a number")
    if not (0 < cycles < n / 2) or math.gcd(int(cycles), n) != 1:
        raise RecordError(f"{cycles} cycles in {n} samples is not a coherent record")
    return x


def _power_spectrum(x) -> np.ndarray:
    """One-sided power per bin 0..N/2 (the DC bin dropped by subtracting the mean)."""
    spec = np.fft.rfft(x - np.mean(x))
    return np.abs(spec) ** 2


def sndr_db(x, cycles: int) -> float:
    """SNDR of a coherent record x holding `cycles` cycles of the tone."""
    x = _check_coherent(x, cycles)
    p = _power_spectrum(x)
    signal = p[cycles]
    rest = np.sum(p[1:]) - signal
    if signal <= 0:
        raise RecordError("the record holds no tone")
    if rest <= 0:
        return math.inf
    return 10.0 * math.log10(signal / rest)


def harmonic_bins(n: int, cycles: int, highest: int = 9) -> list[int]:
    """Bins of harmonics 2..highest of a coherent tone, folded into 0..n/2."""
    bins = []
    for h in range(2, highest + 1):
        b = (h * cycles) % n
        if b > n // 2:
            b = n - b
        bins.append(b)
    return bins


def thd_dbc(x, cycles: int, highest: int = 9) -> float:
    """THD of a coherent record, harmonics 2..highest folded, relative to the tone."""
    x = _check_coherent(x, cycles)
    p = _power_spectrum(x)
    signal = p[cycles]
    if signal <= 0:
        raise RecordError("the record holds no tone")
    bins = [b for b in harmonic_bins(x.size, cycles, highest) if b not in (0, cycles)]
    harm = float(np.sum(p[bins]))
    if harm <= 0:
        return -math.inf
    return 10.0 * math.log10(harm / signal)


def worst_of(figures: Mapping[str, float] | Sequence[tuple[str, float]], lowest: bool = True):
    """The worst (name, figure) of several records: the lowest, or the highest with lowest=False.

    Ties go to the name that sorts first, so the answer does not follow the order of the records.
    """
    items = list(figures.items()) if isinstance(figures, Mapping) else list(figures)
    if not items:
        raise RecordError("no records to summarise")
    for name, value in items:
        if value is None or not np.isfinite(value) and not np.isinf(value):
            raise RecordError(f"record {name} has no figure")
    sign = 1.0 if lowest else -1.0
    return min(items, key=lambda item: (sign * item[1], str(item[0])))
