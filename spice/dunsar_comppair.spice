* Dunsar comparator pair
* A decides on clk_a, B on clk_b (one decides while the other resets); both see the CDAC top plates inp/inn.
* Each comparator has its own half-step units: biasn lowers its trip point by half a step, biasp raises it.
* rdy = outp OR outn = NOT(NOR(outp, outn)); the comparator's outputs are one-hot (design review R4), so
* ready rises only once one rail has won.
* Trim: code c on trim_x[5:0] raises that comparator's trip point; see cells/dunsar_comp.sch.
* Leaves: dunsar_comp, dunsar_nor2, dunsar_inv (supplied by the deck or signoff, not included here).
.subckt dunsar_comppair inp inn clk_a clk_b biasn_a biasp_a biasn_b biasp_b
+ trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0]
+ trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]
+ a_p a_n b_p b_n rdy_a rdy_b vdd vss
* comparator A (odd decisions 1, 3, 5, 7, 9)
xca inp inn clk_a biasn_a biasp_a a_p a_n trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0] vdd vss dunsar_comp
* comparator B (even decisions 2, 4, 6, 8)
xcb inp inn clk_b biasn_b biasp_b b_p b_n trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0] vdd vss dunsar_comp
* ready A: a NOR2 on the two rails, an inverter to drive the sequencer; each is two of the leaf gates in
* parallel (NOR2 PMOS 2 x 2/0.15 in series pairs, NMOS 2 x 0.5; inverter 2/1): twice the leaf's width
* for clock to ready <= 1.2 ns at ss_cold on the drawn pair (1.339 ns with one of each). The NOR2 keeps
* the leaf's ratio, so its trip point stays above the SR stage's own metastable level (0.750 against
* 0.719 V at ss_cold): a wider NMOS alone would be faster and would let rdy rise on an undecided
* comparator (R4). The two NOR2 stacks keep their own series nodes.
xra_n1 a_p a_n rdyb_a vdd vss dunsar_nor2
xra_n2 a_p a_n rdyb_a vdd vss dunsar_nor2
xra_i1 rdyb_a rdy_a vdd vss dunsar_inv
xra_i2 rdyb_a rdy_a vdd vss dunsar_inv
* ready B
xrb_n1 b_p b_n rdyb_b vdd vss dunsar_nor2
xrb_n2 b_p b_n rdyb_b vdd vss dunsar_nor2
xrb_i1 rdyb_b rdy_b vdd vss dunsar_inv
xrb_i2 rdyb_b rdy_b vdd vss dunsar_inv
.ends dunsar_comppair
