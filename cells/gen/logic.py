#!/usr/bin/env python3
"""Logic leaf cells: dunsar_inv, dunsar_nand2, dunsar_nor2, dunsar_delay, dunsar_dff, dunsar_bitcell
(schematics and symbols). Run from anywhere: python3 cells/gen/logic.py"""
import sys
sys.dont_write_bytecode = True
from schematic import Schematic, Symbol, box_symbol  # noqa: E402

SCRIPT = "logic.py"
N, P = "nfet_01v8", "pfet_01v8"


def cell(name):
    return Schematic(name, SCRIPT, note_dx=40, note_size=0.15)


# ---------------------------------------------------------------- gates
def inv_symbol():
    y = Symbol("dunsar_inv", SCRIPT)
    for a in ((-20, -20, -20, 20), (-20, -20, 20, 0), (-20, 20, 20, 0)):
        y.line(*a)
    y.pin("a", -40, 0, "in")
    y.pin("y", 40, 0, "out")
    y.pin("vdd", 0, -40, "inout")
    y.pin("vss", 0, 40, "inout")
    for a in ((-40, 0, -20, 0), (20, 0, 40, 0), (0, -40, 0, -10), (0, 10, 0, 40)):
        y.line(*a)
    y.text(5, -30, "@name", 0.2)
    return y.write()


