#!/usr/bin/env python3
"""Front-end leaf cells: dunsar_bootsw, dunsar_sampler, dunsar_cdac (schematics and symbols).
Run from anywhere: python3 cells/gen/front.py"""
import sys
sys.dont_write_bytecode = True
from schematic import Schematic, Symbol  # noqa: E402

SCRIPT = "front.py"


# ---------------------------------------------------------------- dunsar_bootsw
def bootsw_symbol():
    y = Symbol("dunsar_bootsw", SCRIPT)
    for a in ((-40, -20, 40, -20), (-40, 30, 40, 30), (-40, -20, -40, 30), (40, -20, 40, 30)):
        y.line(*a)
    y.pin("in", -60, 0, "inout")
    y.pin("out", 60, 0, "inout")
    y.pin("en", 0, -60, "in")
    y.pin("vdd", -20, 50, "inout")
    y.pin("vss", 20, 50, "inout")
    for a in ((-60, 0, -40, 0), (40, 0, 60, 0), (0, -60, 0, -20), (-20, 30, -20, 50), (20, 30, 20, 50)):
        y.line(*a)
    y.text(-35, -15, "@name", 0.2)
    y.text(-35, 5, "bootsw", 0.2)
    return y.write()


def bootsw():
    s = Schematic("dunsar_bootsw", SCRIPT)
    s.text(-400, -700, "dunsar_bootsw: bootstrapped NMOS switch, in -> out closed while en = 1 (sampler, and `short`).", 0.3)
    s.text(-400, -670, "Track: cb (bottom yb at in, top xt at in + ~0.85 vdd) drives gt; hold: cb recharged to vdd by mchg, gt pulled to vss.", 0.25)
    s.text(-400, -645, "Aim: every Vgs, Vgd, Vds within vdd (met at tt and ss; at ff edges overshoot, see the design notes, bootstrap switch): gt - in ~ 0.85 vdd; mdis (gate at vdd), enb2 and the pump keep the rest apart.", 0.25)
    s.ports(-600, -560, [("ipin", "in"), ("opin", "out"), ("ipin", "en"), ("iopin", "vdd"), ("iopin", "vss")])
    # clock phases
    s.fet("pfet_01v8", "MI1P", -400, -400, "enb", "en", "vdd", "vdd", 2, why="enb = !en; W 2/1: drives mi2, mi4 and cq1 in ~50 ps")
    s.fet("nfet_01v8", "MI1N", -400, -300, "enb", "en", "vss", "vss", 1)
    s.fet("pfet_01v8", "MI2P", -400, -150, "enr", "enb", "vdd", "vdd", 2, why="enr = en buffered: drives cq2 and mi3; W 2/1 so cq2 does not kick it past the rails")
    s.fet("nfet_01v8", "MI2N", -400, -50, "enr", "enb", "vss", "vss", 1)
    s.fet("pfet_01v8", "MI3P", -800, -150, "enb2", "enr", "vdd", "vdd", 1, why="enb2 = enb two gates later: mny lets yb go only after gt has risen (yb would dip below vss), and grounds it only after gt has fallen")
    s.fet("nfet_01v8", "MI3N", -800, -50, "enb2", "enr", "vss", "vss", 0.5, l=0.3)
    # clock booster for the charger's gate: q1 swings vdd..~1.85 vdd, q2 its complement
    s.cap("CQ1", -400, 120, "q1", "enb", 3, 3, why="3x3 um (~19 fF): q1 = vdd + ~0.75 vdd against mchg's gate and the pump's junctions (below 2 vdd, so mq1/mq2 see < vdd)")
    s.cap("CQ2", -400, 260, "q2", "enr", 1.5, 1.5, why="1.5x1.5 um (~5 fF): q2 only has to exceed vdd + Vt to reset q1; small, so q2 - q1 stays below vdd")
    s.fet("nfet_01v8", "MQ1", -400, 400, "vdd", "q2", "q1", "vss", 0.5, why="cross-coupled pair: each resets its node to vdd while the other is high; min size, only leakage to hold")
    s.fet("nfet_01v8", "MQ2", -400, 500, "vdd", "q1", "q2", "vss", 0.5)
    # bootstrap capacitor and its charger
    s.fet("nfet_01v8", "MCHG", 0, -400, "vdd", "q1", "xt", "vss", 2, why="charges xt to vdd in hold (gate at ~1.75 vdd); W 2: tau ~ 0.2 ns on cb")
    s.cap("CB", 0, -250, "xt", "yb", 14, 14, why="14x14 um (~400 fF): about 7x the gate load on gt (msw ~40 fF + min, mpx, mnpg), boost ~0.87")
    s.fet("nfet_01v8", "MNY", 0, -100, "yb", "enb2", "vss", "vss", 8, why="yb to vss in hold; W 8 holds yb at vss while gt first charges from xt")
    s.fet("nfet_01v8", "MIN", 0, 50, "in", "gt", "yb", "vss", 4, why="puts cb's bottom on the input in track; W 4 (yb load is cb in series with the xt side)")
    # top-plate to gate switch and its gate
    s.fet("pfet_01v8", "MPX", 400, -400, "gt", "pg", "xt", "xt", 4, why="connects xt to gt in track; n-well on xt; W 4 charges gt in ~0.1 ns")
    s.fet("pfet_01v8", "MPP", 400, -250, "pg", "en", "vdd", "vdd", 0.5, why="holds pg at vdd (mpx off) in hold")
    s.fet("nfet_01v8", "MNPK", 400, -100, "pg", "en", "yb", "vss", 0.42, why="starts mpx at the rising en (yb is at vss then); min W: a slow pg edge lets xt drop gently, so yb does not dip below vss")
    s.fet("nfet_01v8", "MNPG", 400, 50, "pg", "gt", "yb", "vss", 0.42, why="keeps pg = yb in track so mpx sees -vdd, never more")
    # gate discharge
    s.fet("nfet_01v8", "MDIS", 800, -400, "gt", "vdd", "md", "vss", 8, why="gate at vdd, source on md: in track md = vdd so vds = gt - vdd; wide, so gt follows md down on the falling en")
    s.fet("pfet_01v8", "MI4P", 800, -250, "md", "enb", "vdd", "vdd", 1, why="md = !enb: its pull-down sets how fast gt (with xt and cb) falls;")
    s.fet("nfet_01v8", "MI4N", 800, -150, "md", "enb", "vss", "vss", 1, why="W 1: md cannot drop far below gt, so mdis stays within vdd")
    # main switch
    s.fet("nfet_01v8", "MSW", 800, 50, "in", "gt", "out", "vss", 20, nf=4,
          why="main switch, W 20 (4 fingers): Ron ~35 ohm at ss_cold (hand estimate); tau (50+35)x1.6 pF = 0.14 ns, 12.5 ns track is ~90 tau; THD -87 dBc at ss_cold (sampler bench)")
    s.write()


