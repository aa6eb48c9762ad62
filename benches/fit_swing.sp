* fit_swing: both integrators driven into their output limits
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice

* Supply and references ramped together from 0 in 10 ns; reference buffers of 5 ohm with 100 pF
vsup vdd 0 pwl(0 0 10n {vdd})
vrp vrps 0 pwl(0 0 10n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 10n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
* VCM and the OTAs' bias from the bias cell, fed as in the modulator
iiref 0 iref dc 10u
riref iref 0 10meg
xbias vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* Input: +1.2 of full scale for clocks 1-9, then -1.2; 100 ohm a side
vip vips 0 pwl(0 0.96 430n 0.96 430.2n 0.24)
rip vips vinp 100
vin vins 0 pwl(0 0.24 430n 0.24 430.2n 0.96)
rin vins vinn 100
* Decision forced: v = -1 through clock 3, +1 from clock 4, -1 from clock 20; 200 ps edges, 50 ohm
vq qs 0 pwl(0 0 210n 0 210.2n {vdd} 850n {vdd} 850.2n 0)
rq qs q 50

* Clock and reset through clkgen: clock k from 40 + 40k ns
vclk clks 0 pulse(0 {vdd} 80n 100p 100p 19.9n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 10n {vdd} 70n {vdd} 70.2n 0)
rrst rsts rst 50
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib2 integ2
xdac vdd 0 q p2d rstob dp dpb dn dnb dacsel
* Load x2 with the quantizer itself, its decision left to a decimator input
xq vdd 0 x2p x2n clkq rsto qx doutx quantizer
cdout doutx 0 10f
* The modulator's wire loads between the blocks
xcw1 x1p 0 cparasitic C=15f
xcw2 x1n 0 cparasitic C=15f
xcw3 x2p 0 cparasitic C=15f
xcw4 x2n 0 cparasitic C=15f
xcw5 dp 0 cparasitic C=20f
xcw6 dpb 0 cparasitic C=20f
xcw7 dn 0 cparasitic C=20f
xcw8 dnb 0 cparasitic C=20f
xcw9 vcm 0 cparasitic C=20f

.save v(x1p) v(x1n) v(x2p) v(x2n)
* Tolerances and solver as in fit_loop and mod
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.options trtol=10
.control
* Run 25 clocks; write both states
tran 0.5n 1070n 0 1n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata fit_swing.txt x1 x2
echo "fit_swing_done = 1"
.endc
.end
