"""Post script of the `sampler` bench: sampler THD and the largest device stress.

Reads what benches/sampler.sp wrote in $SIGNOFF_DIR:
  sampler_nodes.txt  wrdata of every net of the sampler and of its two bootstrapped switches
                     (raw simulator time points, so the fast edges are all there).
Prints
  thd_dbc   THD of the 64 held top-plate differences (harmonics 2 to 9 folded), model.metrics.thd_dbc
  stress_v  largest |Vgs|, |Vgd|, |Vds| of any MOS device of the sampler over the run
            (gate-to-bulk is not a pair counted here: only the main switch's, with its channel on,
            may exceed vdd, as the architecture says).
and, as `#` lines, where the stress comes from: the largest pairs after the supply ramp and during
it, each with the nets at its two ends and how far they stand past a rail; the largest pair across a
boosted net (gt, xt, q1, q2: the bootstrap itself); the nets that cross a rail after the ramp.
The device terminals come from the cell netlists build/cells/dunsar_sampler.spice and
build/cells/dunsar_bootsw.spice, so the check follows the schematics. Exits non-zero when a file is
missing, a net was not saved or a value can't be parsed.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model.metrics import thd_dbc  # noqa: E402

# Timing of benches/sampler.sp (keep in step with its .param lines)
TPERIOD = 50e-9
TTRACK = 12.5e-9
NSKIP = 4          # periods let pass before the record
NREC = 64          # held samples recorded
MCYC = 31          # tone cycles in the record
THOLD = 3e-9       # held value read this long after each falling clk
DUT = "xdut"
CELLS = "build/cells"


def fail(msg):
    print(f"sampler_post: {msg}", file=sys.stderr)
    sys.exit(1)


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: one header line of names, then rows."""
    if not os.path.isfile(path):
        fail(f"missing {path}")
    with open(path) as f:
        header = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            fail(f"{path}: unparsed row ({e})")
    if data.shape[0] < 100 or data.shape[1] != len(header):
        fail(f"{path}: {data.shape[0]} rows, {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: non-finite values")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def read_subckts(path):
    """.subckt name -> (ports, [(instance, [nets], model)]) of one xschem netlist."""
    if not os.path.isfile(path):
        fail(f"missing {path} (run make netlists)")
    text = open(path).read().replace("\n+", " ")
    cells = {}
    cur = None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            cells[cur] = ([t.lower() for t in tok[2:]], [])
        elif key == ".ends":
            cur = None
        elif cur and key.startswith("x"):
            nets = []
            for t in tok[1:]:
                if "=" in t:
                    break
                nets.append(t.lower())
            cells[cur][1].append((key, nets[:-1], nets[-1]))
    return cells


def devices(cells, cell, prefix, netmap):
    """Flatten to (name, d, g, s) of every MOS device, nets as saved vector names."""
    ports, insts = cells[cell]
    out = []

    def net(n):
        if n in netmap:
            return netmap[n]
        return f"{prefix}.{n}"

    for name, nets, model in insts:
        if "fet" in model:
            d, g, s = (net(n) for n in nets[:3])
            out.append((f"{prefix}.{name}", d, g, s))
        elif model in cells:
            sub = dict(zip(cells[model][0], (net(n) for n in nets)))
            out += devices(cells, model, f"{prefix}.{name}", sub)
    return out


def inverter_outputs(cells):
    """Nets driven by a PMOS from vdd and an NMOS on the same gate, in any cell."""
    out = set()
    for _, insts in cells.values():
        pull_up = {(nets[0], nets[1]) for _, nets, model in insts if "pfet" in model and nets[2] == "vdd"}
        for _, nets, model in insts:
            if "nfet" in model and (nets[0], nets[1]) in pull_up:
                out.add(nets[0])
    return out


