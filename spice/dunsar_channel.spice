* dunsar_channel: the whole Dunsar channel (architecture, section Blocks and ports).
* sampler -> CDAC top plates -> comparator pair -> asynchronous SAR; `short`, a bootstrapped NMOS
* between the top plates, closes in cal from the sampling edge to the rising clk (design review R2).
* biasn and biasp switch both comparators' half-step units (trip point half a step lower, higher);
* dunsar_digital drives them: biasn through the calibration search, biasp in its last decision.
* Needs (included by the deck): spice/dunsar_comppair.spice, spice/dunsar_sar.spice; the leaf cells
* come from signoff.
.subckt dunsar_channel vinp vinn clk cal biasn biasp
+ trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0]
+ trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]
+ d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] done vref vdd vss
* clock buffer: the bench clock drives one inverter; the channel's clock load (two bootstrap
* switches and the SAR's clock inputs) is carried by four inverters in parallel from vdd, so the
* clock's power is counted in the supply
xck1 clk clk_n vdd vss dunsar_inv
xck2 clk_n clk_i vdd vss dunsar_inv m=4
xs vinp vinn topp topn clk_i vdd vss dunsar_sampler
xdac topp topn bp[7] bp[6] bp[5] bp[4] bp[3] bp[2] bp[1] bp[0]
+ bn[7] bn[6] bn[5] bn[4] bn[3] bn[2] bn[1] bn[0] vref vdd vss dunsar_cdac
xpair topp topn clk_a clk_b biasn biasp biasn biasp
+ trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0]
+ trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]
+ a_p a_n b_p b_n rdy_a rdy_b vdd vss dunsar_comppair
xsar clk_i cal rdy_a rdy_b a_p a_n b_p b_n clk_a clk_b
+ bp[7] bp[6] bp[5] bp[4] bp[3] bp[2] bp[1] bp[0]
+ bn[7] bn[6] bn[5] bn[4] bn[3] bn[2] bn[1] bn[0] short
+ d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] done vdd vss dunsar_sar
xshort topp topn short vdd vss dunsar_bootsw
* top-plate routes, estimated
* The routes from the CDAC array to the pair (40 um), the sampler (25 um) and the short (15 um), met4
* 0.5 um wide, give about 6 fF a plate (design notes, CDAC top-plate wiring); the array's own wiring
* is in dunsar_cdac and the pair's in its extraction.
cwrp topp vss 6f
cwrn topn vss 6f
.ends dunsar_channel
