* quant: quantizer and clock timing

.include ../netlists/quantizer.spice

* Ramp the supply from 0 in 50 ns: a real power-up for the clocked logic
vsup vdd 0 pwl(0 0 50n {vdd})
vgnd vss 0 0

* Clock at 25 MHz: 150 ps edges, 100 ohm, rising at 100 + 40k ns
vclk clks 0 pulse(0 {vdd} 100n 150p 150p 19.85n 40n)
rclk clks clk 100
* Hold reset until 130 ns (phase 2); the first p1 after it (140 ns) is held off clkq
vrst rsts 0 pwl(0 0 50n {vdd} 130n {vdd} 130.15n 0)
rrst rsts rst 100

* Drive -1, +1, -1, +1, -1, +1 mV from 50 ohm a side, set mid phase 2 (170 + 40k ns), then 0 V from 410 ns
* (the preset q = 1 makes the first -1 mV a change)
vinp inps 0 pwl(0 0.6 170n 0.6 170.2n 0.5995 210n 0.5995 210.2n 0.6005 250n 0.6005 250.2n 0.5995 290n 0.5995 290.2n 0.6005
+ 330n 0.6005 330.2n 0.5995 370n 0.5995 370.2n 0.6005 410n 0.6005 410.2n 0.6)
vinn inns 0 pwl(0 0.6 170n 0.6 170.2n 0.6005 210n 0.6005 210.2n 0.5995 250n 0.5995 250.2n 0.6005 290n 0.6005 290.2n 0.5995
+ 330n 0.5995 330.2n 0.6005 370n 0.6005 370.2n 0.5995 410n 0.5995 410.2n 0.6)
rinp inps inp 50
rinn inns inn 50

* Clock generator, quantizer and dacsel
xck vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen
xq vdd vss inp inn clkq rst q dout quantizer
xds vdd vss q p2d rstob dp dpb dn dnb dacsel

* Load the clocks as the integrators do: p1, p2 and complements ~16 NMOS gates of 2-4 um plus wire;
* late phases and complements the transmission gates and the four bootsw clock inputs
xl1 p1 vss cparasitic C=100f
xl2 p1b vss cparasitic C=100f
xl3 p2 vss cparasitic C=100f
xl4 p2b vss cparasitic C=100f
xl5 p1d vss cparasitic C=175f
xl6 p1db vss cparasitic C=175f
xl7 p2d vss cparasitic C=175f
xl8 p2db vss cparasitic C=175f
* and rsto, rstob the reset transmission gates of both integrators (72/1 a polarity, about 285 fF) plus wire
xl9 rsto vss cparasitic C=300f
xl10 rstob vss cparasitic C=300f
* Load dacsel with both integrators' reference-switch gates and wire: NMOS (dp, dn), PMOS (dpb, dnb)
xl11 dp vss cparasitic C=40f
xl12 dn vss cparasitic C=40f
xl13 dpb vss cparasitic C=60f
xl14 dnb vss cparasitic C=60f
* Load dout with a decimator input and wire
xl15 dout vss cparasitic C=10f

* Run to 482 ns
.tran 100p 482n 0 0.5n
.save v(p1) v(p1d) v(p2) v(p2d) v(clkq) v(q) v(xq.qb) v(dout)

* Read the resolve time: p1 rising to dout crossing (50 %), each 1 mV decision
.meas tran t1 trig v(p1) val={vdd/2} rise=1 td=178n targ v(dout) val={vdd/2} cross=1 td=178n
.meas tran t2 trig v(p1) val={vdd/2} rise=1 td=218n targ v(dout) val={vdd/2} cross=1 td=218n
.meas tran t3 trig v(p1) val={vdd/2} rise=1 td=258n targ v(dout) val={vdd/2} cross=1 td=258n
.meas tran t4 trig v(p1) val={vdd/2} rise=1 td=298n targ v(dout) val={vdd/2} cross=1 td=298n
.meas tran t5 trig v(p1) val={vdd/2} rise=1 td=338n targ v(dout) val={vdd/2} cross=1 td=338n
.meas tran t6 trig v(p1) val={vdd/2} rise=1 td=378n targ v(dout) val={vdd/2} cross=1 td=378n
.meas tran resolve_ns param='1e9*max(max(max(t1,t2),max(t3,t4)),max(t5,t6))'
* Read the tie at 0 V: q and qb complementary at the end of each phase 1 (clk falls at 440 and 480 ns)
.meas tran qa find v(q) at=439n
.meas tran qba find v(xq.qb) at=439n
.meas tran qc find v(q) at=479n
.meas tran qbc find v(xq.qb) at=479n
.meas tran tie_ok param='(abs(qa-qba) > 0.8*vdd) && (abs(qc-qbc) > 0.8*vdd) ? 1 : 0'
* Read the non-overlap (p2d fall to p1 rise, p1d fall to p2 rise) and the late phase (p1 to p1d)
.meas tran g1 trig v(p2d) val={vdd/2} fall=1 td=295n targ v(p1) val={vdd/2} rise=1 td=295n
.meas tran g2 trig v(p1d) val={vdd/2} fall=1 td=315n targ v(p2) val={vdd/2} rise=1 td=315n
.meas tran nonov_ns param='1e9*min(g1,g2)'
.meas tran l1 trig v(p1) val={vdd/2} rise=1 td=295n targ v(p1d) val={vdd/2} rise=1 td=295n
.meas tran l2 trig v(p1) val={vdd/2} fall=1 td=315n targ v(p1d) val={vdd/2} fall=1 td=315n
.meas tran late_ns param='1e9*min(l1,l2)'
* Read the phase widths, 50 % to 50 % (phase 2 is the integrators' settling window)
.meas tran w2 trig v(p2) val={vdd/2} rise=1 td=315n targ v(p2) val={vdd/2} fall=1 td=315n
.meas tran p2w_ns param='1e9*w2'
.meas tran w1 trig v(p1) val={vdd/2} rise=1 td=295n targ v(p1) val={vdd/2} fall=1 td=295n
.meas tran p1w_ns param='1e9*w1'
* Read clkq after reset (design review, R4): low through the first p1 after release (140-160 ns), then as p1
.meas tran cqa find v(clkq) at=150n
.meas tran cqb find v(clkq) at=190n
.meas tran held_ok param='(cqa < 0.1*vdd) && (cqb > 0.9*vdd) ? 1 : 0'
.end
