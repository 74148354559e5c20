* calshort: the channel in cal (cal = 1) with a full-scale near-Nyquist tone applied. The bootstrapped
* short joins the top plates from the sampling edge; benches/calshort_post.py prints plate_diff_uv,
* the largest top-plate difference at a fire of either comparator (design review R2: below 50 uV).
* Tighter tolerances than the other benches: the figure is tens of microvolts on nodes near 0.9 V.
.param tperiod=50n
.param ttrack=12.5n
.param mtone=15
.param ntone=32
.param calv={vdd}
* three warm-up periods: the bootstrap switches' charge pumps reach their level in about three
.param nwarm=3
.param nconv=3
.param tstop={(nwarm+nconv)*tperiod + ttrack}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 klu
.include benches/channel_fixture.sp

* step limit 100 ps (as the other channel benches; the tolerances above set the step near the edges):
* ff_hot gave 8.412 uV against 8.414 uV with a 20 ps limit, in 20 instead of 24 CPU-minutes
.tran 20p {tstop} 0 100p
.control
set num_threads=1
save v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.short)
run
linearize v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.short)
wrdata calshort_waves.txt v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.short)
.endc
.end
