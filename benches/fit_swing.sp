* fit_swing: the output swing of both integrators in overload, for the model's clip levels (tools/model_bench.py).
* integ1 feeding integ2 (Cg back into integ1), loaded as in the modulator (the quantizer on x2, clkgen on the clocks,
* the wire loads), with the decision forced from a source through dacsel. Each half drives both states to one side
* fast (u = +1.2 of full scale with v = -1), then holds them there as the modulator does in overload (u = +1.2 with
* v = +1: x1 creeps by about +0.04 a clock and x2 by 0.5 x1 - 0.25), where they flatten; then the same downwards:
*   clocks 1-3 u = +1.2, v = -1      clocks 4-9 u = +1.2, v = +1 (held high; clip read at clocks 7-9)
*   clocks 10-19 u = -1.2, v = +1    clocks 20-25 u = -1.2, v = -1 (held low; clip read at clocks 23-25)
* Supply, references, bias cell and clocks as in fit_loop. wrdata writes the differential states; each clip level is
* the mean of the last three phase-1 ends of its hold.
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice

* supply and references ramped together from 0 in 10 ns, as mod_drive.inc ramps them (with the bias cell on the
* references, a supply ramped under references already up stopped at 5.3 ns at ss_cold: timestep too small on vdd)
vsup vdd 0 pwl(0 0 10n {vdd})
vrp vrps 0 pwl(0 0 10n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 10n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
* VCM and both OTAs' bias from the bias cell, fed as in the modulator (mod_drive.inc): its VCM divider draws about
* 60 uA through the references' 5 ohm, which narrows VREFP - VREFN by about 0.1 %, the DAC step with it
iiref 0 iref dc 10u
riref iref 0 10meg
xbias vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* input: +1.2 of full scale (0.96 / 0.24 V) for clocks 1-9, -1.2 from the middle of clock 9's phase 2; 100 ohm a side
vip vips 0 pwl(0 0.96 430n 0.96 430.2n 0.24)
rip vips vinp 100
vin vins 0 pwl(0 0.24 430n 0.24 430.2n 0.96)
rin vins vinn 100
* decision: q = 0 (v = -1) through clock 3, 1 from the middle of clock 4's phase 1 (before p2d uses it), 0 again from
* the middle of clock 20's phase 1; 200 ps edges, 50 ohm
vq qs 0 pwl(0 0 210n 0 210.2n {vdd} 850n {vdd} 850.2n 0)
rq qs q 50

* clocks and reset through clkgen, as in fit_loop and the modulator: clock k (k >= 1) starts at 40 + 40k ns
vclk clks 0 pulse(0 {vdd} 80n 100p 100p 19.9n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 10n {vdd} 70n {vdd} 70.2n 0)
rrst rsts rst 50
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib2 integ2
xdac vdd 0 q p2d rstob dp dpb dn dnb dacsel
* x2 loaded by the quantizer itself, clocked as in the modulator; its decision (qx) is left to a decimator input
xq vdd 0 x2p x2n clkq rsto qx doutx quantizer
cdout doutx 0 10f
* the modulator's wire loads between the blocks (netlists/modulator.spice)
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
* Tolerances and solver as in fit_loop and mod (clkgen's logic edges are slow to simulate at reltol 1e-4).
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.options trtol=10
.control
tran 0.5n 1070n 0 1n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata fit_swing.txt x1 x2
echo "fit_swing_done = 1"
.endc
.end
