* fit_loop: both integrators clocked in their own loop, for the model's fits (tools/model_bench.py).
* integ1 feeding integ2, Cg from integ2's output back into integ1, closed through the quantizer (strongarm, srlatch)
* and dacsel as in the modulator, with its wire loads, its bias cell and clkgen from a clock source; supply and
* references as in mod_drive.inc, ramped faster. The input takes a new level each clock (fit_u.inc, written by the
* model bench beside this deck: a fixed pseudo-random sequence within +/-0.6 of full scale, set in the middle of the
* phase 2 before the clock that samples it, 200 ps edges, 100 ohm each side). wrdata writes the differential states
* and the latch output; the fit reads clock k's states at the end of its phase 1 (40 + 40k + 19.3 ns, 19.3 ns after
* clk rises, as mod reads them) and its decision in its phase 2 (40 + 40k + 30 ns), k = 1..64.
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice
.include fit_u.inc

* ---- supply, references (5 ohm buffers, 100 pF decoupling) ----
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
rip vips vinp 100
rin vins vinn 100

* ---- clocks and reset through clkgen, as in the modulator (mod_drive.inc): the phases, their widths and the gated
* StrongARM clock are clkgen's own at this corner, with the same cells on them. clk: 25 MHz, 100 ps edges, 50 ohm;
* clock k (k >= 1) starts at 40 + 40k ns. rst: high with the supply, released at 70 ns (clk low), 200 ps edge, 50 ohm;
* the integrators leave reset at the end of clock 1's p1, and the StrongARM is clocked from clock 2 ----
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

.save v(q) v(x1p) v(x1n) v(x2p) v(x2n) v(vinp) v(vinn)
* Tolerances and solver as in mod, whose transistor run the model is held to: at the configuration's reltol of 1e-4,
* clkgen's logic edges took the first 13 clocks 207 s at ss_cold, against 55 s here. ngspice's own sparse solver, not
* KLU (KLU stopped some whole-modulator runs at clock edges).
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.options trtol=10
.control
tran 0.5n 2662n 0 1n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let ud = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata fit_loop.txt x1 x2 v(q) ud
echo "fit_loop_done = 1"
.endc
.end
