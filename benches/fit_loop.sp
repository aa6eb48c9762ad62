* fit_loop: both integrators clocked in their own loop
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice
.include fit_u.inc

* Supply and references ramped together from 0 in 10 ns; reference buffers of 5 ohm with 100 pF
* (a supply ramped under references already up stopped at 5.3 ns at ss_cold: timestep too small on vdd)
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
* Input: a new level each clock (fit_u.inc, written by the model bench), 100 ohm a side
rip vips vinp 100
rin vins vinn 100

* Clock and reset through clkgen: clock k from 40 + 40k ns, 100 ps edges, 50 ohm; reset released at 70 ns
vclk clks 0 pulse(0 {vdd} 80n 100p 100p 19.9n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 10n {vdd} 70n {vdd} 70.2n 0)
rrst rsts rst 50
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib2 integ2
xq vdd 0 x2p x2n clkq rsto q dout quantizer
xdac vdd 0 q p2d rstob dp dpb dn dnb dacsel
cdout dout 0 10f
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

.save v(q) v(x1p) v(x1n) v(x2p) v(x2n) v(vinp) v(vinn)
* Tolerances and solver as in mod, whose transistor run the model is held to
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.options trtol=10
.control
* Run 41 clocks; write both states, the input and the latch output
tran 0.5n 1702n 0 1n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let ud = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata fit_loop.txt x1 x2 v(q) ud
echo "fit_loop_done = 1"
.endc
.end
