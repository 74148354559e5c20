"""Deck writer and runner for the offset and trim benches, on the comparator pair dunsar_comppair.

Both benches put one dunsar_comppair (comparators A and B, each its own mismatch draw, with the pair's
ready gates) in one ngspice deck that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A and B share
the pair's inputs, as on the plates, and decide in turn, as in the channel: in each 5 ns slot A's
clock is high from 0.15 to 1.95 ns and B's from 2.15 to 3.95 ns. The differential input is
vd = vda while A decides and vdb while B decides (a select signal switches at 2.0 ns, while A is in
reset and before B fires), plus, in the vote runs, each comparator's noise: a seeded random value a
decision (design review L3). inp = vcm + vd/2, inn = vcm - vd/2, with vcm the common mode the bench
sets (calibration's or conversion's, design review L2). The whole search runs in the deck's .control
section: one ngspice process a corner and sample, so the sample's mismatch holds for every decision,
and for a change of temperature (the drift, design review L1).

A decision is read 1.7 ns after its clock edge (the pair's clock-to-ready is 1.2 ns at 0.1 mV at
ss_cold at most, the comparator bench): outp = 1 when v(outp) > v(outn) and above vdd/2.

Vos of one comparator (bisection): the input at which the decision turns from outn to outp. From
scratch, 16 steps on [-VD_MAX, +VD_MAX] resolve 4.6 uV; next to a known Vos (the trim bench walks the
codes in order), 10 steps on [prev - 4 mV, prev + 6 mV] resolve 9.8 uV. A result within EDGE of
either bound was not bracketed: it voids the run.
"""
import os
import re
import subprocess
import sys

import numpy as np

COMPS = ("a", "b")
DISCARD = 1                       # one decision discarded after each change of trial code
T_SLOT = 4e-9                     # one decision of A and one of B
T_EDGE = {"a": 0.15e-9, "b": 2.15e-9}   # clock edges within a slot
T_HIGH = 1.75e-9                  # clock high (evaluate), after a 50 ps edge
T_READ = 1.7e-9                   # outputs read this long after the edge, before the clock falls
T_SEL = 2.0e-9                    # the input switches from A's value to B's (A is in reset)
VD_MAX = 0.15                     # bisection bounds, V (trim range plus untrimmed offset)
BISECT_STEPS = 16
WINDOW = (-4e-3, 6e-3)            # bisection window around the previous code's Vos
WINDOW_STEPS = 10
EDGE = 25e-6                      # a Vos within 25 uV of a bound was not bracketed
# Transient step cap. Against 5 ps, a trip point moved by up to 78 uV at 20 ps and 41 uV at 40 ps (four
# bisections at ff_cold, design notes), so 40 ps is kept for its run time.
T_MAX = "40p"
LOAD = "4f"                       # a bit cell's input on each comparator output


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"offsetlib: ${name} is not set (run through signoff)")
    return v


def setup():
    """Corner values from signoff's environment; returns (workdir, vdd, vcm, temp)."""
    work = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    vcm = float(env("SIGNOFF_VCM"))
    temp = float(env("SIGNOFF_TEMP"))
    return work, vdd, vcm, temp


def pair_source():
    """Include lines for the pair: signoff's netlist, and the pair's SPICE level while the pair is
    simulated from its schematic (once drawn, the netlist holds the extracted dunsar_comppair)."""
    netlist = env("SIGNOFF_NETLIST")
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {netlist}"]
    if not re.search(r"^\s*\.subckt\s+dunsar_comppair\s", open(netlist).read(), re.M | re.I):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        lines.append(f".include {os.path.join(root, 'spice', 'dunsar_comppair.spice')}")
    return lines


def pair_netlist_file():
    """A netlist file (in $SIGNOFF_DIR) that defines dunsar_comppair: signoff's netlist, with the
    pair's SPICE level while the pair is simulated from its schematic; for benches/noiselib.py."""
    path = os.path.join(env("SIGNOFF_DIR"), "pair_netlist.spice")
    with open(path, "w") as f:
        f.write("\n".join(pair_source()[1:]) + "\n")
    return path


