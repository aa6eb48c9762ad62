* modulator: reudsm top level
* The leaf cells (bias, clkgen, ota1, ota2, bootsw, strongarm, srlatch, dacsel) are netlisted from cells/*.sch.
.include integ1.spice
.include integ2.spice
.include quantizer.spice

.subckt modulator vdd vss clk rst vinp vinn vrefp vrefn iref dout
* bias: 20 uA to ota1, 10 uA to ota2, vcm = 0.6 V from the references
xbias vdd vss iref vrefp vrefn vcm ib1 ib2 bias
* two-phase clocks, the gated StrongARM clock, buffered reset
xclk vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db clkq rsto rstob clkgen
* x1 = x1p - x1n: first integrator (input, DAC and resonator branch Cg from x2)
xi1 vdd vss vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib1 integ1
* x2 = x2p - x2n: second integrator (x1 and DAC branches)
xi2 vdd vss x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rsto rstob ib2 integ2
* v[n] = sign(x2) at p1 rising; q held through phase 2; dout buffered
xq vdd vss x2p x2n clkq rsto q dout quantizer
* DAC controls from q alone: dp = p2d.q, dn = p2d.not q; both low during reset
xdac vdd vss q p2d rstob dp dpb dn dnb dacsel
* Estimated wire loads between the blocks (about 100-200 um of Metal2 at ~0.1 fF/um each)
xcw1 x1p vss cparasitic C=15f
xcw2 x1n vss cparasitic C=15f
xcw3 x2p vss cparasitic C=15f
xcw4 x2n vss cparasitic C=15f
xcw5 dp vss cparasitic C=20f
xcw6 dpb vss cparasitic C=20f
xcw7 dn vss cparasitic C=20f
xcw8 dnb vss cparasitic C=20f
xcw9 vcm vss cparasitic C=20f
.ends modulator
