"""Input-referred noise of a Dunsar comparator from ngspice .noise: an ESTIMATE, shared by the benches.

A StrongARM has no static operating point while it evaluates. The estimate linearises it at the start
of integration and counts the noise that the input pair integrates until the latch takes over:

  1. T_int, from a transient at the corner: the comparator is clocked once at a 1 mV input (clk edges
     of 50 ps, as in the offset bench); T_int runs from clk rising through vdd/2 to the latch nodes'
     common mode (la + lb)/2 falling 5 % of vdd below vdd, where the latch NMOS conduct and
     regeneration takes over (the first phase of the StrongARM, B. Razavi, "The StrongARM Latch",
     IEEE Solid-State Circuits Magazine, 2015). A shorter T_int gives a wider bandwidth: ending at
     the latch's turn-on rather than later keeps the estimate on the high side.
  2. The operating point at that start: clk high, inputs at vcm, the integration nodes xp, xn and the
     latch nodes la, lb held at vdd (their reset level) through 1 MH inductors. In DC these hold the
     nodes; at every frequency of the sweep they are open, so the input pair's signal and noise
     currents meet the same node impedance and their ratio, the input-referred noise, is that of the
     integrating pair. The latch NMOS (Vgs = 0) and the output stage (outputs low) are off: the latch
     is not regenerating.
  3. .noise from the differential input source vd (inp = vcm + vd/2, inn = vcm - vd/2) to
     v(xp) - v(xn) gives the input-referred density S_in(f) (V^2/Hz, white and flicker). An input
     pair that integrates white current noise over T_int is sampled with the noise bandwidth
     1/(2 T_int), so

         v_n^2 = integral from f_lo to 1/(2 T_int) of S_in(f) df,        f_lo = 1 kHz

     (ngspice's inoise_total over that sweep). Below f_lo the flicker noise is a slow drift of the
     offset, which the trim's recalibration takes out.
  The second phase, the latch's own noise and the kickback are left out: it is an estimate. Its two
  choices move it little at tt (300 uV): f_lo = 1 Hz gives 303 uV, 1 MHz 289 uV; ending T_int at a
  10 % drop of the latch nodes gives 288 uV, at 20 % 265 uV.

estimate_uv(...) runs both ngspice decks (tran, then op and noise) in a work folder from the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, on "dunsar_comppair" (comparator A evaluating, B in reset) or
on a lone "dunsar_comp" (outputs loaded with 4 fF, as in the offset bench); it raises NoiseError on
any failed simulation or unparsed value. KLU breaks .noise: both decks select the Sparse solver.
"""
import os
import re
import subprocess

F_LO = 1e3              # lower limit of the noise integral, Hz
L_HOLD = "1e6"          # inductors that hold the integration and latch nodes in DC, H
VD_TRAN = 1e-3          # input of the T_int transient: a clear decision, V
T_EDGE = 0.5e-9         # clock edge of the T_int transient
LATCH_DROP = 0.05       # T_int ends when (la + lb)/2 is this fraction of vdd below vdd
PTS_PER_DEC = 20        # .noise points a decade


class NoiseError(RuntimeError):
    pass


def _dut(cell, vdd, code, biasn, flat=False):
    """Source and instance lines of one comparator evaluating on clka, and its internal node prefix
    (flat: the pair's extracted netlist, where comparator A's nets are named xca_NET)."""
    trims = [f"vt{i} t{i} 0 {vdd if (code >> i) & 1 else 0}" for i in range(6)]
    tnames = " ".join(f"t{i}" for i in range(5, -1, -1))
    lines = trims + [f"vbiasn biasn 0 {vdd if biasn else 0}", "vbiasp biasp 0 0"]
    if cell == "dunsar_comppair":
        # B sits in reset (clk_b low) with A's trim code; its input gates load inp and inn
        lines += ["vclkb clkb 0 0",
                  f"xdut inp inn clka clkb biasn biasp biasn biasp {tnames} {tnames} ap an bp bn rdya rdyb vdd 0 dunsar_comppair"]
        return lines, "xdut.xca_" if flat else "xdut.xca."
    if cell == "dunsar_comp":
        # the pair's ready gate and a bit cell input, about 4 fF per output (as in offsetlib)
        lines += [f"xdut inp inn clka biasn biasp ap an {tnames} vdd 0 dunsar_comp", "clp ap 0 4f", "cln an 0 4f"]
        return lines, "xdut."
    raise NoiseError(f"noiselib: no fixture for cell {cell}")


def _with_includes(path):
    """A netlist's text with the files it includes (one level) appended."""
    text = open(path).read()
    for m in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)", text, re.M | re.I):
        if os.path.isfile(m.group(1)):
            text += open(m.group(1)).read()
    return text


def _run(work, name, lines):
    work = os.path.abspath(work)
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n.end\n")
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=work, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0:
        raise NoiseError(f"{name}: ngspice exited {r.returncode}, see {log}")
    for bad in ("Error", "error:", "singular", "Timestep too small", "aborted", "KLU"):
        if bad in text:
            raise NoiseError(f"{name}: ngspice reported '{bad}', see {log}")
    return text


