* dunsar_sar: the asynchronous SAR of the Dunsar channel: sequencer, nine two-rail bit cells and the
* output register (architecture, Blocks and ports; design review R2, R4, R6, R7).
* Leaf cells only: dunsar_inv, dunsar_nand2, dunsar_nor2, dunsar_delay, dunsar_bitcell, dunsar_dff
* (signoff supplies them). Includes nothing.
*
* clk high = track. The falling clk samples and starts; decision 1 fires comparator A. Bit cell k
* captures its comparator's rails (A for k odd, B for k even) once armed by bit k-1 valid, and accepts
* one rail only. Bit k valid resets its comparator (the window wt_k closes, after the rail is held).
* The step to the next decision follows the pair's ready detection (design review L6): decision k's
* step latch s_k is set when its comparator's ready (rdy_a for k odd, rdy_b for k even) rises inside
* its window, and after a fire delay that follows the step (4 delay units after decisions 1 and 2, 2
* after 3 to 8) fires the other comparator. The comparators' outputs are one-hot (R4), so ready rises
* once one rail has won.
* The rising clk loads d and done into the register; two delay units later (>= 0.3 ns at ff_cold,
* R7) clr clears the bit cells, which stay cleared while clk is high. In cal the DAC outputs stay 0,
* short = cal and not clk, and the first fire waits sixteen units (2.4 ns at ff_cold, R2); out of cal it
* follows the sampling edge through six gates (0.7 ns at ss_cold).
* A conversion in cal makes five decisions (A three votes, B two) and done follows decision 5: bit
* cells 6 to 9 stay cleared. Nine votes near the trip point, with the waits that keep the plates within
* 50 uV at each fire, do not fit the 27.5 ns of 25 MS/s at ss_hot (design review D1; design notes).
*
* Timing per decision (delay unit about 0.24 ns tt, 0.30 ns ss_cold, 0.15 ns ff_cold):
*   rail -> ready (pair: NOR, INV) -> rq (two gates) -> step latch (two gates) + fire delay (units)
*   + window gate and clock tree (four gates).
.subckt dunsar_sar clk cal rdy_a rdy_b a_p a_n b_p b_n clk_a clk_b
+ bp[7] bp[6] bp[5] bp[4] bp[3] bp[2] bp[1] bp[0]
+ bn[7] bn[6] bn[5] bn[4] bn[3] bn[2] bn[1] bn[0] short
+ d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] done vdd vss

* ---- clock, clear and calibration
xckb   clk ckb vdd vss dunsar_inv
* clear: rises two delay units after the rising clk (>= 0.3 ns at ff_cold, R7), falls two gates
* after the falling clk (so the first fire is not held back)
xcd1   clk ckd1 vdd vss dunsar_delay
xcd2   ckd1 ckd2 vdd vss dunsar_delay
xclrn  clk ckd2 clrn vdd vss dunsar_nand2
* clr fans out to five bit cells (two gates each): two inverters in parallel
xclr   clrn clr vdd vss dunsar_inv m=2
xcalb  cal calb vdd vss dunsar_inv
* clr for bit cells 6 to 9 also holds them clear in cal: clr6 = clr or cal
xclr6  clrn calb clr6 vdd vss dunsar_nand2 m=2
* short = cal and not clk (R2): drives the bootstrapped switch's control
xshn   cal ckb shortn vdd vss dunsar_nand2
xsh    shortn short vdd vss dunsar_inv m=2

* ---- first fire: at once after the sampling edge (the sampler's switch opens within the gates
* of this path), sixteen delay units in cal (about 2.4 ns at ff_cold, 3.9 ns at tt, 4.5 ns at ss_cold).
* In the channel the plates' difference settles with a tail of about 0.19 ns at tt and 0.5 ns at
* ss_cold (the CDAC's bottom-plate drivers, behind the short's own 0.045 ns): twelve units left about
* 100 ppm of a full-scale sample at ss_cold (R2; design notes, calshort)
xf0    ckb fl0 vdd vss dunsar_delay
xf1    fl0 fl1 vdd vss dunsar_delay
xf2    fl1 fl2 vdd vss dunsar_delay
xf3    fl2 fl3 vdd vss dunsar_delay
xf4    fl3 fl4 vdd vss dunsar_delay
xf5    fl4 fl5 vdd vss dunsar_delay
xf6    fl5 fl6 vdd vss dunsar_delay
xf7    fl6 fl7 vdd vss dunsar_delay
xf8    fl7 fl8 vdd vss dunsar_delay
xf9    fl8 fl9 vdd vss dunsar_delay
xf10   fl9 fl10 vdd vss dunsar_delay
xf11   fl10 fl11 vdd vss dunsar_delay
xf12   fl11 fl12 vdd vss dunsar_delay
xf13   fl12 fl13 vdd vss dunsar_delay
xf14   fl13 fl14 vdd vss dunsar_delay
xf15   fl14 dl vdd vss dunsar_delay
xg1a   ckb calb g1s vdd vss dunsar_nand2
xg1b   dl cal g1l vdd vss dunsar_nand2
xg1    g1s g1l g1 vdd vss dunsar_nand2

