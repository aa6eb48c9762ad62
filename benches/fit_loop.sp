* fit_loop: both integrators clocked in their own loop, for the model's fits (tools/model_bench.py).
* integ1 feeding integ2, Cg from integ2's output back into integ1, closed through the quantizer (strongarm, srlatch)
* and dacsel as in the modulator; supply, references, VCM, bias and clocks as in cm. The input takes a new level
* each clock (fit_u.inc, written by the model bench beside this deck: a fixed pseudo-random sequence within +/-0.6
* of full scale, set in the middle of the phase 2 before the clock that samples it, 200 ps edges, 100 ohm each side).
* wrdata writes the differential states and the latch output; the fit reads clock k's states at the end of its
* phase 1 (40 + 40k + 19.3 ns) and its decision in its phase 2 (40 + 40k + 30 ns), k = 1..64.
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice
.include fit_u.inc

* ---- supply (ramped from 0 in 10 ns), references (5 ohm buffers, 100 pF decoupling), VCM, bias currents ----
vsup vdds 0 pwl(0 0 10n {vdd})
rsup vdds vdd 0.5
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
vcms vcms 0 0.6
rcm vcms vcm 10k
ccm vcm 0 20p
iib1 ib1 0 dc 20u
rib1 ib1 0 10meg
iib2 ib2 0 dc 10u
rib2 ib2 0 10meg
rip vips vinp 100
rin vins vinn 100

* ---- clocks: 150 ps edges through 50 ohm; clock k (k >= 1) starts at 40 + 40k ns: p1 0.5/19.5 ns into it, p1d 0.3 ns
* later, p2 20.5/39.5 ns, p2d 0.3 ns later; the StrongARM clock on p1 from clock 2 (held low through the first p1) ----
vp1 p1s 0 pulse(0 {vdd} 80.425n 0.15n 0.15n 18.85n 40n)
rp1 p1s p1 50
vp1b p1bs 0 pulse({vdd} 0 80.425n 0.15n 0.15n 18.85n 40n)
rp1b p1bs p1b 50
vp1d p1ds 0 pulse(0 {vdd} 80.725n 0.15n 0.15n 18.85n 40n)
rp1d p1ds p1d 50
vp1db p1dbs 0 pulse({vdd} 0 80.725n 0.15n 0.15n 18.85n 40n)
rp1db p1dbs p1db 50
vp2 p2s 0 pulse(0 {vdd} 60.425n 0.15n 0.15n 18.85n 40n)
rp2 p2s p2 50
vp2b p2bs 0 pulse({vdd} 0 60.425n 0.15n 0.15n 18.85n 40n)
rp2b p2bs p2b 50
vp2d p2ds 0 pulse(0 {vdd} 60.725n 0.15n 0.15n 18.85n 40n)
rp2d p2ds p2d 50
vp2db p2dbs 0 pulse({vdd} 0 60.725n 0.15n 0.15n 18.85n 40n)
rp2db p2dbs p2db 50
vclkq clkqs 0 pulse(0 {vdd} 120.425n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
* reset: high with the supply, released at 70 ns (phase 2 of clock 0), 150 ps edge
vrst rsts 0 pwl(0 0 10n {vdd} 69.925n {vdd} 70.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 69.925n 0 70.075n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
xq vdd 0 x2p x2n clkq rst q dout quantizer
xdac vdd 0 q p2d rstb dp dpb dn dnb dacsel
cdout dout 0 10f

.save v(q) v(x1p) v(x1n) v(x2p) v(x2n) v(vinp) v(vinn)
* ngspice's own sparse solver, as in mod (KLU stopped some whole-modulator runs at clock edges)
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