def breakdown(devs, vec, t, cells):
    """Comment lines: which device pairs set the stress, and which nets push them past the supply."""
    vdd = vec("v(vdd)")
    supply = float(vdd.max())
    settled = vdd >= 0.999 * supply
    ramp = ~settled
    def short(net):
        return "vss" if net == "0" else net.replace(f"{DUT}.", "").replace("v(", "").replace(")", "")

    def local(net):
        return short(net).split(".")[-1]

    inverters = inverter_outputs(cells)

    # nets boosted above the supply by design
    nets = sorted({n for _, d, g, s in devs for n in (d, g, s)})
    boosted = {n for n in nets if n != "0" and vec(n)[settled].max() > supply + 0.2}

    # the worst instant of every pair, after the ramp and during it
    rows = {"after": [], "ramp": []}
    for name, d, g, s in devs:
        ends = {"d": d, "g": g, "s": s}
        for pair, a, b in (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s")):
            v = vec(ends[a]) - vec(ends[b])
            for phase, mask in (("after", settled), ("ramp", ramp)):
                if not mask.any():
                    continue
                i = int(np.flatnonzero(mask)[np.argmax(np.abs(v[mask]))])
                high, low = (ends[a], ends[b]) if v[i] >= 0 else (ends[b], ends[a])
                rows[phase].append((abs(float(v[i])), i, short(name), pair, high, low))

    def is_boost(row):
        volts, i, name, pair, high, low = row
        return high in boosted and float(vec(high)[i]) > float(vdd[i]) + 0.2

    def describe(row):
        volts, i, name, pair, high, low = row
        vh, vl = float(vec(high)[i]), float(vec(low)[i])
        when = f"{(t[i] % TPERIOD) * 1e9:5.2f} ns (t {t[i] * 1e9:.0f} ns)"
        head = f"{name:12s} v{pair} {volts:.4f} V at {when}"
        if is_boost(row):
            return f"{head}: bootstrap, {local(high)} {vh:.3f} V against {local(low)} {vl:.3f} V"
        parts = []
        if vh > float(vdd[i]) + 5e-4:
            kind = " (inverter output)" if local(high) in inverters else ""
            parts.append(f"{local(high)} {1e3 * (vh - float(vdd[i])):.0f} mV above vdd{kind}")
        if vl < -5e-4:
            kind = " (inverter output)" if local(low) in inverters else ""
            parts.append(f"{local(low)} {-1e3 * vl:.0f} mV below vss{kind}")
        return f"{head}: " + (", ".join(parts) if parts else f"{local(high)} against {local(low)}")

    # one line for each pair of nets (and, with by_device, each device), P and N sides merged
    def largest(candidates, count, by_device=False):
        seen, picked = set(), []
        for row in sorted(candidates, key=lambda r: -r[0]):
            keys = {frozenset((local(row[4]), local(row[5])))}
            if by_device:
                keys.add(row[2].split(".")[-1])
            if not keys & seen:
                seen |= keys
                picked.append(row)
            if len(picked) == count:
                break
        return picked

    lines = [f"stress by device pair, supply {supply:.2f} V, times from the rising clk"]
    lines += ["after the supply ramp:"] + ["  " + describe(r) for r in largest(rows["after"], 6)]
    if rows["ramp"]:
        lines += ["during the supply ramp:"] + ["  " + describe(r) for r in largest(rows["ramp"], 2)]

    # the bootstrap itself: a boosted net at its high level on one side
    boot = largest([r for r in rows["after"] if is_boost(r)], 5, by_device=True)
    if boot:
        lines += ["across a boosted net:"] + ["  " + describe(r) for r in boot]

    # nets past a rail after the ramp
    past = []
    for n in nets:
        if n == "0" or n in boosted:
            continue
        v = vec(n)[settled]
        over, under = float(np.max(v - vdd[settled])), float(-np.min(v))
        if over > 5e-4:
            past.append((over, f"{local(n)} +{1e3 * over:.0f}"))
        if under > 5e-4:
            past.append((under, f"{local(n)} -{1e3 * under:.0f}"))
    seen, words = set(), []
    for _, word in sorted(past, reverse=True):
        key = (word.split()[0], word.split()[1][0])
        if key not in seen:
            seen.add(key)
            words.append(word)
    if words:
        lines.append("nets past a rail after the ramp, mV: " + ", ".join(words))
    return lines


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = read_wrdata(os.path.join(run, "sampler_nodes.txt"))
    t = w.get("time")
    if t is None:
        fail("no time column")

    # held samples
    need = ("v(topp)", "v(topn)")
    for n in need:
        if n not in w:
            fail(f"net {n} not saved")
    fall = np.arange(NSKIP, NSKIP + NREC) * TPERIOD + TTRACK
    ts = fall + THOLD
    if ts[-1] > t[-1]:
        fail(f"run ends at {t[-1]:.3e} s, before the last sample at {ts[-1]:.3e} s")
    held = np.interp(ts, t, w["v(topp)"] - w["v(topn)"])
    thd = thd_dbc(held, MCYC)

    # stress: every MOS device of the sampler and its switches
    cells = read_subckts(os.path.join(CELLS, "dunsar_sampler.spice"))
    cells.update(read_subckts(os.path.join(CELLS, "dunsar_bootsw.spice")))
    if "dunsar_sampler" not in cells or "dunsar_bootsw" not in cells:
        fail("netlists lack dunsar_sampler or dunsar_bootsw")
    ports = cells["dunsar_sampler"][0]
    top = {p: ("0" if p == "vss" else f"v({p})") for p in ports}
    devs = devices(cells, "dunsar_sampler", DUT, top)
    if not devs:
        fail("no devices found in dunsar_sampler")

    def vec(n):
        if n == "0":
            return np.zeros_like(t)
        key = n if n.startswith("v(") else f"v({n})"
        if key not in w:
            fail(f"net {key} not saved by the deck")
        return w[key]

    worst = (0.0, "")
    for name, d, g, s in devs:
        vd, vg, vs = vec(d), vec(g), vec(s)
        for pair, v in (("gs", vg - vs), ("gd", vg - vd), ("ds", vd - vs)):
            m = float(np.max(np.abs(v)))
            if m > worst[0]:
                worst = (m, f"{name} v{pair}")
    print(f"* largest stress at {worst[1]}", file=sys.stderr)
    print(f"thd_dbc = {thd:.2f}")
    print(f"stress_v = {worst[0]:.4f}")
    for line in breakdown(devs, vec, t, cells):
        print(f"# {line}")


if __name__ == "__main__":
    main()
