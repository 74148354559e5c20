"""Reading what a Dunsar deck wrote: ngspice `wrdata` tables and the .meas results in its log.

Shared by the channel benches' post scripts. Every reader raises on a missing file, a short table or
an unparsed line, so a post script that meets one prints no figure and exits non-zero.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the project root, for model/


class BenchError(RuntimeError):
    pass


def run_dir() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise BenchError("SIGNOFF_DIR is not set: this script runs after its deck, under signoff")
    return Path(d)


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """A wrdata table of len(names) vectors (time, value pairs) on one time base."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write it")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise BenchError(f"{path}: unparsed line ({err})") from err
    if table.shape[1] != 2 * len(names) or table.shape[0] < 10:
        raise BenchError(f"{path}: {table.shape} is not {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not a number")
    out = {"time": table[:, 0]}
    for k, name in enumerate(names):
        out[name] = table[:, 2 * k + 1]
    return out


def read_measures(path: Path, names: list[str]) -> dict[str, float]:
    """Results of the deck's .meas lines ('name = value from= ... to= ...') in its log."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write it")
    found = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def deck_param(deck: str, name: str) -> int:
    """An integer .param of a bench deck (benches/NAME.sp), so a post script counts as its deck does."""
    path = Path(__file__).resolve().parent / deck
    for line in path.read_text().splitlines():
        m = re.match(rf"\.param\s+{name}\s*=\s*(\d+)\s*$", line.strip())
        if m:
            return int(m.group(1))
    raise BenchError(f"{path}: no integer .param {name}")


def corner_value(name: str) -> float:
    """A corner's supply or parameter, as signoff gives it to the post script (SIGNOFF_VDD, ...)."""
    key = "SIGNOFF_" + name.upper()
    try:
        return float(os.environ[key])
    except (KeyError, ValueError) as err:
        raise BenchError(f"{key} is not set to a number") from err


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t: np.ndarray, v: np.ndarray, when) -> np.ndarray:
    return np.interp(when, t, v)


ROOT = Path(__file__).resolve().parent.parent


def channel_fixture() -> str:
    """benches/channel_fixture.sp with its SPICE levels included by absolute path, for a command
    bench that writes its deck into $SIGNOFF_DIR."""
    lines = []
    for line in (ROOT / "benches" / "channel_fixture.sp").read_text().splitlines():
        if line.startswith(".include spice/"):
            line = f".include {ROOT / line.split()[1]}"
        lines.append(line)
    return "\n".join(lines)


def signoff_env(name: str) -> str:
    """A variable that signoff sets for a command bench ($SIGNOFF_HEADER, $SIGNOFF_DIR, ...)."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: this command runs under signoff")
    return value


def main(body) -> None:
    """Run a post script's body; on any failure print the reason and exit non-zero."""
    try:
        body()
    except Exception as err:           # every failure voids the figures: none is printed
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
