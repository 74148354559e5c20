* Channel fixture, included by the channel benches (conversion, tone, calshort).
* The deck sets: tperiod, ttrack (12.5 ns), mtone and ntone (a coherent tone of mtone cycles in ntone
* samples), calv (0 or vdd); phase (degrees, default 20) places the tone. The trims stand at the fixed
* code 32 (100000) on both comparators. The comparator pair is a leaf cell that signoff supplies (its
* layout's extraction, capacitance only); the SAR and channel levels are included here.
.include spice/dunsar_sar.spice
.include spice/dunsar_channel.spice
.param fin={mtone/(ntone*tperiod)}
.param phase=20
vdd vdd 0 {vdd}
vref vref 0 {vref}
* bench clock: high for the 12.5 ns track at the start of each period; its falling edge samples.
* It starts high, so the operating point holds the SAR cleared (the register has no reset).
vclk clk 0 pulse({vdd} 0 {ttrack-50p} 50p 50p {tperiod-ttrack-50p} {tperiod})
* 1.2 Vpp differential full-scale tone from a 50 ohm source per side, common mode vcm
vsp srcp 0 sin({vcm} 0.3 {fin} 0 0 {phase})
vsn srcn 0 sin({vcm} -0.3 {fin} 0 0 {phase})
rsp srcp vinp 50
rsn srcn vinn 50
vcal cal 0 {calv}
* the calibration search's half-step unit while in cal
vbiasn biasn 0 {calv}
vbiasp biasp 0 0
vta5 ta5 0 {vdd}
vta4 ta4 0 0
vta3 ta3 0 0
vta2 ta2 0 0
vta1 ta1 0 0
vta0 ta0 0 0
vtb5 tb5 0 {vdd}
vtb4 tb4 0 0
vtb3 tb3 0 0
vtb2 tb2 0 0
vtb1 tb1 0 0
vtb0 tb0 0 0
xdut vinp vinn clk cal biasn biasp ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 done vref vdd 0 dunsar_channel
