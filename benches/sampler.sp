* Dunsar bench `sampler`: the sampler onto the CDAC (in reset, bp = bn = 0), a 1.2 Vpp differential
* tone at M = 31 cycles in N = 64 samples at 20 MS/s (fin = 31/64 x 20 MHz) from 50 ohm per side,
* vcm 0.9 V; clk 20 MHz, high 12.5 ns (track), falling edge samples. benches/sampler_post.py reads
* sampler_nodes.txt and prints thd_dbc (64 held samples, 3 ns after each falling clk, after 4
* periods) and stress_v (largest |Vgs|, |Vgd|, |Vds| of any sampler device over the run).
.param tperiod=50n ttrack=12.5n
.param fin={31/(64*tperiod)}
* run: 4 periods to settle, 64 recorded, the last held sample read 3 ns after its falling edge
.option num_threads=1 reltol=1e-4
* supply ramps up over two periods with the clock running, so the bootstrap and pump capacitors charge as at power-up
vdd vdd 0 pwl(0 0 100n {vdd})
vref vref 0 {vref}
* clock edges of 100 ps, as from the channel's clock buffer
vclk clk 0 pulse(0 {vdd} 0 100p 100p {ttrack-100p} {tperiod})
vsp srcp 0 sin({vcm} 0.3 {fin} 0 0 0)
vsn srcn 0 sin({vcm} -0.3 {fin} 0 0 0)
rsp srcp vinp 50
rsn srcn vinn 50
xdut vinp vinn topp topn clk vdd 0 dunsar_sampler
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vdd 0 dunsar_cdac
* the two comparators' inputs (about 20 fF each) on each top plate
cla topp 0 20f
clb topp 0 20f
cma topn 0 20f
cmb topn 0 20f
.control
set num_threads=1
save time v(vinp) v(vinn) v(topp) v(topn) v(clk) v(vdd)
+ v(xdut.xswp.enb) v(xdut.xswp.enr) v(xdut.xswp.enb2) v(xdut.xswp.q1) v(xdut.xswp.q2) v(xdut.xswp.xt)
+ v(xdut.xswp.yb) v(xdut.xswp.gt) v(xdut.xswp.pg) v(xdut.xswp.md)
+ v(xdut.xswn.enb) v(xdut.xswn.enr) v(xdut.xswn.enb2) v(xdut.xswn.q1) v(xdut.xswn.q2) v(xdut.xswn.xt)
+ v(xdut.xswn.yb) v(xdut.xswn.gt) v(xdut.xswn.pg) v(xdut.xswn.md)
tran 20p 3.42u 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sampler_nodes.txt v(vinp) v(vinn) v(topp) v(topn) v(clk) v(vdd)
+ v(xdut.xswp.enb) v(xdut.xswp.enr) v(xdut.xswp.enb2) v(xdut.xswp.q1) v(xdut.xswp.q2) v(xdut.xswp.xt)
+ v(xdut.xswp.yb) v(xdut.xswp.gt) v(xdut.xswp.pg) v(xdut.xswp.md)
+ v(xdut.xswn.enb) v(xdut.xswn.enr) v(xdut.xswn.enb2) v(xdut.xswn.q1) v(xdut.xswn.q2) v(xdut.xswn.xt)
+ v(xdut.xswn.yb) v(xdut.xswn.gt) v(xdut.xswn.pg) v(xdut.xswn.md)
.endc
.end
