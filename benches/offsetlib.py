"""Shared deck writer and runner for the offset and trim benches of dunsar_comp.

Both benches put two dunsar_comp instances, A and B (each its own mismatch draw), in one ngspice deck
that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and drive them from one clock. Each comparator has
its own differential input source vd (inp = vcm + vd/2, inn = vcm - vd/2), its own six trim sources
and a shared cal source. The whole search runs in the deck's .control section: one ngspice process
per corner and sample, so the sample's mismatch holds for every decision.

Decision: the clock rises at T_RISE; the outputs are read near the end of the evaluate phase, and
outp = 1 when v(outp) > v(outn). Every transient starts from a fresh operating point in reset
(clk low), except the vote runs, which clock the comparators back to back at 200 MHz.

Vos of one comparator (bisection): the input at which the decision turns from outn to outp. From
scratch, 16 steps on [-VD_MAX, +VD_MAX] resolve 4.6 uV; next to a known Vos (the trim bench walks the
codes in order), 10 steps on [prev - 4 mV, prev + 6 mV] resolve 9.8 uV (the brief asks 10 uV or
better). A result within EDGE of either bound was not bracketed: it voids the run.
"""
import os
import re
import subprocess
import sys

COMPS = ("a", "b")
VOTES = {"a": 15, "b": 12}        # architecture, section Calibration: 15 votes A, 12 B per trial code
DISCARD = 1                       # one decision discarded after each change of trial code
T_RISE = 0.2e-9                   # first clock edge
T_PER = 5e-9                      # vote runs: clock period
T_HIGH = 2.45e-9                  # evaluate phase (clk high), edges 50 ps
T_READ = 2.55e-9                  # read the outputs 2.3 ns after the edge, before the falling edge
VD_MAX = 0.15                     # bisection bounds, V (trim range plus untrimmed offset)
BISECT_STEPS = 16
WINDOW = (-4e-3, 6e-3)            # bisection window around the previous code's Vos
WINDOW_STEPS = 10
EDGE = 25e-6                      # a Vos within 25 uV of a bound was not bracketed
T_MAX = "20p"                     # transient step cap (5 ps gives the same decisions, 2.3x slower)


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"offsetlib: ${name} is not set (run through signoff)")
    return v


def setup():
    """Corner values from signoff's environment; returns (workdir, vdd, vcm)."""
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    return work, vdd, vcm


def circuit(vdd, vcm):
    """The two comparators and their sources (netlist part of the deck)."""
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    n_cycles = DISCARD + max(VOTES.values())
    t_stop = n_cycles * T_PER
    lines = [
        "* dunsar_comp offset and trim search: comparators A and B, one mismatch draw each",
        f".include {header}",
        f".include {netlist}",
        ".option num_threads=1",
        f"vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm}",
        f"vclk clk 0 pulse(0 {vdd} {T_RISE:g} 50p 50p {T_HIGH - 50e-12:g} {T_PER:g})",
        "vcal cal 0 0",
    ]
    for c in COMPS:
        lines += [
            f"vd{c} d{c} 0 0",
            f"ep{c} inp{c} cm d{c} 0 0.5",
            f"en{c} inn{c} cm d{c} 0 -0.5",
        ]
        lines += [f"vt{c}{i} t{c}{i} 0 0" for i in range(6)]
        trims = " ".join(f"t{c}{i}" for i in range(5, -1, -1))
        lines += [
            f"x{c} inp{c} inn{c} clk cal op{c} on{c} {trims} vdd 0 dunsar_comp",
            # the comparator pair's ready gate and a bit cell input, about 4 fF per output
            f"clp{c} op{c} 0 4f",
            f"cln{c} on{c} 0 4f",
        ]
    return lines, t_stop


def set_code(comp, code, vdd):
    """Control lines that set one comparator's six trim sources to a code."""
    return [f"alter vt{comp}{i} dc = {vdd if (code >> i) & 1 else 0}" for i in range(6)]


