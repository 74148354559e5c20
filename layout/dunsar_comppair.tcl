# dunsar_comppair: the two alternating StrongARM comparators of the Dunsar channel and their ready
# gates, drawn on SKY130 with the kit's device generators. Netlist: spice/dunsar_comppair.spice.
# Run from the project's root (layout/layout.mk does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dunsar_comppair.tcl
# Writes build/gds/dunsar_comppair.gds.
#
# Plan. Comparator A sits left of x = 0 on its own axis x = -XC, comparator B is its mirror image
# (x -> -x, every device's left and right diffusion swapped), so both see the same wiring from the
# pins inp (metal3) and inn (metal4), which rise on the axis x = 0 to the top edge between vss tracks
# (metal3 and metal4), so that both plates see the same coupling to every switching net.
# Devices stand in rows; a row has one channel of horizontal metal2 buses above it and one below:
# the gates reach the channel on their contact side by a metal1 stub and via1, the diffusions the
# other channel. Buses of one net in different channels are joined by vertical metal3 tracks
# (via2 on each bus). A channel that is not shared by two rows ends in a substrate (or n-well) tap.
# m = N in the netlist is N devices (or N fingers on one diffusion, in the varactor rows).
#   rows, top to bottom, slot pitch 1.0 um (1.1 um for the 0.2 um devices), u = position on the
#   comparator's axis:
#   R1/R2  the ready NOR2 + inverter (each two leaf gates in parallel)
#   C1/C2  SR output stage (PMOS / NMOS, mirrored)
#   C3/C4  reset PMOS and latch PMOS / low-Vt latch NMOS, mirrored about u = 0
#   C5     input pair M1 M2 as two 5 um devices each, common centroid A B B A, dummies at both
#          ends, and the tail in two halves
#   V1-V8  trim varactors of both integration nodes in one array: 63 + 63 units, the biasn unit and
#          the biasp unit; rows of xp units and of xn units in the order P P N N N N P P, one map of
#          bits in every row, so each bit's xp and xn halves share one centroid
#   D1-D8  the unit line drivers (one 0.84/0.42 inverter per unit, m = 2^i) and the biasn and biasp drivers
# Changed geometry (the schematic keeps nf = 1): M1, M2 each 2 x 5/0.2; tail 2 x 6/0.15; the
# varactor units of one bit in one row are the fingers of one device (nf = 8, 4, 2, 1).

set XC 9.1            ;# comparator axis at x = -XC (A) and +XC (B), on a track column
set P  1.0            ;# slot pitch
set LEV 0.6           ;# bus pitch in a channel
set TP 0.7            ;# track pitch (metal3)
set XL -17.1          ;# device span, both comparators
set XR  17.1

drc off
snap internal
cellname create dunsar_comppair
load dunsar_comppair

# ---------------------------------------------------------------- small drawing helpers
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc R {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc via1 {x y} { R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
                  R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}] }
proc via2 {x y} { R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }

