#!/usr/bin/env python3
"""Comparator leaf cell: dunsar_comp (schematic and symbol). Run from anywhere: python3 cells/gen/comparator.py"""
import sys
sys.dont_write_bytecode = True
from schematic import Schematic, Symbol  # noqa: E402

SCRIPT = "comparator.py"

# device sizes, um (the reasons stand beside each device below)
WIN, LIN = 10, 0.2          # input pair
WTAIL = 8                   # tail
WN_X, WP_X = 3, 2           # latch pairs
WRST = 1.5                  # reset PMOS
WVAR, LVAR = 0.42, 0.15     # trim unit (varactor)
WFIX, LFIX = 3.2, 0.2       # fixed integration cap per side
WNOR_N, WNOR_P = 0.84, 1.68 # SR NOR stage
N, P = "nfet_01v8", "pfet_01v8"


def comp_symbol():
    y = Symbol("dunsar_comp", SCRIPT)
    for a in ((-60, -90, 60, -90), (60, -90, 60, 90), (60, 90, -60, 90), (-60, 90, -60, -90),
              (-80, -70, -60, -70), (-80, -50, -60, -50), (-80, -10, -60, -10), (-80, 10, -60, 10),
              (60, -70, 80, -70), (60, -50, 80, -50), (-80, 50, -60, 50), (0, -110, 0, -90), (0, 90, 0, 110)):
        y.line(*a)
    y.pin("inp", -80, -70, "in")
    y.pin("inn", -80, -50, "in")
    y.pin("clk", -80, -10, "in")
    y.pin("cal", -80, 10, "in")
    y.pin("outp", 80, -70, "out")
    y.pin("outn", 80, -50, "out")
    y.pin("trim[5:0]", -80, 50, "in")
    y.pin("vdd", 0, -110, "inout")
    y.pin("vss", 0, 110, "inout")
    y.text(-55, -85, "@name", 0.2)
    y.text(-55, 70, "dunsar_comp", 0.2)
    for name, x, ty in (("inp", -55, -77), ("inn", -55, -57), ("clk", -55, -17), ("cal", -55, 3),
                        ("outp", 25, -77), ("outn", 25, -57), ("trim[5:0]", -55, 43)):
        y.text(x, ty, name, 0.15)
    return y.write()


