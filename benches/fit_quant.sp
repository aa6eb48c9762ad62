* fit_quant: the quantizer's offset and hysteresis, for the model (tools/model_bench.py).
* The quantizer (strongarm, srlatch, buffer) loaded by dacsel, clocked as in fit_loop (clock k from 40 + 40k ns; the
* StrongARM clock on p1 from clock 2, p2d for dacsel). The differential input ramps from -1.5 mV at 120 ns to +1.5 mV
* at 1320 ns and back to -1.5 mV at 2520 ns (0.1 mV a clock), 0.6 V common mode, 50 ohm a side. wrdata writes the
* input and q; the fit reads each decision in phase 2 against the input at the StrongARM clock's edge before it.
* Rising and falling switching points: offset = minus their mean, hysteresis = their difference.
.include ../netlists/quantizer.spice

vsup vdds 0 pwl(0 0 10n {vdd})
rsup vdds vdd 0.5
vinp inps 0 pwl(0 0.59925 120n 0.59925 1320n 0.60075 2520n 0.59925)
vinn inns 0 pwl(0 0.60075 120n 0.60075 1320n 0.59925 2520n 0.60075)
rinp inps inp 50
rinn inns inn 50

* StrongARM clock (p1 timing from clock 2), p2d for dacsel, reset released at 70 ns: 150 ps edges through 50 ohm
vclkq clkqs 0 pulse(0 {vdd} 120.425n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
vp2d p2ds 0 pulse(0 {vdd} 60.725n 0.15n 0.15n 18.85n 40n)
rp2d p2ds p2d 50
vrst rsts 0 pwl(0 0 10n {vdd} 69.925n {vdd} 70.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 69.925n 0 70.075n {vdd})
rrstb rstbs rstb 50

xq vdd 0 inp inn clkq rst q dout quantizer
xds vdd 0 q p2d rstb dp dpb dn dnb dacsel
* dacsel's loads, as in quant: both integrators' reference-switch gates plus wire; dout: a decimator input
xl11 dp 0 cparasitic C=40f
xl12 dn 0 cparasitic C=40f
xl13 dpb 0 cparasitic C=60f
xl14 dnb 0 cparasitic C=60f
xl15 dout 0 cparasitic C=10f

.save v(inp) v(inn) v(q)
* ngspice's own sparse solver, as in mod (KLU stopped some whole-modulator runs at clock edges)
.control
tran 0.5n 2542n 0 1n
let vd = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata fit_quant.txt vd v(q)
echo "fit_quant_done = 1"
.endc
.end