# ---------------------------------------------------------------- dunsar_sampler
def sampler_symbol():
    y = Symbol("dunsar_sampler", SCRIPT)
    for a in ((-40, -40, 40, -40), (-40, 40, 40, 40), (-40, -40, -40, 40), (40, -40, 40, 40)):
        y.line(*a)
    y.pin("vinp", -60, -20, "in")
    y.pin("vinn", -60, 20, "in")
    y.pin("topp", 60, -20, "out")
    y.pin("topn", 60, 20, "out")
    y.pin("clk", 0, -60, "in")
    y.pin("vdd", -20, 60, "inout")
    y.pin("vss", 20, 60, "inout")
    for a in ((-60, -20, -40, -20), (-60, 20, -40, 20), (40, -20, 60, -20), (40, 20, 60, 20),
              (0, -60, 0, -40), (-20, 40, -20, 60), (20, 40, 20, 60)):
        y.line(*a)
    y.text(-35, -35, "@name", 0.2)
    y.text(-35, -5, "sampler", 0.2)
    return y.write()


def sampler(bs):
    s = Schematic("dunsar_sampler", SCRIPT)
    s.text(-400, -500, "dunsar_sampler: a bootstrapped switch per side onto the CDAC top plates, tracking while clk = 1;", 0.3)
    s.text(-400, -470, "cross-coupled dummies (the main switch's size, gate at vss) from the other input cancel the hold feedthrough.", 0.25)
    s.ports(-600, -400, [("ipin", "vinp"), ("ipin", "vinn"), ("opin", "topp"), ("opin", "topn"),
                         ("ipin", "clk"), ("iopin", "vdd"), ("iopin", "vss")])
    s.inst(bs, "swp", 0, -300, {"in": "vinp", "out": "topp", "en": "clk", "vdd": "vdd", "vss": "vss"})
    s.text(100, -320, "P side: vinp -> topp")
    s.inst(bs, "swn", 0, -100, {"in": "vinn", "out": "topn", "en": "clk", "vdd": "vdd", "vss": "vss"})
    s.text(100, -120, "N side: vinn -> topn")
    s.fet("nfet_01v8", "MDP", 0, 100, "vinn", "vss", "topp", "vss", 20, nf=4,
          why="dummy: same W 20 / 4 fingers as the main switch, so its drain-source capacitance from vinn equals the main's from vinp")
    s.fet("nfet_01v8", "MDN", 0, 250, "vinp", "vss", "topn", "vss", 20, nf=4, why="dummy of the N side, from vinp")
    s.write()


# ---------------------------------------------------------------- dunsar_cdac
NFIX = 24                               # fixed unit half-caps per side to vss (sets the full scale)
UNITS = [60, 32, 16, 8, 4, 4, 2, 1]     # step k = 7..0 (bp[7] is step 1)
WU = 1.5                                # unit half-cap side, um


def wref(u):
    """W of a step's driver to vref (lvt), scaled with the step's units."""
    return max(0.42, round(4.0 * u / 60, 2))


def wvss(u):
    """W of a step's driver to vss."""
    return max(0.42, round(2.0 * u / 60, 2))


