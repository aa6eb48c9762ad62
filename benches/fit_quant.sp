* fit_quant: the quantizer's offset and hysteresis
.include ../netlists/quantizer.spice
* Input: one level a clock (fit_q.inc, written by the model bench), 0.6 V common mode, 50 ohm a side
.include fit_q.inc
rinp inps inp 50
rinn inns inn 50

* Supply
vsup vdds 0 pwl(0 0 10n {vdd})
rsup vdds vdd 0.5

* Clock and reset through clkgen: clock k from 40 + 40k ns, the StrongARM clocked from clock 2
vclk clks 0 pulse(0 {vdd} 80n 100p 100p 19.9n 40n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 10n {vdd} 70n {vdd} 70.2n 0)
rrst rsts rst 50
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen

* Quantizer loaded by dacsel; dacsel by both integrators' reference-switch gates and wire; dout by a decimator input
xq vdd 0 inp inn clkq rsto q dout quantizer
xds vdd 0 q p2d rstob dp dpb dn dnb dacsel
xl11 dp 0 cparasitic C=40f
xl12 dn 0 cparasitic C=40f
xl13 dpb 0 cparasitic C=60f
xl14 dnb 0 cparasitic C=60f
xl15 dout 0 cparasitic C=10f

.save v(inp) v(inn) v(q)
* The configuration's reltol of 1e-4 (at 1e-3 a 0.1 mV step was decided wrongly, a numerical error)
.control
tran 0.5n $&tstop 0 1n
let vd = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata fit_quant.txt vd v(q)
echo "fit_quant_done = 1"
.endc
.end