def decide():
    """Control lines: one decision of A and B from a fresh reset; leaves pa, na, pb, nb."""
    t_stop = T_RISE + T_READ + 0.05e-9
    out = [f"tran {T_MAX} {t_stop:g}"]
    for c in COMPS:
        out += [f"meas tran p{c} find v(op{c}) at={T_RISE + T_READ:g}",
                f"meas tran n{c} find v(on{c}) at={T_RISE + T_READ:g}"]
    return out


def bisect(tag, near_previous=False):
    """Control lines: Vos of A and B at the present trim and cal, kept in pv{comp};
    echoes 'VOS tag comp lo hi bound_lo bound_hi'."""
    out = []
    for c in COMPS:
        if near_previous:
            out += [f"let lo{c} = pv{c} + ({WINDOW[0]})", f"let hi{c} = pv{c} + ({WINDOW[1]})"]
        else:
            out += [f"let lo{c} = {-VD_MAX}", f"let hi{c} = {VD_MAX}"]
        out += [f"let bl{c} = lo{c}", f"let bh{c} = hi{c}"]
    out.append(f"repeat {WINDOW_STEPS if near_previous else BISECT_STEPS}")
    for c in COMPS:
        out += [f"  let m{c} = (lo{c} + hi{c}) / 2", f"  alter vd{c} dc = $&m{c}"]
    out += ["  " + s for s in decide()]
    for c in COMPS:
        out += [f"  if p{c} gt n{c}", f"    let hi{c} = m{c}", "  else", f"    let lo{c} = m{c}", "  end"]
    out += ["  destroy all", "end"]
    for c in COMPS:
        out += [f"let pv{c} = (lo{c} + hi{c}) / 2", f"echo VOS {tag} {c} $&lo{c} $&hi{c} $&bl{c} $&bh{c}"]
    out += [f"alter vd{c} dc = 0" for c in COMPS]
    return out


def votes(tag, t_stop):
    """Control lines: clock the trial code DISCARD + votes times; echoes 'VOTES tag comp n_p n_n'."""
    out = [f"tran 10p {t_stop + 0.1e-9:g}"]
    for c in COMPS:
        out += [f"let vp{c} = 0", f"let vn{c} = 0"]
    for k in range(DISCARD + max(VOTES.values())):
        t = k * T_PER + T_RISE + T_READ
        for c in COMPS:
            if k < DISCARD or k >= DISCARD + VOTES[c]:
                continue
            out += [f"meas tran p{c}{k} find v(op{c}) at={t:g}",
                    f"meas tran n{c}{k} find v(on{c}) at={t:g}",
                    # outp = 1 when outp is above vdd/2 and above outn; outn = 1 likewise
                    f"let vp{c} = vp{c} + ((p{c}{k} gt n{c}{k}) and (p{c}{k} gt vhalf))",
                    f"let vn{c} = vn{c} + ((n{c}{k} gt p{c}{k}) and (n{c}{k} gt vhalf))"]
    for c in COMPS:
        out.append(f"echo VOTES {tag} {c} $&vp{c} $&vn{c}")
    return out


def run(deck_lines, name):
    """Write the deck in $SIGNOFF_DIR, run ngspice once, return its output; exit non-zero on failure."""
    work = env("SIGNOFF_DIR")
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck_lines) + "\n.end\n")
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0:
        sys.exit(f"{name}: ngspice exited {r.returncode}, see {log}")
    for bad in ("Error", "error:", "singular", "Timestep too small", "aborted"):
        if bad in text:
            sys.exit(f"{name}: ngspice reported '{bad}', see {log}")
    return text


def parse_vos(text, tags):
    """{(tag, comp): Vos in V} from the VOS lines; exits non-zero if any is missing or unbracketed."""
    found = {}
    for m in re.finditer(r"^VOS (\S+) ([ab]) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        lo, hi, bl, bh = (float(m.group(k)) for k in (3, 4, 5, 6))
        if not (bl + EDGE < lo <= hi < bh - EDGE):
            sys.exit(f"Vos {m.group(1)} {m.group(2)} not bracketed: [{lo}, {hi}]")
        found[(m.group(1), m.group(2))] = 0.5 * (lo + hi)
    for t in tags:
        for c in COMPS:
            if (t, c) not in found:
                sys.exit(f"no Vos parsed for {t} {c}")
    return found