# one kit device cell for each (type, W, L, gate-contact side), made once
array set CELLS {}
proc devcell {t w l side {nf 1} {vt ""}} {
    global CELLS
    set key $t/$w/$l/$side/$nf/$vt
    if {![info exists CELLS($key)]} {
        set p [sky130::sky130_fd_pr__${t}fet_01v8${vt}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p guard 0
        dict set p topc [expr {$side eq "t"}]
        dict set p botc [expr {$side eq "b"}]
        if {$side eq "n"} {
            # no gate contacts at all, also between fingers (the varactor rows' gates end in poly)
            dict set p viagate 0
            dict set p min_allc 0
        }
        set CELLS($key) [magic::gencell_makecell sky130::sky130_fd_pr__${t}fet_01v8${vt} {*}$p]
    }
    return $CELLS($key)
}

# ---------------------------------------------------------------- rows and devices
# row NAME TYPE WMAX GATESIDE TOPCHANNEL BOTTOMCHANNEL ; a channel named in two rows is shared
set ROWS {}
proc row {name t wmax side top bot} {
    global ROWS ROW
    lappend ROWS $name
    set ROW($name) [list $t $wmax $side $top $bot]
}
set DEVS {}
# dev ROW U W L GATE LEFT RIGHT: one device of comparator A at u (x = -XC + u) and its mirror in B
# (NF fingers; FLIP 1 turns the device over, its gate contact on the row's diffusion side; VT _lvt for
# the low-Vt device)
proc dev {r u w l gn ln rn {nf 1} {flip 0} {vt ""}} {
    global DEVS XC
    lappend DEVS [list $r [expr {-$XC + $u}] $w $l [net A $gn] [net A $ln] [net A $rn] $nf $flip $vt]
    lappend DEVS [list $r [expr {$XC - $u}] $w $l [net B $gn] [net B $rn] [net B $ln] $nf $flip $vt]
}
proc flipside {side flip} { if {$flip} { return [expr {$side eq "t" ? "b" : "t"}] }; return $side }
# comparator-local net names: ports get the pair's names, inner nets a prefix
proc net {c n} {
    set lc [string tolower $c]
    switch -glob -- $n {
        vdd - vss - inp - inn { return $n }
        biasn   { return biasn_$lc }
        biasp   { return biasp_$lc }
        outp    { return ${lc}_p }
        outn    { return ${lc}_n }
        clk     { return clk_$lc }
        rdy     { return rdy_$lc }
        trim*   { return "trim_$lc\[[string index $n 4]\]" }
        default { return $c.$n }
    }
}

row R1 p 2.0  t R1g RS
row R2 n 1.0  b RS  R2g
row C1 p 5.04 b C1s C12
row C2 n 2.52 t C12 C2s
row C3 p 2.0  b C3s C34
row C4 n 3.0  t C34 C4s
row C5 n 6.0  b C5s C5g
# varactor rows in pairs about a shared gate channel, which carries xp (V12g, V78g) or xn (V34g, V56g).
# Their units have no gate contact: each gate runs on in poly to a poly bar in the middle of the
# channel, one bar a comparator, with one contact to the bus at the node's track.
set POLYROWS {V1 V2 V3 V4 V5 V6 V7 V8}
set POLYCH {V12g V34g V56g V78g}
foreach {v w} {1 2 3 4 5 6 7 8} {
    row V$v n 0.42 b V${v}s V${v}${w}g
    row V$w n 0.42 t V${v}${w}g V${w}s
}
foreach d {1 2 3 4 5 6 7 8} {
    row D${d}p p 0.84 b D${d}ps D${d}g
    row D${d}n n 0.42 t D${d}g D${d}ns
}

# R1/R2: the ready NOR2 and inverter, each two leaf gates in parallel (spice/dunsar_comppair.spice).
# The two NOR2 stacks mirror each other about the comparator's axis, their vdd ends in the middle under
# the clock track and their series nodes apart; the NOR2 NMOS beside them, the inverters outside on the
# left, so the rdy track keeps clear of the rails' tracks. Drains and the inverters' gates (turned
# over) meet in the channel RS.
dev R1 -3.5 2    0.15 rdyb rdy  vdd  1 1   ;# inverters xr_i1, xr_i2 M1 (2 x 1)
dev R1 -1.5 2    0.15 outp rdyb rx1        ;# NOR2 xr_n1 M2 (a)
dev R1 -0.5 2    0.15 outn rx1  vdd        ;# NOR2 xr_n1 M1 (b)
dev R1  0.5 2    0.15 outn vdd  rx2        ;# NOR2 xr_n2 M1 (b)
dev R1  1.5 2    0.15 outp rx2  rdyb       ;# NOR2 xr_n2 M2 (a)
dev R2 -3.5 1    0.15 rdyb rdy  vss  1 1   ;# inverters M2 (2 x 0.5)
dev R2 -2.5 1    0.15 outn vss  rdyb       ;# NOR2s M4 (b) (2 x 0.5)
dev R2  2.5 1    0.15 outp rdyb vss        ;# NOR2s M3 (a) (2 x 0.5)
# C1/C2: SR stage, XMP1/XMP2 (outp) mirrored by XMP3/XMP4 (outn)
dev C1 -1.5 5.04 0.15 la   vdd np          ;# XMP1
dev C1 -0.5 5.04 0.15 outn np  outp        ;# XMP2
dev C1  0.5 5.04 0.15 outp outn nn         ;# XMP4
dev C1  1.5 5.04 0.15 lb   nn  vdd         ;# XMP3
dev C2 -1.5 2.52 0.15 la   vss  outp       ;# XMN1
dev C2 -0.5 2.52 0.15 outn outp vss        ;# XMN2
dev C2  0.5 2.52 0.15 outp vss  outn       ;# XMN4
dev C2  1.5 2.52 0.15 lb   outn vss        ;# XMN3
# C3/C4: reset and latch, mirrored about u = 0; the latch NMOS are low-Vt devices
dev C3 -2.5 1.5  0.15 clk  xp  vdd         ;# XMR3
dev C3 -1.5 1.5  0.15 clk  vdd la          ;# XMR1
dev C3 -0.5 2    0.15 lb   la  vdd         ;# XM5
dev C3  0.5 2    0.15 la   vdd lb          ;# XM6
dev C3  1.5 1.5  0.15 clk  lb  vdd         ;# XMR2
dev C3  2.5 1.5  0.15 clk  vdd xn          ;# XMR4
dev C4 -0.5 3    0.15 lb   xp  la  1 0 _lvt ;# XM3
dev C4  0.5 3    0.15 la   lb  xn  1 0 _lvt ;# XM4
# C5: input pair, dummy M1a M2a M2b M1b dummy, and the tail XMT in two halves outside
dev C5 -3.85 6 0.15 clk vss tail           ;# XMT, half a
dev C5  3.85 6 0.15 clk tail vss           ;# XMT, half b
dev C5 -2.75 5 0.2 vss vss  vss            ;# dummy
dev C5 -1.65 5 0.2 inp xp   tail           ;# XM1, half a
dev C5 -0.55 5 0.2 inn tail xn             ;# XM2, half a
dev C5  0.55 5 0.2 inn xn   tail           ;# XM2, half b
dev C5  1.65 5 0.2 inp tail xp             ;# XM1, half b
dev C5  2.75 5 0.2 vss vss  vss            ;# dummy

# V1-V8: varactor array. Rows V1 V2 V7 V8 hold the units on xp (lines tb_i), rows V3-V6 those on xn
# (lines tc_i): xp and xn rows in the order P P N N N N P P share one centroid in y. Every row has the
# same map, so each bit's xp and xn units share one centroid in x too: from the left bit 5 (8 units),
# bit 4 (4), bit 3 (2), bit 2 (1) and one unit of bit 1 (rows 1 8 / 3 6), bit 0 (row 2 / 4), the
# biasp unit XMVBP (row 7) or the biasn unit XMVBN (row 5). The units of a bit in a row are the fingers of one
# device on one diffusion (all its sources and drains are the line), so a row is 11 um wide and its
# poly bar short.
set VGAP 0.4
set VGROUPS {8 4 2 1 1}
proc vrow {r side lines} {
    global VGAP VGROUPS
    set wtot [expr {16 * 0.48 + 5 * 0.29 + 4 * $VGAP}]
    set x [expr {-$wtot / 2.0}]
    foreach nf $VGROUPS line $lines {
        set w [expr {$nf * 0.48 + 0.29}]
        set g [expr {$side eq "P" ? "xp" : "xn"}]
        dev $r [expr {$x + $w / 2.0}] 0.42 0.15 $g $line $line $nf
        set x [expr {$x + $w + $VGAP}]
    }
}
vrow V1 P {tb5 tb4 tb3 tb2 tb1}
vrow V2 P {tb5 tb4 tb3 tb2 tb0}
vrow V3 N {tc5 tc4 tc3 tc2 tc1}
vrow V4 N {tc5 tc4 tc3 tc2 tc0}
vrow V5 N {tc5 tc4 tc3 tc2 cbn}   ;# XMVBN, biasn unit on xn
vrow V6 N {tc5 tc4 tc3 tc2 tc1}
vrow V7 P {tb5 tb4 tb3 tb2 cbp}   ;# XMVBP, biasp unit on xp
vrow V8 P {tb5 tb4 tb3 tb2 tb1}

proc slotu {k} { global P; return [expr {($k - 7.5) * $P}] }
# D1-D8: unit inverters, PMOS 0.84/0.15 over NMOS 0.42/0.15, gates joined in the shared channel
proc inv {d k in out} {
    dev D${d}p [slotu $k] 0.84 0.15 $in vdd $out
    dev D${d}n [slotu $k] 0.42 0.15 $in vss $out
}
proc invs {d k0 n in out} { for {set k $k0} {$k < $k0 + $n} {incr k} { inv $d $k $in $out } }
invs 1 0 16 trim5 tb5 ;# XMTP5/XMTN5, m = 32
invs 2 0 16 trim5 tb5
invs 3 0 16 tb5 tc5   ;# XMUP5/XMUN5, m = 32
invs 4 0 16 tb5 tc5
invs 5 0 16 trim4 tb4
invs 6 0 16 tb4 tc4
invs 7 0 8 trim3 tb3
invs 7 8 8 tb3 tc3
invs 8 0 4 trim2 tb2
invs 8 4 4 tb2 tc2
invs 8 8 2 trim1 tb1
invs 8 10 2 tb1 tc1
invs 8 12 1 trim0 tb0
invs 8 13 1 tb0 tc0
inv 8 14 biasn cbn   ;# XMBNP/XMBNN
inv 8 15 biasp cbp   ;# XMBPP/XMBPN

# ---------------------------------------------------------------- pins
# A pin: channel, net, x, y relative to the row centre (where the stub starts), row.
set PINS {}
set BARS [dict create]     ;# "channel net" -> {x1 x2}: poly bars of the varactor rows
foreach d $DEVS {
    lassign $d r x w l gn ln rn nf flip vt
    lassign $ROW($r) t wmax side top bot
    set side [flipside $side $flip]
    set pad [expr {$w / 2.0 + ($t eq "n" ? 0.275 : 0.32)}]
    set sx [expr {$l / 2.0 + 0.145}]
    set fx [expr {($nf - 1) * 0.24}]
    if {$side eq "t"} { set gch $top; set sch $bot; set gy $pad } \
    else              { set gch $bot; set sch $top; set gy [expr {-$pad}] }
    if {$r in $POLYROWS} {
        set k [list $gch $gn]
        if {[dict exists $BARS $k]} {
            lassign [dict get $BARS $k] a b
            dict set BARS $k [list [expr {min($a, $x - $fx)}] [expr {max($b, $x + $fx)}]]
        } else { dict set BARS $k [list [expr {$x - $fx}] [expr {$x + $fx}]] }
    } else {
        lappend PINS [list $gch $gn $x $gy $r]
    }
    # diffusion strips: the outer two, and between fingers alternately (fingers at 0.48 um)
    for {set j 0} {$j <= $nf} {incr j} {
        set n [expr {$j % 2 ? $rn : $ln}]
        if {$j == $nf} { set n $rn }
        set xs [expr {$nf == 1 ? $x + (2 * $j - 1) * $sx : $x - $nf * 0.24 + $j * 0.48}]
        lappend PINS [list $sch $n $xs 0 $r]
    }
}
# each bar's contact: a pin just beyond the bar's end on its node's side (xp outer, xn inner for A)
dict for {k iv} $BARS {
    lassign $k ch n
    lassign $iv a b
    set side [expr {[string match *.xp $n] ? -1 : 1}]
    if {[string match B.* $n]} { set side [expr {-$side}] }
    set xc [expr {$side < 0 ? $a - 0.6 : $b + 0.6}]
    lappend PINS [list $ch $n $xc bar {}]
    dict set BARS $k [list [expr {min($a, $xc)}] [expr {max($b, $xc)}]]
}
# taps: one strip in each channel that only one row uses, fed at both ends
set CHROWS [dict create]
foreach r $ROWS {
    lassign $ROW($r) t wmax side top bot
    dict lappend CHROWS $top $r
    dict lappend CHROWS $bot $r
}
set TAPS {}
foreach r $ROWS {
    lassign $ROW($r) t wmax side top bot
    foreach ch [list $top $bot] {
        if {[llength [dict get $CHROWS $ch]] == 1} {
            set tn [expr {$t eq "n" ? "vss" : "vdd"}]
            lappend TAPS [list $ch $t $r]
            lappend PINS [list $ch $tn [expr {$XL - 0.7}] tap $r]
            lappend PINS [list $ch $tn [expr {$XR + 0.7}] tap $r]
        }
    }
}
# a shared channel takes stubs from above and below: two pins of different nets from the two rows
# must stand apart, or their stubs would cross
set SHPINS [dict create]
foreach p $PINS {
    lassign $p ch n x py r
    if {[llength [dict get $CHROWS $ch]] == 2 && $r ne {}} { dict lappend SHPINS $ch $p }
}
dict for {ch ps} $SHPINS {
    foreach p $ps {
        lassign $p ch n x py r
        foreach q $ps {
            lassign $q ch2 n2 x2 py2 r2
            if {$r2 ne $r && $n2 ne $n && abs($x2 - $x) < 0.44} {
                error "channel $ch: $n ($r) and $n2 ($r2) meet at x = $x"
            }
        }
    }
}
# channel order, top to bottom
set CHANS {}
foreach r $ROWS {
    lassign $ROW($r) t wmax side top bot
    foreach ch [list $top $bot] { if {[lsearch $CHANS $ch] < 0} { lappend CHANS $ch } }
}
proc chidx {ch} { global CHANS; return [lsearch $CHANS $ch] }

# ---------------------------------------------------------------- tracks (metal3)
# Each net found in more than one channel gets one vertical track; ports run on to an edge.
set NETCH [dict create]
set NETX [dict create]
foreach p $PINS {
    lassign $p ch n x
    if {![dict exists $NETCH $n] || [lsearch [dict get $NETCH $n] $ch] < 0} { dict lappend NETCH $n $ch }
    dict lappend NETX $n $x
}
set TOPPORTS {a_p a_n b_p b_n rdy_a rdy_b clk_a clk_b}
set TRACKS {}   ;# {net x ifirst ilast}
proc trackfree {x i1 i2} {
    global TRACKS TP
    foreach t $TRACKS {
        lassign $t n tx j1 j2
        if {abs($tx - $x) < $TP - 0.01 && $i1 <= $j2 && $j1 <= $i2} { return 0 }
    }
    return 1
}
proc netspan {n} {
    global NETCH TOPPORTS CHANS
    set is {}
    foreach ch [dict get $NETCH $n] { lappend is [chidx $ch] }
    set i1 [tcl::mathfunc::min {*}$is]
    set i2 [tcl::mathfunc::max {*}$is]
    if {[lsearch $TOPPORTS $n] >= 0} { set i1 -1 }
    if {[string match trim_* $n] || [string match bias* $n]} { set i2 [llength $CHANS] }
    return [list $i1 $i2]
}
# fixed tracks: supplies outside the device span on both sides; inp and inn on the axis
foreach s {-1 1} {
    lappend TRACKS [list vss [expr {$s * ($XR + 1.5)}] -1 [llength $CHANS]]
    lappend TRACKS [list vdd [expr {$s * ($XR + 2.2)}] -1 [llength $CHANS]]
}
lappend TRACKS [list inp 0 -1 [chidx C5g]]
# vss tracks beside the plates' riser (inp on metal3, inn on metal4 above it): the metal3 tracks of the
# comparators' nodes (xn, a_p, lb at 6 to 8 um) would otherwise couple to inp and not to inn
foreach s {-1 1} { lappend TRACKS [list vss [expr {$s * $TP}] -1 [chidx C5g]] }
# comparator A's nets: nearest free column left of the axis; B takes the mirror column
set ANETS {}
dict for {n chs} $NETCH {
    if {[string match B.* $n] || [string match b_* $n] || [string match *_b* $n]} { continue }
    if {$n in {vdd vss inp inn}} { continue }
    if {[llength $chs] < 2 && [lsearch $TOPPORTS $n] < 0 && ![string match trim_* $n] && ![string match bias* $n]} { continue }
    lappend ANETS $n
}
proc bname {n} {
    if {$n eq "-"} { return - }
    if {[string match A.* $n]} { return B.[string range $n 2 end] }
    return [string map {a_p b_p a_n b_n rdy_a rdy_b clk_a clk_b trim_a trim_b biasn_a biasn_b biasp_a biasp_b} $n]
}
# The nodes that must match take columns mirrored about the comparator's axis (column 13), with the
# columns beside them left empty over their length: xp/xn 4 columns out, la/lb 2.
proc fixtrack {n k span} {
    global TRACKS TP
    lassign $span i1 i2
    lappend TRACKS [list $n [expr {-$k * $TP}] $i1 $i2]
    lappend TRACKS [list [bname $n] [expr {$k * $TP}] $i1 $i2]
}
set sxp [netspan A.xp]
set sxn [netspan A.xn]
set sx [list [expr {min([lindex $sxp 0], [lindex $sxn 0])}] [expr {max([lindex $sxp 1], [lindex $sxn 1])}]]
fixtrack A.xp 17 $sx
fixtrack A.xn 9 $sx
foreach k {16 18 8 10} { fixtrack - $k $sx }
fixtrack A.la 15 [netspan A.la]
fixtrack A.lb 11 [netspan A.la]
foreach k {12 14} { fixtrack - $k [netspan A.la] }
# the clock on the axis itself, so that it couples alike into both sides, down to the reset PMOS
# (C34); from there two tracks mirrored about the axis, at u = +-4.2 beside the tail halves, take it to
# the tail's gate channel: a clock track on the axis would cross the input pair, nearer M2's gates (inn)
# than M1's (inp)
lassign [netspan clk_a] c1 c2
foreach {n s} {clk_a -1 clk_b 1} {
    lappend TRACKS [list $n [expr {$s * $XC}] $c1 [chidx C34]]
    foreach u {-4.2 4.2} { lappend TRACKS [list $n [expr {$s * ($XC + $u)}] [chidx C34] $c2] }
}
set FIXEDTRACKS {A.xp A.xn A.la A.lb clk_a}
# each trim line over its units in the varactor rows
foreach {b u} {5 -3.3 4 0.4 3 2.5 2 3.7 1 4.6 0 4.6} {
    set TARGET(A.tb$b) [expr {-$XC + $u}]
    set TARGET(A.tc$b) [expr {-$XC + $u}]
}
set TARGET(A.cbn) [expr {-$XC + 4.6}]
set TARGET(A.cbp) [expr {-$XC + 4.6}]
# the biasp unit's line and the half-step ports go last, so that every other net keeps the column it
# had before the biasp unit was made switchable (the integration nodes' coupling to the trim lines,
# and with it their balance, stays as it was)
set LATE [lsearch -all -inline -regexp $ANETS {^(A\.cbp|bias)}]
foreach n [concat [lsort [lsearch -all -inline -not -regexp $ANETS {^(A\.cbp|bias)}]] [lsort $LATE]] {
    if {$n in $FIXEDTRACKS} { continue }
    lassign [netspan $n] i1 i2
    set xs [dict get $NETX $n]
    set target [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set best {}
    if {[info exists TARGET($n)]} { set target $TARGET($n) }
    for {set k 2} {$k <= 24} {incr k} {
        set x [expr {-$k * $TP}]
        if {[trackfree $x $i1 $i2]} {
            if {$best eq {} || abs($x - $target) < abs($best - $target)} { set best $x }
        }
    }
    if {$best eq {}} { error "no free track for $n" }
    lappend TRACKS [list $n $best $i1 $i2]
    lappend TRACKS [list [bname $n] [expr {-$best}] $i1 $i2]
}

# ---------------------------------------------------------------- buses and levels (metal2)
# interval of a net in a channel: its pins and tracks, 0.3 um beyond
set BUS [dict create]     ;# "ch net" -> {x1 x2}
foreach p $PINS {
    lassign $p ch n x
    set k [list $ch $n]
    if {[dict exists $BUS $k]} {
        lassign [dict get $BUS $k] a b
        dict set BUS $k [list [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
    } else { dict set BUS $k [list [expr {$x - 0.3}] [expr {$x + 0.3}]] }
}
foreach t $TRACKS {
    lassign $t n x i1 i2
    foreach ch $CHANS {
        set k [list $ch $n]
        if {![dict exists $BUS $k]} { continue }
        lassign [dict get $BUS $k] a b
        dict set BUS $k [list [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
    }
}
# levels: shared nets first, then A's nets (first fit), B's nets at their mirror's level
set LEVEL [dict create]   ;# "ch net" -> level
set NLEV [dict create]
# fixed levels in the input pair's gate channel: vss next to the row, then inp, a vss shield (vss.1),
# inn, a second shield (vss.2), and the clock bus beyond: each plate has vss on both sides, so neither
# couples to the input devices' drains (xp, xn, tail) nor to the clock bus. inn reaches metal4 at x = 0
# by via2 and via3.
set FIXED [dict create {C5g vss} 0 {C5g inp} 1 {C5g vss.1} 2 {C5g inn} 3 {C5g vss.2} 4]
set SHIELDS {vss.1 vss.2}
foreach k [dict keys $FIXED] {
    if {[lindex $k 1] in $SHIELDS} { dict set BUS $k [list [expr {-$XR - 1.8}] [expr {$XR + 1.8}]] }
}
foreach ch $CHANS {
    set occ [dict create]
    set order {}
    set rest {}
    dict for {k iv} $BUS {
        lassign $k c n
        if {$c ne $ch} { continue }
        if {$n in [concat vdd vss $SHIELDS inp inn]} { lappend order $n } else { lappend rest $n }
    }
    set order [lsort $order]
    foreach n [lsort $rest] { if {[bname $n] ne $n} { lappend order $n } }
    set nl 0
    foreach n $order {
        if {[dict exists $LEVEL [list $ch $n]]} { continue }
        lassign [dict get $BUS [list $ch $n]] a b
        # a mirrored pair of nodes (xp xn, la lb, the outputs) takes one level together
        set mate {}
        set MATES {A.xp A.xn A.xn A.xp A.la A.lb A.lb A.la a_p a_n a_n a_p A.np A.nn A.nn A.np}
        if {[dict exists $MATES $n] && [dict exists $BUS [list $ch [dict get $MATES $n]]]} {
            set mate [dict get $MATES $n]
            lassign [dict get $BUS [list $ch $mate]] ma mb
            if {$ma < $b + 0.4 && $a < $mb + 0.4} {
                set mate {}
            } else {
                set a [expr {min($a, $ma)}]
                set b [expr {max($b, $mb)}]
            }
        }
        if {[dict exists $FIXED [list $ch $n]]} { set lv [dict get $FIXED [list $ch $n]] } else {
            for {set lv 0} {1} {incr lv} {
                if {[lsearch [dict values [dict filter $FIXED script {k v} {expr {[lindex $k 0] eq $ch}}]] $lv] >= 0} { continue }
                set ok 1
                if {[dict exists $occ $lv]} {
                    foreach iv [dict get $occ $lv] {
                        lassign $iv c d
                        if {$a < $d + 0.4 && $c < $b + 0.4} { set ok 0; break }
                    }
                }
                if {$ok} { break }
            }
        }
        dict lappend occ $lv [list $a $b]
        set nl [expr {max($nl, $lv + 1)}]
        foreach m [concat $n $mate] {
            dict set LEVEL [list $ch $m] $lv
            set bn [bname $m]
            if {$bn ne $m && [dict exists $BUS [list $ch $bn]]} {
                lassign [dict get $BUS [list $ch $bn]] a2 b2
                dict lappend occ $lv [list $a2 $b2]
                dict set LEVEL [list $ch $bn] $lv
            }
        }
    }
    dict set NLEV $ch $nl
}
dict for {k iv} $BUS { if {![dict exists $LEVEL $k]} { error "bus $k has no level" } }

# ---------------------------------------------------------------- vertical placement
# row extent beyond its centre on the gate side (pad) and the diffusion side
proc rowext {r} {
    global ROW POLYROWS
    lassign $ROW($r) t wmax side
    set pad [expr {$wmax / 2.0 + ($t eq "n" ? 0.39 : 0.435)}]
    if {$r in $POLYROWS} { set pad [expr {$wmax / 2.0 + 0.13}] }
    set dif [expr {$wmax / 2.0}]
    if {$side eq "t"} { return [list $pad $dif] } else { return [list $dif $pad] }
}
# channel y: level k centre = base + dir * (0.4 + LEV * k); a tap strip follows the last level
set y 0.0
set YROW [dict create]
set CHB [dict create]     ;# channel -> {base dir}
set prevbot {}
foreach r $ROWS {
    lassign $ROW($r) t wmax side top bot
    lassign [rowext $r] et eb
    set n [dict get $NLEV $top]
    if {$top ne $prevbot} {
        # own channel above the row: levels count upwards from the row
        set h [expr {$LEV * $n + 1.0}]
        set y [expr {$y - $h}]
        dict set CHB $top [list $y 1]
    } elseif {$r in $POLYROWS} {
        # a poly bar between two varactor rows: 0.6 um from diffusion to diffusion
        set y [expr {$y - 0.34}]
        dict set CHB $top [list $y 1]
    } else {
        set h [expr {$LEV * ($n - 1) + 0.8}]
        set y [expr {$y - $h}]
        dict set CHB $top [list $y 1]
    }
    set yc [expr {$y - $et}]
    dict set YROW $r $yc
    set y [expr {$yc - $eb}]
    if {[llength [dict get $CHROWS $bot]] == 1} {
        set n [dict get $NLEV $bot]
        dict set CHB $bot [list $y -1]
        # gap to the next row's channel: n-well to p+ tap needs more than two taps of one kind
        set nxt [lindex $ROWS [expr {[lsearch $ROWS $r] + 1}]]
        set gap [expr {($t eq "p" || ($nxt ne "" && [lindex $ROW($nxt) 0] eq "p")) ? 1.0 : 0.4}]
        set y [expr {$y - $LEV * $n - 1.0 - $gap}]
        set prevbot {}
    } else {
        set prevbot $bot
    }
}
set YBOT [expr {$y + 1.0}]
set YTOP 1.0
proc levy {ch lv} {
    global CHB LEV POLYCH
    lassign [dict get $CHB $ch] base dir
    if {$ch in $POLYCH} { return [expr {$base + 0.17}] }
    return [expr {$base + $dir * (0.4 + $LEV * $lv)}]
}
proc tapy {ch} {
    global CHB NLEV LEV
    lassign [dict get $CHB $ch] base dir
    return [expr {$base + $dir * ($LEV * [dict get $NLEV $ch] + 0.55)}]
}

# ---------------------------------------------------------------- draw
# devices: origin of the kit cell from the diffusion centre
foreach d $DEVS {
    lassign $d r x w l gn ln rn nf flip vt
    lassign $ROW($r) t wmax side
    set side [flipside $side $flip]
    set off [expr {$t eq "n" ? 0.155 : 0.18}]
    set yc [dict get $YROW $r]
    set oy [expr {$side eq "t" ? $yc + $off : $yc - $off}]
    if {$r in $POLYROWS} {
        getcell [devcell $t $w $l n $nf] child 0 0 parent [g $x]um [g $yc]um
        # each finger's gate runs on in poly to its bar
        lassign $ROW($r) t wmax side top bot
        set ch [expr {$side eq "t" ? $top : $bot}]
        set yb [levy $ch 0]
        set ye [expr {$side eq "t" ? $yc + $w / 2.0 : $yc - $w / 2.0}]
        for {set j 0} {$j < $nf} {incr j} {
            set xf [expr {$x - ($nf - 1) * 0.24 + $j * 0.48}]
            R poly [expr {$xf - 0.075}] [expr {min($ye, $yb)}] [expr {$xf + 0.075}] [expr {max($ye, $yb)}]
        }
        continue
    }
    getcell [devcell $t $w $l $side 1 $vt] child 0 0 parent [g $x]um [g $oy]um
}
# stubs (metal1) and via1 from each pin to its bus
foreach p $PINS {
    lassign $p ch n x py r
    set yl [levy $ch [dict get $LEVEL [list $ch $n]]]
    if {$py eq "tap"} { set y0 [tapy $ch] } elseif {$py eq "bar"} { set y0 $yl } else { set y0 [expr {[dict get $YROW $r] + $py}] }
    R m1 [expr {$x - 0.1}] [expr {min($y0, $yl)}] [expr {$x + 0.1}] [expr {max($y0, $yl)}]
    via1 $x $yl
}
# poly bars, and their contact up to the bus (poly contact, li, mcon, metal1 under the via1)
dict for {k iv} $BARS {
    lassign $k ch n
    lassign $iv a b
    set yb [levy $ch 0]
    R poly [expr {$a - 0.075}] [expr {$yb - 0.1}] [expr {$b + 0.075}] [expr {$yb + 0.1}]
}
foreach p $PINS {
    lassign $p ch n x py
    if {$py ne "bar"} { continue }
    set yb [levy $ch 0]
    R poly [expr {$x - 0.165}] [expr {$yb - 0.165}] [expr {$x + 0.165}] [expr {$yb + 0.165}]
    R pc [expr {$x - 0.085}] [expr {$yb - 0.085}] [expr {$x + 0.085}] [expr {$yb + 0.085}]
    R li [expr {$x - 0.165}] [expr {$yb - 0.085}] [expr {$x + 0.165}] [expr {$yb + 0.085}]
    R mcon [expr {$x - 0.085}] [expr {$yb - 0.085}] [expr {$x + 0.085}] [expr {$yb + 0.085}]
    R m1 [expr {$x - 0.145}] [expr {$yb - 0.16}] [expr {$x + 0.145}] [expr {$yb + 0.16}]
}
# buses
dict for {k iv} $BUS {
    lassign $k ch n
    lassign $iv a b
    set yl [levy $ch [dict get $LEVEL $k]]
    R m2 $a [expr {$yl - 0.15}] $b [expr {$yl + 0.15}]
}
# tracks and via2 (a "-" track only keeps its column empty)
foreach t $TRACKS {
    lassign $t n x i1 i2
    if {$n eq "-"} { continue }
    set ys {}
    foreach ch [lrange $CHANS [expr {max($i1, 0)}] $i2] {
        # a vss track also takes the shields of the channels it passes
        foreach m [expr {$n eq "vss" ? [concat vss $SHIELDS] : [list $n]}] {
            if {[dict exists $LEVEL [list $ch $m]]} {
                set yl [levy $ch [dict get $LEVEL [list $ch $m]]]
                lappend ys $yl
                via2 $x $yl
            }
        }
    }
    if {[string match ?.x? $n]} {
        # the other integration node's levels too: equal track lengths
        set m [string map {.xp .xn .xn .xp} $n]
        foreach ch $CHANS {
            if {[dict exists $LEVEL [list $ch $m]]} { lappend ys [levy $ch [dict get $LEVEL [list $ch $m]]] }
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$i1 < 0} { set y2 $YTOP }
    if {$i2 >= [llength $CHANS]} { set y1 $YBOT }
    R m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}
# inn: via2 + via3 on its bus at x = 0, metal4 to the top edge
set yinn [levy C5g [dict get $LEVEL {C5g inn}]]
via2 0 $yinn
R m3 -0.2 [expr {$yinn - 0.31}] 0.2 [expr {$yinn + 0.31}]
R via3 -0.16 [expr {$yinn - 0.16}] 0.16 [expr {$yinn + 0.16}]
R m4 -0.2 [expr {$yinn - 0.2}] 0.2 $YTOP
# vss beside inn on metal4 too, over the metal3 vss tracks beside inp (via3 at both ends): each plate
# has vss on both sides over the riser's length, so the two carry about the same capacitance
set yss [expr {[levy C5g [dict get $LEVEL {C5g vss.2}]] - 0.2}]
foreach s {-1 1} {
    set xs [expr {$s * $TP}]
    R m4 [expr {$xs - 0.2}] $yss [expr {$xs + 0.2}] $YTOP
    foreach yv [list [expr {$yss + 0.2}] [expr {$YTOP - 0.2}]] {
        R via3 [expr {$xs - 0.16}] [expr {$yv - 0.16}] [expr {$xs + 0.16}] [expr {$yv + 0.16}]
    }
}
# taps: p+ strip to vss under NMOS rows, n+ strip in the n-well of PMOS rows
foreach tp $TAPS {
    lassign $tp ch t r
    set yt [tapy $ch]
    set x1 [expr {$XL - 0.7}]
    set x2 [expr {$XR + 0.7}]
    if {$t eq "n"} { R psd $x1 [expr {$yt - 0.205}] $x2 [expr {$yt + 0.205}]; R psc $x1 [expr {$yt - 0.085}] $x2 [expr {$yt + 0.085}] } \
    else           { R nsd $x1 [expr {$yt - 0.205}] $x2 [expr {$yt + 0.205}]; R nsc $x1 [expr {$yt - 0.085}] $x2 [expr {$yt + 0.085}] }
    R li [expr {$x1 - 0.1}] [expr {$yt - 0.085}] [expr {$x2 + 0.1}] [expr {$yt + 0.085}]
    foreach xm [list $x1 $x2] {
        R mcon [expr {$xm - 0.085}] [expr {$yt - 0.085}] [expr {$xm + 0.085}] [expr {$yt + 0.085}]
        R m1 [expr {$xm - 0.115}] [expr {$yt - 0.145}] [expr {$xm + 0.115}] [expr {$yt + 0.145}]
    }
}
# n-wells: each PMOS row from its gate pads to the far end of its own channel
foreach r $ROWS {
    lassign $ROW($r) t wmax side top bot
    if {$t ne "p"} { continue }
    lassign [rowext $r] et eb
    set yc [dict get $YROW $r]
    set yb [expr {$yc - $eb - 0.1}]
    # a device turned over has its gate pad on the diffusion side: the well reaches past it too
    foreach d $DEVS {
        lassign $d dr x w l gn ln rn nf flip
        if {$dr eq $r && $flip} { set yb [expr {min($yb, $yc - $w / 2.0 - 0.435 - 0.1)}] }
    }
    lassign [dict get $CHB $top] base dir
    set yt [expr {$base + $LEV * [dict get $NLEV $top] + 1.0}]
    R nwell [expr {$XL - 1.3}] $yb [expr {$XR + 1.3}] $yt
}

# ---------------------------------------------------------------- ports (labels on metal)
set PORTS {inp inn clk_a clk_b biasn_a biasp_a biasn_b biasp_b trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0]
           trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0] a_p a_n b_p b_n rdy_a rdy_b vdd vss}
set idx 0
foreach pn $PORTS {
    incr idx
    if {$pn eq "inn"} { set x 0; set yl [expr {$YTOP - 0.3}]; set layer metal4 } else {
        set layer metal3
        foreach t $TRACKS { lassign $t n tx i1 i2; if {$n eq $pn} { set x $tx; set ti1 $i1; set ti2 $i2; break } }
        if {$pn in {vdd vss} || $ti1 < 0} { set yl [expr {$YTOP - 0.3}] } else { set yl [expr {$YBOT + 0.3}] }
    }
    box values [g [expr {$x - 0.1}]]um [g [expr {$yl - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$yl + 0.1}]]um
    label $pn c $layer
    port make $idx
}

select top cell
foreach r $ROWS { puts "row $r at y [format %.2f [dict get $YROW $r]]" }
puts "dunsar_comppair: [llength $DEVS] devices, [llength $TRACKS] tracks, size [box values]"
file mkdir build/gds
gds write build/gds/dunsar_comppair.gds
quit -noprompt
