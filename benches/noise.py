#!/usr/bin/env python3
"""noise bench (command, cell dunsar_comppair): comparator A's input-referred noise, an ESTIMATE.

Comparator A of the pair evaluates (clk_a high), B sits in reset, trim code 32 with both half-step units out, inputs
at vcm. The estimate linearises the StrongARM at the start of integration (benches/noiselib.py has
the method in full):

    v_n^2 = integral from 1 kHz to 1/(2 T_int) of S_in(f) df

S_in: the input-referred density from ngspice .noise, at the operating point with clk high and the
integration nodes xp, xn and latch nodes la, lb held at vdd (their reset level) by inductors, which
are open at every frequency of the sweep. T_int: from a transient at the corner, clk rising through
vdd/2 to the latch nodes' common mode falling 5 % of vdd below vdd (the latch NMOS conduct and
regeneration takes over). 1/(2 T_int) is the noise bandwidth of integrating over T_int. The latch's
own noise and the second phase are left out: the figure is an estimate, not a measurement.

Prints noise_uv (uV rms) and a '#' line with T_int, the bandwidth and the densities. Two ngspice
runs; exits non-zero when a simulation fails or a value can't be parsed.
"""
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, __file__.rsplit("/", 1)[0])
import noiselib  # noqa: E402
import offsetlib  # noqa: E402  (the pair's netlist: its SPICE level while it is simulated from its schematic)


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"noise: ${name} is not set (run through signoff)")
    return v


try:
    est = noiselib.estimate_uv(env("SIGNOFF_DIR"), float(env("SIGNOFF_VDD")),
                               float(env("SIGNOFF_VCM")),
                               env("SIGNOFF_HEADER"), offsetlib.pair_netlist_file(), cell="dunsar_comppair")
except noiselib.NoiseError as err:
    sys.exit(f"noise: {err}")
print(f"# ESTIMATE (.noise at the start of integration, 1 kHz to 1/(2 T_int)): "
      f"T_int {est['t_int_ns']:.4f} ns, bandwidth {est['f_hi_hz'] / 1e9:.3f} GHz, "
      f"input density {est['white_nv']:.3f} nV/rtHz at the band's top and {est['flicker_nv_1mhz']:.2f} "
      f"nV/rtHz at 1 MHz, supply current {est['idd_ua']:.1f} uA at the start")
print(f"noise_uv = {est['noise_uv']:.3f}")