* ---- bit cells: ip in arm clr cal -> bp bn d v wt
* decision 1 (A, weight 120, DAC step 7) ... decision 9 (A, weight 1, no DAC step: cal tied high
* so its DAC outputs never switch)
xb1 a_p a_n g1 clr cal bp[7] bn[7] q1 v1 wt1 vdd vss dunsar_bitcell
xb2 b_p b_n v1 clr cal bp[6] bn[6] q2 v2 wt2 vdd vss dunsar_bitcell
xb3 a_p a_n v2 clr cal bp[5] bn[5] q3 v3 wt3 vdd vss dunsar_bitcell
xb4 b_p b_n v3 clr cal bp[4] bn[4] q4 v4 wt4 vdd vss dunsar_bitcell
xb5 a_p a_n v4 clr cal bp[3] bn[3] q5 v5 wt5 vdd vss dunsar_bitcell
xb6 b_p b_n v5 clr6 cal bp[2] bn[2] q6 v6 wt6 vdd vss dunsar_bitcell
xb7 a_p a_n v6 clr6 cal bp[1] bn[1] q7 v7 wt7 vdd vss dunsar_bitcell
xb8 b_p b_n v7 clr6 cal bp[0] bn[0] q8 v8 wt8 vdd vss dunsar_bitcell
xb9 a_p a_n v8 clr6 vdd b9p b9n q9 done9 wt9 vdd vss dunsar_bitcell

* ---- ready into the step latches: out of cal as it comes (two gates); in cal two delay units
* later (rq = rdy and (not cal or rdy two units ago)), so that the comparator that decided has reset
* well before the other fires: its reset's kick on the plates, which the short clears with a tail of
* about 0.19 ns, then decays for about four delay units instead of two (design review R2; design
* notes, calshort). Conversion in cal is not timed: it only has to end before the rising clk.
xrqa1 rdy_a rqa1 vdd vss dunsar_delay
xrqa2 rqa1 rqa2 vdd vss dunsar_delay
xrqa3 rqa2 rqa2n vdd vss dunsar_inv
xrqa4 cal rqa2n rqax vdd vss dunsar_nand2
xrqa5 rdy_a rqax rqan vdd vss dunsar_nand2
* rq_a drives four set gates
xrqa6 rqan rq_a vdd vss dunsar_inv m=2
xrqb1 rdy_b rqb1 vdd vss dunsar_delay
xrqb2 rqb1 rqb2 vdd vss dunsar_delay
xrqb3 rqb2 rqb2n vdd vss dunsar_inv
xrqb4 cal rqb2n rqbx vdd vss dunsar_nand2
xrqb5 rdy_b rqbx rqbn vdd vss dunsar_nand2
xrqb6 rqbn rq_b vdd vss dunsar_inv m=2

* ---- step latches (L6): s_k = set by NAND(g_k, rq) while decision k's window is open, held until
* clr (NAND set-reset pair, reset by clrn low).
xs1s g1 rq_a s1n vdd vss dunsar_nand2
xs1q s1n s1b s1 vdd vss dunsar_nand2
xs1r s1 clrn s1b vdd vss dunsar_nand2
xs2s g2 rq_b s2n vdd vss dunsar_nand2
xs2q s2n s2b s2 vdd vss dunsar_nand2
xs2r s2 clrn s2b vdd vss dunsar_nand2
xs3s g3 rq_a s3n vdd vss dunsar_nand2
xs3q s3n s3b s3 vdd vss dunsar_nand2
xs3r s3 clrn s3b vdd vss dunsar_nand2
xs4s g4 rq_b s4n vdd vss dunsar_nand2
xs4q s4n s4b s4 vdd vss dunsar_nand2
xs4r s4 clrn s4b vdd vss dunsar_nand2
xs5s g5 rq_a s5n vdd vss dunsar_nand2
xs5q s5n s5b s5 vdd vss dunsar_nand2
xs5r s5 clrn s5b vdd vss dunsar_nand2
xs6s g6 rq_b s6n vdd vss dunsar_nand2
xs6q s6n s6b s6 vdd vss dunsar_nand2
xs6r s6 clrn s6b vdd vss dunsar_nand2
xs7s g7 rq_a s7n vdd vss dunsar_nand2
xs7q s7n s7b s7 vdd vss dunsar_nand2
xs7r s7 clrn s7b vdd vss dunsar_nand2
xs8s g8 rq_b s8n vdd vss dunsar_nand2
xs8q s8n s8b s8 vdd vss dunsar_nand2
xs8r s8 clrn s8b vdd vss dunsar_nand2