def circuit(vdd, vcm, noise_pwl=None):
    """The pair and its sources (the netlist part of the deck). noise_pwl: {name: PWL text} of the
    noise sources that the vote runs switch in one at a time (vg<name> = 1)."""
    ta = " ".join(f"ta{i}" for i in range(5, -1, -1))
    tb = " ".join(f"tb{i}" for i in range(5, -1, -1))
    lines = ["* dunsar_comppair offset and trim search: comparators A and B of one pair"]
    lines += pair_source()
    lines += [
        ".option num_threads=1",
        f"vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm}",
        "vbiasn biasn 0 0",
        "vbiasp biasp 0 0",
    ]
    for c in COMPS:
        lines.append(f"vclk{c} clk{c} 0 pulse(0 {vdd} {T_EDGE[c]:g} 50p 50p {T_HIGH:g} {T_SLOT:g})")
        lines.append(f"vd{c} d{c} 0 0")
        lines += [f"vt{c}{i} t{c}{i} 0 0" for i in range(6)]
    lines.append(f"vsel sel 0 pulse(0 1 {T_SEL:g} 50p 50p {T_SLOT / 2 - 100e-12:g} {T_SLOT:g})")
    noise = "0"
    if noise_pwl:
        terms = []
        for name, pwl in noise_pwl.items():
            lines += [f"vn{name} n{name} 0 pwl({pwl})", f"vg{name} g{name} 0 0"]
            terms.append(f"v(n{name})*v(g{name})")
        noise = " + ".join(terms)
    lines += [
        f"bvd d 0 v = v(da)*(1 - v(sel)) + v(db)*v(sel) + {noise}",
        "ep inp cm d 0 0.5",
        "en inn cm d 0 -0.5",
        f"xp inp inn clka clkb biasn biasp biasn biasp {ta} {tb} opa ona opb onb rdya rdyb vdd 0 dunsar_comppair",
    ]
    for c in COMPS:
        lines += [f"clp{c} op{c} 0 {LOAD}", f"cln{c} on{c} 0 {LOAD}"]
    return lines


def noise_values(sigma, slots, rng):
    """One vote run's noise: a Gaussian value of rms sigma for each decision, [slot][A, B]."""
    return [tuple(rng.normal(0.0, sigma, 2)) for _ in range(slots)]


def noise_pwl(values):
    """PWL text of noise_values: A's value in the first half of each slot and B's in the second, with
    50 ps steps between them."""
    pts = []
    for k, pair in enumerate(values):
        for half, value in enumerate(pair):
            t0 = k * T_SLOT + half * T_SEL
            pts += [f"{t0 + (50e-12 if k or half else 0):.6e} {value:.4e}",
                    f"{t0 + T_SEL:.6e} {value:.4e}"]
    return " ".join(pts)


