* cm: integrators' common mode at full swing
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice
* Solve at reltol 1e-3 and trtol 20 (datasheet, Benches).
.options reltol=1e-3 trtol=20

* Ramp the supply, references, bias currents and input together from 0 in 10 ns.
* References held up over a dead supply forward-bias the PMOS switches' junctions, and the operating point fails.
vsup vdds 0 pwl(0 0 10n {vdd})
rsup vdds vdd 0.5
vrp vrps 0 pwl(0 0 10n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 10n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
* Hold VCM at 0.6 V through 10 kOhm with 20 pF: its 200 ns time constant would not settle within the reset if ramped.
vcms vcms 0 0.6
rcm vcms vcm 10k
ccm vcm 0 20p
* Sink the OTAs' bias currents through 10 MOhm.
iib1 ib1 0 pwl(0 0 10n 20u)
rib1 ib1 0 10meg
iib2 ib2 0 pwl(0 0 10n 10u)
rib2 ib2 0 10meg

* Drive u = 0.5, -0.9, 0.5, 0.9, 0.5, -0.5, -0.5 in clocks 0-6 through 100 ohm a side, each set mid phase 2.
vip vips 0 pwl(0 0 10n 0.75 190n 0.75 191n 0.33 230n 0.33 231n 0.75 270n 0.75 271n 0.87 310n 0.87 311n 0.75
+ 350n 0.75 351n 0.45 390n 0.45 391n 0.45)
rip vips vinp 100
vin vins 0 pwl(0 0 10n 0.45 190n 0.45 191n 0.87 230n 0.87 231n 0.45 270n 0.45 271n 0.33 310n 0.33 311n 0.45
+ 350n 0.45 351n 0.75 390n 0.75 391n 0.75)
rin vins vinn 100

* Clock from phase 2 of clock 0 (180 ns), 150 ps edges through 50 ohm; clock k starts at 160 + 40k ns.
vp1 p1s 0 pulse(0 {vdd} 200.425n 0.15n 0.15n 18.85n 40n)
rp1 p1s p1 50
vp1b p1bs 0 pulse({vdd} 0 200.425n 0.15n 0.15n 18.85n 40n)
rp1b p1bs p1b 50
vp1d p1ds 0 pulse(0 {vdd} 200.725n 0.15n 0.15n 18.85n 40n)
rp1d p1ds p1d 50
vp1db p1dbs 0 pulse({vdd} 0 200.725n 0.15n 0.15n 18.85n 40n)
rp1db p1dbs p1db 50
vp2 p2s 0 pulse(0 {vdd} 180.425n 0.15n 0.15n 18.85n 40n)
rp2 p2s p2 50
vp2b p2bs 0 pulse({vdd} 0 180.425n 0.15n 0.15n 18.85n 40n)
rp2b p2bs p2b 50
vp2d p2ds 0 pulse(0 {vdd} 180.725n 0.15n 0.15n 18.85n 40n)
rp2d p2ds p2d 50
vp2db p2dbs 0 pulse({vdd} 0 180.725n 0.15n 0.15n 18.85n 40n)
rp2db p2dbs p2db 50
* Hold the StrongARM clock low through clock 0 and the first p1 after release.
vclkq clkqs 0 pulse(0 {vdd} 240.425n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
* Reset with the supply; release at 190 ns, in phase 2 of clock 0.
* The OTAs' output common mode rings for up to 170 ns after the ramp: released earlier, the summing nodes follow it.
vrst rsts 0 pwl(0 0 10n {vdd} 189.925n {vdd} 190.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 189.925n 0 190.075n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
* Close the loop as in the modulator: StrongARM and SR latch (q preset by rst), dacsel (dp, dn low in reset).
xq vdd 0 x2p x2n clkq rst q dout quantizer
xdac vdd 0 q p2d rstb dp dpb dn dnb dacsel
* Load dout with a decimator input and its wire.
cdout dout 0 10f

.save v(q) v(x1p) v(x1n) v(x2p) v(x2n) v(xi1.sump) v(xi1.sumn) v(xi2.sump) v(xi2.sumn)

.control
tran 0.5n 440n 0 1n
* Read both output common modes at the end of each phase of clocks 1-6; keep the largest distance from 600 mV.
let cm1 = 500 * (v(x1p) + v(x1n))
let cm2 = 500 * (v(x2p) + v(x2n))
let e1 = 0
let e2 = 0
let k = 0
while k < 12
  let tk = 200e-9 + k * 20e-9 + 19.3e-9
  meas tran c1 find cm1 at=$&tk
  meas tran c2 find cm2 at=$&tk
  let e1 = (abs(c1 - 600) gt e1) * abs(c1 - 600) + (abs(c1 - 600) le e1) * e1
  let e2 = (abs(c2 - 600) gt e2) * abs(c2 - 600) + (abs(c2 - 600) le e2) * e2
  let k = k + 1
end
let ocm1_err_mv = e1
let ocm2_err_mv = e2
* Read both summing-node common modes at the last phase end, as distances from 300 mV.
let sc1 = 500 * (v(xi1.sump) + v(xi1.sumn))
let sc2 = 500 * (v(xi2.sump) + v(xi2.sumn))
meas tran s1 find sc1 at=439.3n
meas tran s2 find sc2 at=439.3n
let sum1_cm_mv = abs(s1 - 300)
let sum2_cm_mv = abs(s2 - 300)
print ocm1_err_mv ocm2_err_mv sum1_cm_mv sum2_cm_mv
.endc
.end