def _value(text, key, name):
    m = re.search(rf"^\s*{key}\s*=\s*(\S+)", text, re.M)
    if not m:
        raise NoiseError(f"{name}: no value for {key}")
    try:
        return float(m.group(1))
    except ValueError as err:
        raise NoiseError(f"{name}: {key} = {m.group(1)} is not a number") from err


def estimate_uv(work, vdd, vcm, header, netlist, cell="dunsar_comppair", code=32, biasn=0, tag="noise"):
    """Input-referred noise estimate of one comparator at the corner and sample of header/netlist.

    work: folder for the decks and logs; vdd, vcm in V; code, biasn: trim code and biasn level
    (default: code 32 with biasn = 0, the middle of the trim, in conversion). Returns a dict:
    noise_uv (rms, uV), t_int_ns, f_hi_hz = 1/(2 T_int), white_nv (input density at f_hi, nV/rtHz),
    flicker_nv_1mhz (at 1 MHz). Decks and logs: {tag}_tint.sp/.log and {tag}_noise.sp/.log.
    """
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    text = _with_includes(netlist)
    flat = re.search(r"^\s*\.subckt\s+dunsar_comppair\s", text, re.M | re.I) is not None and "xca_xp" in text
    dut, pre = _dut(cell, vdd, code, biasn, flat)
    common = [f".include {header}", f".include {netlist}", ".option num_threads=1", ".options sparse",
              f"vdd vdd 0 {vdd}", f"vcm cm 0 {vcm}",
              "ep inp cm d 0 0.5", "en inn cm d 0 -0.5"] + dut
    # 1. T_int: one clocked decision at VD_TRAN
    t_stop = T_EDGE + 2.5e-9
    tint = [f"* {tag}: integration time of the comparator, one decision at {VD_TRAN * 1e3:g} mV"] + common + [
        f"vd d 0 {VD_TRAN}",
        f"vclka clka 0 pulse(0 {vdd} {T_EDGE:g} 50p 50p 3n 10n)",
        ".control", "set num_threads=1",
        f"save v(clka) v({pre}la) v({pre}lb)",
        f"tran 1p {t_stop:g}",
        f"let lcm = (v({pre}la) + v({pre}lb)) / 2",
        f"meas tran t_clk when v(clka)={vdd / 2} rise=1",
        f"meas tran t_latch when lcm={vdd * (1 - LATCH_DROP)} fall=1 td={T_EDGE:g}",
        "let t_int_s = t_latch - t_clk", "print t_int_s", ".endc"]
    text = _run(work, f"{tag}_tint", tint)
    t_int = _value(text, "t_int_s", f"{tag}_tint")
    if not 5e-12 < t_int < 2e-9:
        raise NoiseError(f"{tag}_tint: T_int = {t_int:g} s is not an integration time")
    f_hi = 1.0 / (2.0 * t_int)
    # 2. and 3. the held operating point at the start of integration, and .noise over [F_LO, f_hi]
    hold = [f"l{n} {pre}{n} vdd {L_HOLD}" for n in ("xp", "xn", "la", "lb")]
    noise = [f"* {tag}: input-referred noise at the start of integration, clk high, nodes held at vdd"] + \
        common + ["vd d 0 dc 0 ac 1", f"vclka clka 0 {vdd}"] + hold + [
        ".control", "set num_threads=1",
        "op",
        f"let xp_v = v({pre}xp)", f"let lat_v = v({pre}la)", f"let out_v = v(ap) + v(an)",
        "let idd_a = -i(vdd)",
        "print xp_v lat_v out_v idd_a",
        f"noise v({pre}xp, {pre}xn) vd dec {PTS_PER_DEC} {F_LO:g} {f_hi:g}",
        "print inoise_total",
        "setplot noise1",
        "let last = length(frequency) - 1",
        "let white_nv = inoise_spectrum[last] * 1e9",
        "let k1m = 0",
        "let k = 0",
        "repeat $&last",
        "  if frequency[k] le 1e6",
        "    let k1m = k",
        "  end",
        "  let k = k + 1",
        "end",
        "let flicker_nv_1mhz = inoise_spectrum[k1m] * 1e9",
        "print white_nv flicker_nv_1mhz",
        ".endc"]
    text = _run(work, f"{tag}_noise", noise)
    name = f"{tag}_noise"
    if "Using SPARSE" not in text:
        raise NoiseError(f"{name}: the log does not show the Sparse solver")
    xp_v, lat_v, out_v = (_value(text, k, name) for k in ("xp_v", "lat_v", "out_v"))
    if abs(xp_v - vdd) > 1e-3 or abs(lat_v - vdd) > 1e-3 or out_v > 0.1 * vdd:
        raise NoiseError(f"{name}: not the start of integration (xp {xp_v}, la {lat_v}, outputs {out_v})")
    total = _value(text, "inoise_total", name)
    if not 0 < total < 0.1:
        raise NoiseError(f"{name}: inoise_total = {total} V is not a noise")
    return {"noise_uv": total * 1e6, "t_int_ns": t_int * 1e9, "f_hi_hz": f_hi,
            "white_nv": _value(text, "white_nv", name),
            "flicker_nv_1mhz": _value(text, "flicker_nv_1mhz", name),
            "idd_ua": _value(text, "idd_a", name) * 1e6}
