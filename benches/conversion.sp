* conversion: 32 conversions of a full-scale near-Nyquist tone (M = 15, N = 32) through the channel.
* Prints (through benches/conversion_post.py) t_conv_ns, the slowest of the 32 from the sampling edge
* to the ninth decision; power_mw from vdd and vref together; done_count, the conversions the output
* register took with done; code_errors, the codes more than 0.75 LSB from the fitted line of code on
* held input (design review L4); full_scale_vpp, the channel's differential full scale from that
* line; and the plates' common mode at the fires. t_conv_ns and power_mw are printed only when all 32
* are done and none is wrong.
* Run by benches/conversion.py (a command bench), which puts the period first: tperiod = 50n is
* 20 MS/s, and a row's at = {tperiod = "40n"} (25 MS/s, the 12.5 ns track kept) reaches it as
* SIGNOFF_TPERIOD. A `.param tperiod` in this deck would override the one signoff writes before it
* (ngspice takes the last definition), so the deck has none (design notes, channel benches).
* One transient a run (design review L8): the averages are taken in the control block after `run`;
* a .meas dot line would make ngspice in batch mode run the transient a second time.
.param ttrack=12.5n
.param mtone=15
.param ntone=32
.param calv=0
* four warm-up periods: the bootstrap switches' charge pumps reach their level in about three
.param nwarm=4
.param tstop={(nwarm+ntone)*tperiod + ttrack + 1n}
* the power window (the recorded conversions), handed to the control block
.csparam tpw0={nwarm*tperiod}
.csparam tpw1={(nwarm+ntone)*tperiod}
* the channel fixture (benches/channel_fixture.sp) is inserted here by benches/conversion.py
.include benches/channel_fixture.sp

* step limit 100 ps: with 300 ps the truncation control let a latch regenerate in three or four
* steps and a decision follow the step, not the residue (design notes); KLU solves the matrix.
* bypass: a device whose terminal voltages moved less than the tolerances keeps its last evaluation;
* at ss_cold the same 32 codes and conversion time within 16 ps, 18 % faster (design notes)
.option klu bypass=1
.tran 50p {tstop} 0 100p
.control
set num_threads=1
save v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xsar.done9) v(done)
+ v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd) i(vref)
run
meas tran ivdd avg i(vdd) from=$&tpw0 to=$&tpw1
meas tran ivref avg i(vref) from=$&tpw0 to=$&tpw1
echo ivdd = $&ivdd
echo ivref = $&ivref
linearize v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xsar.done9) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata conversion_waves.txt v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xsar.done9) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