* ---- fire delays (R6), from the step latches: 4 units after decisions 1 and 2 (the 60- and
* 32-unit steps settle), 2 units after decisions 3 to 8
xd1a s1  d1a vdd vss dunsar_delay
xd1b d1a d1b vdd vss dunsar_delay
xd1c d1b d1c vdd vss dunsar_delay
xd1d d1c g2  vdd vss dunsar_delay
xd2a s2  d2a vdd vss dunsar_delay
xd2b d2a d2b vdd vss dunsar_delay
xd2c d2b d2c vdd vss dunsar_delay
xd2d d2c g3  vdd vss dunsar_delay
xd3a s3  d3a vdd vss dunsar_delay
xd3b d3a g4  vdd vss dunsar_delay
xd4a s4  d4a vdd vss dunsar_delay
xd4b d4a g5  vdd vss dunsar_delay
xd5a s5  d5a vdd vss dunsar_delay
xd5b d5a g6  vdd vss dunsar_delay
xd6a s6  d6a vdd vss dunsar_delay
xd6b d6a g7  vdd vss dunsar_delay
xd7a s7  d7a vdd vss dunsar_delay
xd7b d7a g8  vdd vss dunsar_delay
xd8a s8  d8a vdd vss dunsar_delay
xd8b d8a g9  vdd vss dunsar_delay

* ---- fire windows: decision k's comparator clock is high from g_k until bit k is valid (or clr)
xw1 g1 wt1 w1n vdd vss dunsar_nand2
xw2 g2 wt2 w2n vdd vss dunsar_nand2
xw3 g3 wt3 w3n vdd vss dunsar_nand2
xw4 g4 wt4 w4n vdd vss dunsar_nand2
xw5 g5 wt5 w5n vdd vss dunsar_nand2
xw6 g6 wt6 w6n vdd vss dunsar_nand2
xw7 g7 wt7 w7n vdd vss dunsar_nand2
xw8 g8 wt8 w8n vdd vss dunsar_nand2
xw9 g9 wt9 w9n vdd vss dunsar_nand2

* ---- comparator clocks: clk_a = w1 + w3 + w5 + w7 + w9, clk_b = w2 + w4 + w6 + w8
* (the windows never overlap); the last gate of each drives a comparator's clock, about 20 fF: m=4
xa1 w1n w3n ea1 vdd vss dunsar_nand2
xa2 w5n w7n ea2 vdd vss dunsar_nand2
xa3 ea1 ea2 fa  vdd vss dunsar_nor2 m=2
xa4 fa  w9n clk_a vdd vss dunsar_nand2 m=4
xb1g w2n w4n eb1 vdd vss dunsar_nand2
xb2g w6n w8n eb2 vdd vss dunsar_nand2
xb3g eb1 eb2 fb  vdd vss dunsar_nor2 m=2
xb4g fb clk_b vdd vss dunsar_inv m=4

* ---- output register: d and done on the rising clk, before clr (R7)
xr8 q1 clk d[8] vdd vss dunsar_dff
xr7 q2 clk d[7] vdd vss dunsar_dff
xr6 q3 clk d[6] vdd vss dunsar_dff
xr5 q4 clk d[5] vdd vss dunsar_dff
xr4 q5 clk d[4] vdd vss dunsar_dff
xr3 q6 clk d[3] vdd vss dunsar_dff
xr2 q7 clk d[2] vdd vss dunsar_dff
xr1 q8 clk d[1] vdd vss dunsar_dff
xr0 q9 clk d[0] vdd vss dunsar_dff
* done: decision 9 out of cal, decision 5 in cal; two gates behind d[0], so a captured done
* never comes with an undecided d[0]
xdn9 done9 calb dn9 vdd vss dunsar_nand2
xdn5 v5 cal dn5 vdd vss dunsar_nand2
xdn  dn9 dn5 donein vdd vss dunsar_nand2
xrd donein clk done vdd vss dunsar_dff
.ends dunsar_sar
