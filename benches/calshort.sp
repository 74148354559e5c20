* calshort: the channel in cal with a full-scale tone applied
* Run by benches/calshort.py, which sets both trims to the codes the calibration search ends on and
* clocks the record at two rates: nwarm + nconv periods of 50 ns (20 MS/s), then nconv of 40 ns
* (25 MS/s, the 12.5 ns track kept).
* reltol 1e-4, as the sampler bench: the plates' difference is tens of microvolts on nodes near
* 0.9 V. At tt it reads 9.28 uV, against 10.67 uV with reltol 1e-5 in twice the time (design notes).
.param ttrack=12.5n
.param mtone=17
.param ntone=32
.param calv={vdd}
* three warm-up periods: the bootstrap switches' charge pumps reach their level in about three
.param nwarm=3
.param nconv=3
.param tperiod=50n
.param tstop={(nwarm+nconv)*tperiod + nconv*40n + ttrack + 6n}
.option reltol=1e-4 klu
* the channel fixture (benches/channel_fixture.sp) is inserted here by benches/calshort.py
.include benches/channel_fixture.sp
* a 10.6 MHz tone placed so that the conversions measured at both rates hold samples of each sign
* within 0.13 V of full scale (0.569, -0.595, 0.598 V at 20 MS/s; -0.579, 0.588, -0.468 V at 25 MS/s)
.param phase=170

* step limit 100 ps, as the other channel benches; ff_hot gave 8.412 uV against 8.414 uV with 20 ps
.tran 20p {tstop} 0 100p
.control
set num_threads=1
save v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xsar.donein) v(done)
run
linearize v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xsar.donein) v(done)
wrdata calshort_waves.txt v(clk) v(xdut.topp) v(xdut.topn) v(xdut.clk_a) v(xdut.clk_b) v(xdut.xsar.donein) v(done)
.endc
.end
