* fit_swing: the output swing of both integrators, for the model's clip levels (tools/model_bench.py).
* integ1 feeding integ2 (Cg back into integ1) as in the modulator, with the decision forced from a source through
* dacsel: 8 clocks at u = +0.9 of full scale with v = -1 drive both states up into their OTAs' output limits, then
* 16 clocks at u = -0.9 with v = +1 drive them down (x1 recovers from its limit in about 3 clocks and x2 follows). Supply, references, VCM, bias and clocks as in fit_loop.
* wrdata writes the differential states; the clip levels are the mean of the last three phase-1 ends of each drive.
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice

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

* input: +0.9 of full scale (0.87 / 0.33 V) for clocks 1-8, -0.9 from the middle of clock 8's phase 2; 100 ohm each side
vip vips 0 pwl(0 0.87 390n 0.87 390.2n 0.33)
rip vips vinp 100
vin vins 0 pwl(0 0.33 390n 0.33 390.2n 0.87)
rin vins vinn 100
* decision: q = 0 (v = -1) through clock 8, q = 1 from the middle of clock 8's phase 1 (before p2d uses it), 50 ohm
vq qs 0 pwl(0 0 370n 0 370.2n {vdd})
rq qs q 50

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
vrst rsts 0 pwl(0 0 10n {vdd} 69.925n {vdd} 70.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 69.925n 0 70.075n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
xdac vdd 0 q p2d rstb dp dpb dn dnb dacsel
* the quantizer's input load on x2 (StrongARM gates and wire)
xcq1 x2p 0 cparasitic C=15f
xcq2 x2n 0 cparasitic C=15f

.save v(x1p) v(x1n) v(x2p) v(x2n)
* ngspice's own sparse solver, as in mod (KLU stopped some whole-modulator runs at clock edges)
.control
tran 0.5n 1062n 0 1n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata fit_swing.txt x1 x2
echo "fit_swing_done = 1"
.endc
.end
