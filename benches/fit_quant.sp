* fit_quant: the quantizer's offset and hysteresis, for the model (tools/model_bench.py).
* The quantizer (strongarm, srlatch, buffer) loaded by dacsel, clocked through clkgen as in fit_loop (clock k from
* 40 + 40k ns; the StrongARM clock on p1 from clock 2, p2d for dacsel). clkgen's other phases carry no load here (the
* integrators' switches are not in this deck), so its edges come earlier than in the modulator (not measured). The
* differential input ramps from -1.5 mV at 120 ns to +1.5 mV at 1320 ns and back to -1.5 mV at 2520 ns (0.1 mV a
* clock), 0.6 V common mode, 50 ohm a side. wrdata writes the input and q; the fit reads each decision in phase 2
* against the input at the StrongARM clock's edge before it.
* Rising and falling switching points: offset = minus their mean, hysteresis = their difference.
.include ../netlists/quantizer.spice

vsup vdds 0 pwl(0 0 10n {vdd})
rsup vdds vdd 0.5
vinp inps 0 pwl(0 0.59925 120n 0.59925 1320n 0.60075 2520n 0.59925)
vinn inns 0 pwl(0 0.60075 120n 0.60075 1320n 0.59925 2520n 0.60075)
rinp inps inp 50
rinn inns inn 50

* clocks and reset through clkgen, as in fit_loop and the modulator: clock k (k >= 1) starts at 40 + 40k ns, the
* StrongARM clocked from clock 2 (held low through the first p1 after reset), p2d to dacsel
vclk clks 0 pulse(0 {vdd} 80n 100p 100p 19.9n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 10n {vdd} 70n {vdd} 70.2n 0)
rrst rsts rst 50
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen

xq vdd 0 inp inn clkq rsto q dout quantizer
xds vdd 0 q p2d rstob dp dpb dn dnb dacsel
* dacsel's loads, as in quant: both integrators' reference-switch gates plus wire; dout: a decimator input
xl11 dp 0 cparasitic C=40f
xl12 dn 0 cparasitic C=40f
xl13 dpb 0 cparasitic C=60f
xl14 dnb 0 cparasitic C=60f
xl15 dout 0 cparasitic C=10f

.save v(inp) v(inn) v(q)
* The configuration's reltol of 1e-4, not mod's 1e-3: at 1e-3 the comparator decided -0.1 mV as +1 after deciding
* -0.001 mV as -1 (tt), a numerical error at the ramp's 0.1 mV resolution. ngspice's own sparse solver, as in mod
* (KLU stopped some whole-modulator runs at clock edges).
.control
tran 0.5n 2542n 0 1n
let vd = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata fit_quant.txt vd v(q)
echo "fit_quant_done = 1"
.endc
.end