def cdac_symbol():
    y = Symbol("dunsar_cdac", SCRIPT)
    for a in ((-60, -200, 60, -200), (-60, 200, 60, 200), (-60, -200, -60, 200), (60, -200, 60, 200)):
        y.line(*a)
    y.pin("topp", 80, -40, "inout")
    y.pin("topn", 80, 40, "inout")
    for i, k in enumerate(range(7, -1, -1)):
        y.pin(f"bp[{k}]", -80, -180 + 20 * i, "in")
    for i, k in enumerate(range(7, -1, -1)):
        y.pin(f"bn[{k}]", -80, 20 + 20 * i, "in")
    y.pin("vref", -40, 220, "inout")
    y.pin("vdd", 0, 220, "inout")
    y.pin("vss", 40, 220, "inout")
    y.text(-55, -195, "@name", 0.2)
    y.text(-20, -10, "cdac", 0.3)
    return y.write()


def cdac():
    s = Schematic("dunsar_cdac", SCRIPT)
    s.text(-600, -900, "dunsar_cdac: differential split CDAC, 8 steps of 60 32 16 8 4 4 2 1 units per side, constant common-mode switching.", 0.3)
    s.text(-600, -870, "Each step is two halves of U unit half-caps (half a reset to vref, half b to vss); every half and the fixed cap are", 0.25)
    s.text(-600, -845, "identical 1.5x1.5 um cap_mim_m3_1 units, each its own instance (design review R3). P: a at vss iff bp, b at vref iff bn;", 0.25)
    s.text(-600, -820, "N: a at vss iff bn, b at vref iff bp. Drivers: nfet_01v8_lvt to vref (R5), nfet_01v8 to vss, W scaled with the step.", 0.25)
    s.ports(-800, -760, [("iopin", "topp"), ("iopin", "topn"), ("ipin", "bp[7:0]"), ("ipin", "bn[7:0]"),
                         ("iopin", "vref"), ("iopin", "vdd"), ("iopin", "vss")])
    for col, k in enumerate(range(7, -1, -1)):
        u = UNITS[7 - k]
        x = -400 + 700 * col
        bp, bn, nbp, nbn = f"bp[{k}]", f"bn[{k}]", f"nbp{k}", f"nbn{k}"
        s.text(x, -700, f"step {8 - k}: {u} units, bit {k}", 0.3)
        # complements of the bit lines
        wp, wn = (2, 1) if u >= 16 else (1, 0.5)
        s.fet("pfet_01v8", f"MIP{k}p", x, -620, nbp, bp, "vdd", "vdd", wp,
              why=f"nbp{k} = !bp[{k}]; W {wp}/{wn} for the driver gates of this step")
        s.fet("nfet_01v8", f"MIN{k}p", x, -520, nbp, bp, "vss", "vss", wn)
        s.fet("pfet_01v8", f"MIP{k}n", x + 300, -620, nbn, bn, "vdd", "vdd", wp)
        s.fet("nfet_01v8", f"MIN{k}n", x + 300, -520, nbn, bn, "vss", "vss", wn)
        y = -380
        # P: a to vref on !bp, to vss on bp; b to vref on bn, to vss on !bn. N: the same with bp and bn swapped.
        for side, top, halves in (("p", "topp", (("a", nbp, bp), ("b", bn, nbn))),
                                  ("n", "topn", (("a", nbn, bn), ("b", bp, nbp)))):
            for half, gref, gvss in halves:
                net = f"{side}{half}{k}"
                name = f"C{side}{half}{k}" + (f"[{u - 1}:0]" if u > 1 else "")
                first = side == "p"
                s.cap(name, x, y, top, net, WU, WU,
                      why=f"{u} unit half-caps, {'reset to vref' if half == 'a' else 'reset to vss'}" if first else "")
                s.fet("nfet_01v8_lvt", f"MR{side}{half}{k}", x + 120, y + 100, "vref", gref, net, "vss", wref(u),
                      why=f"to vref, lvt W {wref(u)}: tau <= 0.4 ns at ss_cold on {u} units" if first and half == "a" else "")
                s.fet("nfet_01v8", f"MS{side}{half}{k}", x + 120, y + 200, net, gvss, "vss", "vss", wvss(u),
                      why=f"to vss W {wvss(u)}" if first and half == "a" else "")
                y += 330
    # fixed caps to vss
    x = -400 + 700 * 8
    s.text(x, -700, f"fixed cap: {NFIX} units per side to vss (sets 1.236 Vpp full scale, sized from the LSB simulation)", 0.3)
    s.cap(f"CFP[{NFIX - 1}:0]", x, -380, "topp", "vss", WU, WU, why=f"{NFIX} unit half-caps, P side")
    s.cap(f"CFN[{NFIX - 1}:0]", x, -50, "topn", "vss", WU, WU, why=f"{NFIX} unit half-caps, N side")
    s.write()


if __name__ == "__main__":
    bs = bootsw_symbol()
    bootsw()
    sampler_symbol()
    sampler(bs)
    cdac_symbol()
    cdac()