def split_votes(counts):
    """The two parts of a trial's votes: the first part holds a majority of every comparator's count,
    so that a comparator whose first votes already reach it is decided; the rest is simulated only
    when one is not. Returns (first, rest), each {comp: votes}."""
    reach = max(n // 2 + 1 for n in counts.values())
    first = {c: min(n, reach) for c, n in counts.items()}
    return first, {c: counts[c] - first[c] for c in counts}


def noise_parts(values, counts):
    """The noise of the two parts (split_votes) from one trial's noise_values: the rest's run starts
    with its own discarded decision, then takes the values of the votes it simulates."""
    first, rest = split_votes(counts)
    reach = max(first.values())
    return values[:DISCARD + reach], values[:DISCARD] + values[DISCARD + reach:]


def set_code(comp, code, vdd):
    """Control lines that set one comparator's six trim sources to a code."""
    return [f"alter vt{comp}{i} dc = {vdd if (code >> i) & 1 else 0}" for i in range(6)]


def read_time(comp, slot=0):
    return slot * T_SLOT + T_EDGE[comp] + T_READ


def decide():
    """Control lines: one decision of A (at vda) and then of B (at vdb) from a fresh reset; leaves
    pa, na, pb, nb."""
    out = [f"tran {T_MAX} {read_time('b') + 0.05e-9:g} 0 {T_MAX}"]
    for c in COMPS:
        out += [f"meas tran p{c} find v(op{c}) at={read_time(c):g}",
                f"meas tran n{c} find v(on{c}) at={read_time(c):g}"]
    return out


def bisect(tag, near_previous=False, window=WINDOW, steps=WINDOW_STEPS):
    """Control lines: Vos of A and B at the present trims, half-step units, vcm and temperature, kept in pv{comp};
    echoes 'VOS tag comp lo hi bound_lo bound_hi'. near_previous: search `window` around the last Vos
    in `steps` halvings, else [-VD_MAX, VD_MAX] in BISECT_STEPS."""
    out = []
    for c in COMPS:
        if near_previous:
            out += [f"let lo{c} = pv{c} + ({window[0]})", f"let hi{c} = pv{c} + ({window[1]})"]
        else:
            out += [f"let lo{c} = {-VD_MAX}", f"let hi{c} = {VD_MAX}"]
        out += [f"let bl{c} = lo{c}", f"let bh{c} = hi{c}"]
    out.append(f"repeat {steps if near_previous else BISECT_STEPS}")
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


def votes(tag, counts, vdd, add=False):
    """Control lines: clock the pair DISCARD + max(counts) slots at the present trial codes (inputs at
    vd = 0 plus the noise switched in); echoes 'VOTES tag comp n_p n_n'. add: count on from the
    last run's vp and vn."""
    slots = DISCARD + max(counts.values())
    out = [f"tran {T_MAX} {slots * T_SLOT + 0.1e-9:g} 0 {T_MAX}"]
    if not add:
        for c in COMPS:
            out += [f"let vp{c} = 0", f"let vn{c} = 0"]
    for k in range(DISCARD, slots):
        for c in COMPS:
            if k >= DISCARD + counts[c]:
                continue
            t = read_time(c, k)
            out += [f"meas tran p{c}{k} find v(op{c}) at={t:g}",
                    f"meas tran n{c}{k} find v(on{c}) at={t:g}",
                    # outp = 1 when outp is above vdd/2 and above outn; outn = 1 likewise
                    f"let vp{c} = vp{c} + ((p{c}{k} gt n{c}{k}) and (p{c}{k} gt {vdd / 2}))",
                    f"let vn{c} = vn{c} + ((n{c}{k} gt p{c}{k}) and (n{c}{k} gt {vdd / 2}))"]
    for c in COMPS:
        out.append(f"echo VOTES {tag} {c} $&vp{c} $&vn{c}")
    return out


def majority_votes(tag, counts, vdd, gate):
    """Control lines: a trial's votes in the two parts of split_votes, the first with the noise source
    v{gate} switched in, the rest (with v{gate}r) only while a comparator has no majority of its count.
    Where the first part decides, the majority is that of one run of all the votes, in about half
    the simulated time; the rest's run starts from the operating point and discards one more
    decision."""
    first, rest = split_votes(counts)
    out = [f"alter {gate} dc = 1"] + votes(tag, first, vdd) + [f"alter {gate} dc = 0"]
    if max(rest.values()) == 0:
        return out
    open_ = " or ".join(f"((vp{c} lt {n // 2 + 1}) and (vn{c} lt {n // 2 + 1}))" for c, n in counts.items())
    out += [f"if {open_}", "  destroy all", f"  alter {gate}r dc = 1"]
    out += ["  " + line for line in votes(f"{tag}_rest", rest, vdd, add=True)]
    out += [f"  alter {gate}r dc = 0", "end"]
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
    for bad in ("Error", "error:", "singular", "Timestep too small", "aborted", "checkvalid", "no such variable"):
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


def rng_for_sample():
    """The vote noise's generator: a fixed seed for each mismatch sample (SIGNOFF_SEED)."""
    return np.random.default_rng([20261220, int(os.environ.get("SIGNOFF_SEED", "0") or 0)])


# half-step units of both comparators: biasn lowers the trip point by half a step, biasp raises it
BIASN, BIASP = "vbiasn", "vbiasp"
# dunsar_digital's counts: five decisions a calibration conversion (A 3 votes, B 2), six conversions a
# bit and ten on the last two, the last vote of each dropped; five conversions a rounding phase
SEARCH_VOTES = {bit: ({"a": 29, "b": 19} if bit < 2 else {"a": 17, "b": 11}) for bit in range(6)}
FINAL_VOTES = {"a": 15, "b": 10}  # each phase of the last decision
# Without noise every vote of a trial is the same decision, so a noise-free search takes one vote a
# comparator a trial; its last decision then keeps c on a tie, as the logic does.
ONE_VOTE = {"a": 1, "b": 1}


def code_lines(comp, var, vdd):
    """Control lines: one comparator's trims from the control vector `var` (a code 0 to 63)."""
    out = []
    for i in range(6):
        out += [f"let tb = floor({var} / {2 ** i}) - 2 * floor({var} / {2 ** (i + 1)})",
                f"let tv = tb * {vdd}",
                f"alter vt{comp}{i} dc = $&tv"]
    return out


def search(vdd, noise=False):
    """Control lines: the calibration search of A and B in parallel, as dunsar_digital runs it.

    Six bits, MSB first, with biasn on: set the trial bit, discard one decision, take the votes and
    keep the bit on a majority of outp. Then the last decision compares the two codes around zero:
    code c + 1 with biasn and code c with biasp, the ones of both pooled; c + 1 is taken when they
    are more than the zeros (design review D4). Leaves code{comp} and echoes 'CODE comp c final'.
    noise: switch in the noise sources named b5 ... b0 (and b5r ... b0r for the rest of a bit's votes,
    majority_votes), fu and fl (circuit's noise_pwl) per trial, and take the logic's vote counts;
    without noise, one vote a trial. The last decision pools its two phases, so each phase runs all
    its votes.
    """
    search_votes = SEARCH_VOTES if noise else {bit: ONE_VOTE for bit in range(6)}
    final_votes = FINAL_VOTES if noise else ONE_VOTE
    # the counts live in the const plot: a vector first made after a tran belongs to that tran's plot
    # and goes with the next destroy all, and an 'if' on a lost vector is taken as false
    ctl = ["destroy all"] + [f"let {count}{c} = 0" for c in COMPS for count in ("vp", "vn", "fp", "fn")]
    ctl += [f"alter {BIASN} dc = {vdd}", f"alter {BIASP} dc = 0"]
    for c in COMPS:
        ctl += set_code(c, 0, vdd) + [f"let code{c} = 0"]
    for bit in range(5, -1, -1):
        for c in COMPS:
            ctl.append(f"alter vt{c}{bit} dc = {vdd}")
        if noise:
            ctl += majority_votes(f"bit{bit}", search_votes[bit], vdd, f"vgb{bit}")
        else:
            ctl += votes(f"bit{bit}", search_votes[bit], vdd)
        for c in COMPS:
            ctl += [f"if vp{c} gt vn{c}",
                    f"  let code{c} = code{c} + {2 ** bit}",
                    "else",
                    f"  alter vt{c}{bit} dc = 0",
                    "end"]
        ctl.append("destroy all")
    for c in COMPS:
        ctl.append(f"echo CODE {c} $&code{c} search")

    # upper phase: code c + 1 (63 stays), biasn on
    for c in COMPS:
        ctl += [f"let up{c} = code{c} + 1", f"if up{c} gt 63", f"  let up{c} = 63", "end"]
        ctl += code_lines(c, f"up{c}", vdd)
    if noise:
        ctl.append("alter vgfu dc = 1")
    ctl += votes("final_up", final_votes, vdd)
    if noise:
        ctl.append("alter vgfu dc = 0")
    for c in COMPS:
        ctl += [f"let fp{c} = vp{c}", f"let fn{c} = vn{c}"]
    ctl.append("destroy all")

    # lower phase: code c, biasp on
    ctl += [f"alter {BIASN} dc = 0", f"alter {BIASP} dc = {vdd}"]
    for c in COMPS:
        ctl += code_lines(c, f"code{c}", vdd)
    if noise:
        ctl.append("alter vgfl dc = 1")
    ctl += votes("final_low", final_votes, vdd)
    if noise:
        ctl.append("alter vgfl dc = 0")
    for c in COMPS:
        ctl += [f"if (fp{c} + vp{c}) gt (fn{c} + vn{c})",
                f"  if code{c} lt 63",
                f"    let code{c} = code{c} + 1",
                "  end",
                "end"]
        ctl += code_lines(c, f"code{c}", vdd)
        ctl.append(f"echo CODE {c} $&code{c} final")
    ctl += ["destroy all", f"alter {BIASP} dc = 0"]
    return ctl


def parse_codes(text):
    """{comp: (code after the six bits, final code)} from the CODE lines; exits if one is missing."""
    found = {}
    for m in re.finditer(r"^CODE ([ab]) (\S+) (search|final)\s*$", text, re.M):
        found[(m.group(1), m.group(3))] = int(round(float(m.group(2))))
    if len(found) != 2 * len(COMPS):
        sys.exit("search codes not parsed")
    return {c: (found[(c, "search")], found[(c, "final")]) for c in COMPS}
