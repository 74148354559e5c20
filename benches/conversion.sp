* conversion: 32 conversions of a full-scale near-Nyquist tone (M = 15, N = 32) through the channel.
* Prints (through benches/conversion_post.py) t_conv_ns, the slowest of the 32 from the sampling edge
* to the ninth decision; power_mw from vdd and vref together; done_count, the conversions the output
* register took with done; code_errors, the codes more than 1 LSB from an ideal quantizer of the held
* input. t_conv_ns and power_mw are printed only when all 32 are done and none is wrong.
* tperiod = 50n is 20 MS/s; the row conversion_time_25 sets 40n (25 MS/s), the 12.5 ns track kept.
.param tperiod=50n
.param ttrack=12.5n
.param mtone=15
.param ntone=32
.param calv=0
* four warm-up periods: the bootstrap switches' charge pumps reach their level in about three
.param nwarm=4
.param tstop={(nwarm+ntone)*tperiod + ttrack + 1n}
.include benches/channel_fixture.sp

* step limit 100 ps: with 300 ps the truncation control let a latch regenerate in three or four
* steps and a decision follow the step, not the residue (design notes); KLU solves the matrix
.option klu
.tran 50p {tstop} 0 100p
.meas tran ivdd avg i(vdd) from={nwarm*tperiod} to={(nwarm+ntone)*tperiod}
.meas tran ivref avg i(vref) from={nwarm*tperiod} to={(nwarm+ntone)*tperiod}
.control
set num_threads=1
save v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.xsar.done9) v(done)
+ v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vdd) i(vref)
run
linearize v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.xsar.done9) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata conversion_waves.txt v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.xsar.done9) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
