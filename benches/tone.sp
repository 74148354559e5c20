* tone: 128 conversions of a coherent near-Nyquist full-scale tone (M = 63, N = 128) through the
* transistor channel at 20 MS/s, noise off; benches/tone_post.py prints sndr_tran_db from the codes.
.param tperiod=50n
.param ttrack=12.5n
.param mtone=63
.param ntone=128
.param calv=0
* four warm-up periods: the bootstrap switches' charge pumps reach their level in about three
.param nwarm=4
.param tstop={(nwarm+ntone)*tperiod + ttrack + 6n}
.include benches/channel_fixture.sp

* reltol 1e-4: the comparators' latches regenerate within a few steps; at the default 1e-3 the
* truncation control let a decision follow the step and not the residue (design notes)
.option reltol=1e-4
* step limit 300 ps: the edges set the step during a conversion; wrdata is linearized at 50 ps
.tran 50p {tstop} 0 300p
.control
set num_threads=1
save v(clk) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
linearize v(clk) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata tone_waves.txt v(clk) v(done) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