def inv():
    s = cell("dunsar_inv")
    s.ports(-300, -100, [("ipin", "a"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-300, -240, "dunsar_inv: the SAR's and the channel's basic inverter (ports a y vdd vss)", 0.3)
    s.fet(P, "M1", 0, -60, "y", "a", "vdd", "vdd", 1,
          why="W 1: twice the NMOS, for about equal rise and fall (holes slower than electrons)")
    s.fet(N, "M2", 0, 60, "y", "a", "vss", "vss", 0.5,
          why="W 0.5: near-minimum logic; the PMOS sets the ratio")
    s.write()


def nand2():
    s = cell("dunsar_nand2")
    s.ports(-300, -100, [("ipin", "a"), ("ipin", "b"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-300, -240, "dunsar_nand2: y = not (a and b) (ports a b y vdd vss)", 0.3)
    s.fet(P, "M1", 0, -80, "y", "a", "vdd", "vdd", 1, why="W 1: one PMOS pulls up alone: same as the inverter's")
    s.fet(P, "M2", 300, -80, "y", "b", "vdd", "vdd", 1, why="W 1: as M1")
    s.fet(N, "M3", 0, 60, "y", "a", "x", "vss", 1, why="W 1: two in series, each twice the inverter's 0.5 for the same pull-down")
    s.fet(N, "M4", 0, 160, "x", "b", "vss", "vss", 1, why="W 1: b at the bottom; x is the stack's inner node")
    s.write()


def nor2():
    s = cell("dunsar_nor2")
    s.ports(-300, -100, [("ipin", "a"), ("ipin", "b"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-300, -240, "dunsar_nor2: y = not (a or b) (ports a b y vdd vss)", 0.3)
    s.fet(P, "M1", 0, -160, "x", "b", "vdd", "vdd", 2, why="W 2: two PMOS in series, each twice the inverter's 1 for the same pull-up")
    s.fet(P, "M2", 0, -60, "y", "a", "x", "vdd", 2, why="W 2: as M1; a is next to the output (the later-arriving input)")
    s.fet(N, "M3", 0, 80, "y", "a", "vss", "vss", 0.5, why="W 0.5: one NMOS pulls down alone: same as the inverter's")
    s.fet(N, "M4", 300, 80, "y", "b", "vss", "vss", 0.5, why="W 0.5: as M3")
    s.write()


# ---------------------------------------------------------------- sequencer cells
def delay():
    s = cell("dunsar_delay")
    s.ports(-500, -200, [("ipin", "a"), ("opin", "y"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-500, -340, "dunsar_delay: y follows a after one fixed delay (both edges), the sequencer's time unit", 0.3)
    s.text(-500, -300, "two inverters; the first has long channels so its current, not the wiring, sets the delay", 0.2)
    s.fet(P, "M1", 0, -60, "m", "a", "vdd", "vdd", 0.42, l=0.4, why="L 0.4: slow pull-up of m; W/L four times M2 (hole mobility) for about equal edges")
    s.fet(N, "M2", 0, 60, "m", "a", "vss", "vss", 0.42, l=1.6, why="L 1.6: slow pull-down of m; minimum W keeps a's load small")
    s.fet(P, "M3", 400, -60, "y", "m", "vdd", "vdd", 1, why="W 1: restores a sharp edge; drives the next delay or a gate")
    s.fet(N, "M4", 400, 60, "y", "m", "vss", "vss", 0.5, why="W 0.5: as the inverter's")
    s.write()


def dff():
    s = cell("dunsar_dff")
    s.ports(-500, -200, [("ipin", "d"), ("ipin", "clk"), ("opin", "q"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-500, -340, "dunsar_dff: positive-edge master-slave flip-flop (transmission gates, clocked feedback); the output register", 0.3)
    s.text(-500, -300, "master follows d while clk is low; q takes d on the rising clk and holds it while clk is high and low", 0.2)
    x = 0
    s.fet(P, "M1", x, -60, "ckb", "clk", "vdd", "vdd", 1, why="local clock inverters, inverter sizes")
    s.fet(N, "M2", x, 60, "ckb", "clk", "vss", "vss", 0.5)
    x = 300
    s.fet(P, "M3", x, -60, "ck", "ckb", "vdd", "vdd", 1)
    s.fet(N, "M4", x, 60, "ck", "ckb", "vss", "vss", 0.5)
    x = 600  # master input gate: on while clk low
    s.fet(N, "M5", x, 60, "d", "ckb", "m1", "vss", 0.5, why="master input gate, on while clk is low")
    s.fet(P, "M6", x, -60, "m1", "ck", "d", "vdd", 0.5)
    x = 900
    s.fet(P, "M7", x, -60, "m2", "m1", "vdd", "vdd", 1, why="master inverter")
    s.fet(N, "M8", x, 60, "m2", "m1", "vss", "vss", 0.5)
    x = 1200  # master feedback: m2 -> m1 while clk high
    s.fet(P, "M9", x, -160, "f1", "m2", "vdd", "vdd", 0.42, why="master keeper, on while clk is high; minimum W so d overrides it at once")
    s.fet(P, "M10", x, -60, "m1", "ckb", "f1", "vdd", 0.42)
    s.fet(N, "M11", x, 60, "m1", "ck", "f2", "vss", 0.42)
    s.fet(N, "M12", x, 160, "f2", "m2", "vss", "vss", 0.42)
    x = 1500  # slave gate: on while clk high
    s.fet(N, "M13", x, 60, "m2", "ck", "s1", "vss", 0.5, why="slave input gate, on while clk is high")
    s.fet(P, "M14", x, -60, "s1", "ckb", "m2", "vdd", 0.5)
    x = 1800
    s.fet(P, "M15", x, -60, "q", "s1", "vdd", "vdd", 1, why="output inverter, inverter sizes: drives the channel's output pin and the digital block")
    s.fet(N, "M16", x, 60, "q", "s1", "vss", "vss", 0.5)
    x = 2100  # slave feedback: q -> s1 while clk low
    s.fet(P, "M17", x, -160, "f3", "q", "vdd", "vdd", 0.42, why="slave keeper, on while clk is low; minimum W")
    s.fet(P, "M18", x, -60, "s1", "ck", "f3", "vdd", 0.42)
    s.fet(N, "M19", x, 60, "s1", "ckb", "f4", "vss", 0.42)
    s.fet(N, "M20", x, 160, "f4", "q", "vss", "vss", 0.42)
    s.write()


def bitcell():
    s = cell("dunsar_bitcell")
    s.ports(-500, -200, [("ipin", "ip"), ("ipin", "in"), ("ipin", "arm"), ("ipin", "clr"), ("ipin", "cal"),
                         ("opin", "bp"), ("opin", "bn"), ("opin", "d"), ("opin", "v"), ("opin", "wt"),
                         ("iopin", "vdd"), ("iopin", "vss")])
    s.text(-500, -480, "dunsar_bitcell: one SAR decision, two rails, one rail only (design review R4)", 0.3)
    s.text(-500, -440, "xp = not(clrb and xn and (fp or (ip and arm))), xn the same with p and n swapped: a cross-coupled NAND pair (mutual exclusion);", 0.2)
    s.text(-500, -410, "fp/fn: metastability filter, fp high only while xn is above xp by a PMOS threshold, so fp and fn are never high together;", 0.2)
    s.text(-500, -380, "fp holds its own rail after the comparator resets and locks the other rail out until clr.", 0.2)
    s.text(-500, -350, "bp = fp and not cal (DAC drive, about 20 fF), d = fp (register), v = fp or fn (valid), wt = not(v or clr) (comparator may fire)", 0.2)

    def rail(x0, me, other, i, fme):
        # pull-down: x -- ip -- a1 -- arm -- a2 ; x -- f -- a2 (hold) ; a2 -- xother -- a3 -- clrb -- vss
        s.fet(N, f"MN{me}1", x0, 100, f"x{me}", i, f"a1{me}", "vss", 1,
              why="W 1 each, four in series: the capture edge; the rail is nearest the output, it comes last")
        s.fet(N, f"MN{me}2", x0, 200, f"a1{me}", "arm", f"a2{me}", "vss", 1)
        s.fet(N, f"MN{me}3", x0 + 200, 150, f"x{me}", fme, f"a2{me}", "vss", 1, why="hold: own filtered output")
        s.fet(N, f"MN{me}4", x0, 300, f"a2{me}", f"x{other}", f"a3{me}", "vss", 1, why="lock-out: the other rail's node")
        s.fet(N, f"MN{me}5", x0, 400, f"a3{me}", "clrb", "vss", "vss", 1, why="clear")
        # pull-up
        s.fet(P, f"MP{me}1", x0, -100, f"x{me}", "clrb", "vdd", "vdd", 0.5,
              why="pull-ups only restore x (clear, lock): minimum-ish W 0.5")
        s.fet(P, f"MP{me}2", x0 + 200, -100, f"x{me}", f"x{other}", "vdd", "vdd", 0.5)
        s.fet(P, f"MP{me}3", x0 + 400, -200, f"u{me}", fme, "vdd", "vdd", 0.5)
        s.fet(P, f"MP{me}4", x0 + 400, -100, f"x{me}", i, f"u{me}", "vdd", 0.5)
        s.fet(P, f"MP{me}5", x0 + 600, -100, f"x{me}", "arm", f"u{me}", "vdd", 0.5)
        # filter: PMOS gate x, source other x; NMOS gate x
        s.fet(P, f"MF{me}1", x0 + 900, -100, fme, f"x{me}", f"x{other}", "vdd", 1,
              why="filter PMOS: source on the other node, passes only a separated pair")
        s.fet(N, f"MF{me}2", x0 + 900, 100, fme, f"x{me}", "vss", "vss", 0.5, why="filter NMOS: clears f while x is high")
        # f -> fb inverter
        s.fet(P, f"MI{me}1", x0 + 1200, -100, f"f{me}b", fme, "vdd", "vdd", 2, why="W 2/1: drives the DAC NOR (4 um) and the valid NAND")
        s.fet(N, f"MI{me}2", x0 + 1200, 100, f"f{me}b", fme, "vss", "vss", 1)
        # DAC output NOR(fb, cal)
        out = "b" + me
        s.fet(P, f"MO{me}1", x0 + 1500, -200, f"o{me}", "cal", "vdd", "vdd", 3,
              why="DAC drive: NOR(fb, cal), two PMOS in series W 3 for a fast rise into about 20 fF of CDAC driver gate")
        s.fet(P, f"MO{me}2", x0 + 1500, -100, out, f"f{me}b", f"o{me}", "vdd", 3)
        s.fet(N, f"MO{me}3", x0 + 1500, 100, out, f"f{me}b", "vss", "vss", 1, why="W 1 each: the clear edge, not timed")
        s.fet(N, f"MO{me}4", x0 + 1700, 100, out, "cal", "vss", "vss", 1)

    rail(0, "p", "n", "ip", "fp")
    rail(2200, "n", "p", "in", "fn")
    x = 4600
    s.fet(P, "MC1", x, -100, "clrb", "clr", "vdd", "vdd", 1, why="clear inverter")
    s.fet(N, "MC2", x, 100, "clrb", "clr", "vss", "vss", 0.5)
    x = 4900
    s.fet(P, "MD1", x, -100, "d", "fpb", "vdd", "vdd", 1, why="register output d = fp, inverter sizes")
    s.fet(N, "MD2", x, 100, "d", "fpb", "vss", "vss", 0.5)
    x = 5200  # v = NAND(fpb, fnb)
    s.fet(P, "MV1", x, -100, "v", "fpb", "vdd", "vdd", 1, why="valid = NAND(fpb, fnb): drives a delay, the next cell's arm and wt")
    s.fet(P, "MV2", x + 200, -100, "v", "fnb", "vdd", "vdd", 1)
    s.fet(N, "MV3", x, 100, "v", "fpb", "av", "vss", 1)
    s.fet(N, "MV4", x, 200, "av", "fnb", "vss", "vss", 1)
    x = 5700  # wt = NOR(v, clr)
    s.fet(P, "MW1", x, -200, "aw", "clr", "vdd", "vdd", 1, why="wt = NOR(v, clr): the comparator may fire for this decision; not timed, W 1 in series")
    s.fet(P, "MW2", x, -100, "wt", "v", "aw", "vdd", 1)
    s.fet(N, "MW3", x, 100, "wt", "v", "vss", "vss", 0.5)
    s.fet(N, "MW4", x + 200, 100, "wt", "clr", "vss", "vss", 0.5)
    s.write()


if __name__ == "__main__":
    inv_symbol()
    inv()
    box_symbol("dunsar_nand2", SCRIPT, ["a", "b"], ["y"])
    nand2()
    box_symbol("dunsar_nor2", SCRIPT, ["a", "b"], ["y"])
    nor2()
    box_symbol("dunsar_delay", SCRIPT, ["a"], ["y"])
    delay()
    box_symbol("dunsar_dff", SCRIPT, ["d", "clk"], ["q"])
    dff()
    box_symbol("dunsar_bitcell", SCRIPT, ["ip", "in", "arm", "clr", "cal"], ["bp", "bn", "d", "v", "wt"], width=80)
    bitcell()