def comp():
    s = Schematic("dunsar_comp", SCRIPT, note_size=0.25)
    s.ports(-600, -400, [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("ipin", "cal"), ("opin", "outp"),
                         ("opin", "outn"), ("ipin", "trim[5:0]"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-600, -560, "dunsar_comp: StrongARM latch (NMOS input, clk high = evaluate, clk low = reset) with a cross-coupled"
           " NOR set-reset stage behind the latch nodes, so outp and outn are one-hot and both 0 in reset.", 0.3)
    s.text(-600, -520, "Trim POLARITY: code c puts c units on xp (inp side) and 63-c on xn; a higher code slows xp and RAISES the trip"
           " point Vos. cal = 1 adds one unit on xn: Vos drops by half a step, so the calibration search rounds (review R1).", 0.3)

    # --- StrongARM core
    s.fet(N, "MT", 0, 400, "tail", "clk", "vss", "vss", WTAIL, 0.15,
          why=f"tail {WTAIL}/0.15: integration current for clock to ready <= 1.2 ns at ss_cold at 0.1 mV (0.81 ns seen)")
    s.fet(N, "M1", -200, 250, "xp", "inp", "tail", "vss", WIN, LIN,
          why=f"input pair {WIN}/{LIN}: 2 um2 for untrimmed offset sigma <= 6 mV (R8, about 4.9 mV seen); W/L 50 for current at a low overdrive, which sets a small trim step; gate 8.3 fF in reset, 18.5 fF once decided (AC, tt; < 20 fF on the CDAC)")
    s.fet(N, "M2", 200, 250, "xn", "inn", "tail", "vss", WIN, LIN, why="matched to M1")
    s.fet(N, "M3", -200, 100, "la", "lb", "xp", "vss", WN_X, 0.15, why=f"NMOS latch pair {WN_X}/0.15: regeneration gm against the latch and SR-stage load")
    s.fet(N, "M4", 200, 100, "lb", "la", "xn", "vss", WN_X, 0.15, why="matched to M3")
    s.fet(P, "M5", -200, -50, "la", "lb", "vdd", "vdd", WP_X, 0.15, why=f"PMOS latch pair {WP_X}/0.15: holds the latch node that did not fall at vdd")
    s.fet(P, "M6", 200, -50, "lb", "la", "vdd", "vdd", WP_X, 0.15, why="matched to M5")
    s.fet(P, "MR1", -400, -50, "la", "clk", "vdd", "vdd", WRST, 0.15, why=f"reset PMOS {WRST}/0.15: latch and integration nodes back to vdd well inside the 2.5 ns reset")
    s.fet(P, "MR2", 400, -50, "lb", "clk", "vdd", "vdd", WRST, 0.15)
    s.fet(P, "MR3", -400, 150, "xp", "clk", "vdd", "vdd", WRST, 0.15, why="reset of xp (integration node), same size")
    s.fet(P, "MR4", 400, 150, "xn", "clk", "vdd", "vdd", WRST, 0.15)
    # fixed integration capacitance, sets the trim step with the unit below
    s.fet(N, "MCP", -400, 400, "vss", "xp", "vss", "vss", WFIX, LFIX,
          why=f"fixed MOS cap on xp, {WFIX}/{LFIX}: with the trim units sets the integration node to a step of 1.55 mV at ff_hot, the largest corner (<= 1.6 mV)")
    s.fet(N, "MCN", 400, 400, "vss", "xn", "vss", "vss", WFIX, LFIX, why="matched to MCP")

    # --- one-hot output: outp = NOR(la, outn), outn = NOR(lb, outp)
    x0 = 900
    s.fet(P, "MP1", x0, -300, "np", "la", "vdd", "vdd", WNOR_P, 0.15,
          why="SR NOR (outp): series PMOS twice the NMOS; trip point below vdd/2, its own metastable level stays under vdd/2")
    s.fet(P, "MP2", x0, -200, "outp", "outn", "np", "vdd", WNOR_P, 0.15)
    s.fet(N, "MN1", x0, -50, "outp", "la", "vss", "vss", WNOR_N, 0.15)
    s.fet(N, "MN2", x0 + 200, -50, "outp", "outn", "vss", "vss", WNOR_N, 0.15)
    s.fet(P, "MP3", x0 + 500, -300, "nn", "lb", "vdd", "vdd", WNOR_P, 0.15, why="SR NOR (outn): matched to outp")
    s.fet(P, "MP4", x0 + 500, -200, "outn", "outp", "nn", "vdd", WNOR_P, 0.15)
    s.fet(N, "MN3", x0 + 500, -50, "outn", "lb", "vss", "vss", WNOR_N, 0.15)
    s.fet(N, "MN4", x0 + 700, -50, "outn", "outp", "vss", "vss", WNOR_N, 0.15)

    # --- trim: unit = nfet varactor (gate on the integration node, source and drain on a line); in: line low
    y0 = 700
    s.text(-600, y0 - 80, "Trim unit: nfet 0.42/0.15 varactor, gate on xp or xn, source and drain on a line. Line low: channel inverted, unit in;"
           " line high: depleted, unit out. Bit i: 2^i units per side (mult). Lines static after start-up, each driven by one unit inverter per unit.", 0.25)
    for i in range(6):
        x = -600 + 300 * i
        m = 2 ** i
        why = ("line drivers: one 0.42/0.84 inverter per unit on the line (mult = 2^i), so every line bounces alike"
               " under the units' charge and the bits stay binary" if i == 0 else "")
        s.fet(P, f"MTP{i}", x, y0, f"tb{i}", f"trim[{i}]", "vdd", "vdd", 0.84, 0.15, mult=m, why=why)
        s.fet(N, f"MTN{i}", x, y0 + 100, f"tb{i}", f"trim[{i}]", "vss", "vss", 0.42, 0.15, mult=m)
        s.fet(P, f"MUP{i}", x, y0 + 220, f"tc{i}", f"tb{i}", "vdd", "vdd", 0.84, 0.15, mult=m)
        s.fet(N, f"MUN{i}", x, y0 + 320, f"tc{i}", f"tb{i}", "vss", "vss", 0.42, 0.15, mult=m)
        # inp side in when trim[i] = 1: line = tb (not trim); inn side in when trim[i] = 0: line = tc (= trim)
        s.fet(N, f"MVP{i}", x, y0 + 450, f"tb{i}", "xp", f"tb{i}", "vss", WVAR, LVAR, mult=m)
        s.fet(N, f"MVN{i}", x, y0 + 560, f"tc{i}", "xn", f"tc{i}", "vss", WVAR, LVAR, mult=m)
    x = -600 + 300 * 6
    s.fet(P, "MCLP", x, y0, "cb", "cal", "vdd", "vdd", 0.84, 0.15, why="cal: one extra unit on xn while cal = 1")
    s.fet(N, "MCLN", x, y0 + 100, "cb", "cal", "vss", "vss", 0.42, 0.15)
    s.fet(N, "MVC", x, y0 + 560, "cb", "xn", "cb", "vss", WVAR, LVAR, why="cal unit on xn (in while cal = 1)")
    s.fet(N, "MVD", x, y0 + 450, "vdd", "xp", "vdd", "vss", WVAR, LVAR, why="dummy unit on xp, always out: balances MVC")
    s.write()


if __name__ == "__main__":
    comp_symbol()
    comp()
