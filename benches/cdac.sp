* Dunsar bench `cdac`: each step of dunsar_cdac switched alone, both ways, under the sample's mismatch.
* Every unit half-cap is its own cap_mim_m3_1 instance, so a mismatch sample draws each unit.
* Reset: bottom plates in their reset state (bp = bn = 0: halves a at vref, halves b at vss), top plates
* held at vcm by ideal switches that open at tsw. Then, for each step k = 7..0 (decisions 1..8), bp[k]
* alone is raised for tstep and dropped (P-side half a vref -> vss, N-side half b vss -> vref: the
* difference topp - topn falls, as when the P side was higher), then bn[k] alone (the other halves: the
* difference rises). Each pulse returns the plates to reset, so every step starts from the same state.
* The control block echoes, for each pulse, 'CDACSTEP slot bit dir vd_before vd_mid vd_end' (vd =
* v(topp) - v(topn) 0.1 ns before the pulse, half-way through it and 0.05 ns before it ends);
* benches/cdac_post.py turns them into weights in LSB and the DNL of the redundant search, and prints
* w1 .. w8 and dnl_lsb. No .meas lines: one transient a run.
* tstep = 6 ns: at ss_cold the vref-side NMOS (nfet_01v8_lvt) settle slowly (tau about 0.5 ns) and the
* held halves are kicked by the top-plate step: 3 ns left the MSB step 0.2 LSB off its final value
* and the worst DNL of ten samples at 0.19 LSB, against 0.04 at tt with the same draws; 6 ns leaves
* about 0.02 LSB. The bench measures the static weights;
* settling within the conversion is the conversion bench's. Step cap 10 ps: with 20 ps the transient
* stopped on 'Timestep too small' at a bit-line edge at ss_cold.
.option num_threads=1
.param tsw=1n tstep=6n t0=2n
.param tslot={2*tstep}
.param tstop={t0 + 16*tslot}
.csparam tstep={tstep}
.csparam t0={t0}
.csparam tstop={tstop}
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
* reset switches: ideal, closed until tsw (no charge injection: the bench measures the capacitors)
vrst rst 0 pulse({vdd} 0 {tsw} 50p 50p 1 2)
srp topp cm rst 0 swreset
srn topn cm rst 0 swreset
.model swreset sw vt={vdd/2} vh=0 ron=100 roff=1e15
* bit lines: one pulse each, 50 ps edges as from a bit cell; slot 2(7-k) is bp[k], slot 2(7-k)+1 is bn[k]
vbp7 bp7 0 pulse(0 {vdd} {t0 + 0*tslot} 50p 50p {tstep - 50p} 1)
vbn7 bn7 0 pulse(0 {vdd} {t0 + 1*tslot} 50p 50p {tstep - 50p} 1)
vbp6 bp6 0 pulse(0 {vdd} {t0 + 2*tslot} 50p 50p {tstep - 50p} 1)
vbn6 bn6 0 pulse(0 {vdd} {t0 + 3*tslot} 50p 50p {tstep - 50p} 1)
vbp5 bp5 0 pulse(0 {vdd} {t0 + 4*tslot} 50p 50p {tstep - 50p} 1)
vbn5 bn5 0 pulse(0 {vdd} {t0 + 5*tslot} 50p 50p {tstep - 50p} 1)
vbp4 bp4 0 pulse(0 {vdd} {t0 + 6*tslot} 50p 50p {tstep - 50p} 1)
vbn4 bn4 0 pulse(0 {vdd} {t0 + 7*tslot} 50p 50p {tstep - 50p} 1)
vbp3 bp3 0 pulse(0 {vdd} {t0 + 8*tslot} 50p 50p {tstep - 50p} 1)
vbn3 bn3 0 pulse(0 {vdd} {t0 + 9*tslot} 50p 50p {tstep - 50p} 1)
vbp2 bp2 0 pulse(0 {vdd} {t0 + 10*tslot} 50p 50p {tstep - 50p} 1)
vbn2 bn2 0 pulse(0 {vdd} {t0 + 11*tslot} 50p 50p {tstep - 50p} 1)
vbp1 bp1 0 pulse(0 {vdd} {t0 + 12*tslot} 50p 50p {tstep - 50p} 1)
vbn1 bn1 0 pulse(0 {vdd} {t0 + 13*tslot} 50p 50p {tstep - 50p} 1)
vbp0 bp0 0 pulse(0 {vdd} {t0 + 14*tslot} 50p 50p {tstep - 50p} 1)
vbn0 bn0 0 pulse(0 {vdd} {t0 + 15*tslot} 50p 50p {tstep - 50p} 1)
xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 dunsar_cdac
* the two comparators' inputs (about 20 fF each) on each top plate, as in the sampler bench
cla topp 0 20f
clb topp 0 20f
cma topn 0 20f
cmb topn 0 20f
.control
set num_threads=1
save time v(topp) v(topn)
tran 10p $&tstop 0 10p
let vd = v(topp) - v(topn)
linearize vd
let n = 0
repeat 16
  let ton = t0 + n * 2 * tstep
  let ib = floor((ton - 0.1n) / 10p + 0.5)
  let im = floor((ton + tstep / 2) / 10p + 0.5)
  let ie = floor((ton + tstep - 0.05n) / 10p + 0.5)
  let bit = 7 - floor(n / 2)
  let dir = n - 2 * floor(n / 2)
  let vb = vd[ib]
  let vm = vd[im]
  let ve = vd[ie]
  echo CDACSTEP $&n $&bit $&dir $&vb $&vm $&ve
  let n = n + 1
end
.endc
.end
