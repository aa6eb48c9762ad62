* cm: output and summing-node common mode of both integrators, clocked at full-scale swing.
* integ1 feeding integ2, with Cg from integ2's output back into integ1, closed through the quantizer (strongarm,
* srlatch) and dacsel as in the modulator, so that offsets and mismatch cannot walk the states out of range.
* Supply ramped in 10 ns under reset; released at 70 ns, in phase 2 of clock 0 (q preset to 1, clkq held low
* through the first p1 after release),
* then 6 clocks. Input u by clock (0-6) = (0.5, -0.9, 0.5, 0.9, 0.5, -0.5, -0.5) of full scale (0.6 V differential):
* the ideal loop takes x1 over -0.6..+0.76 (about +/-0.2 V per side) and x2 over -0.61..+0.61 (+/-0.18 V per side).
* The output common mode of each OTA is read at the end of each phase of clocks 1-6 (12 reads each):
* ocm1_err_mv, ocm2_err_mv = the largest |CM - 600 mV|. sum1_cm_mv, sum2_cm_mv = |summing-node CM - 300 mV| at
* the last phase end.
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice

* ---- supply (ramped from 0 in 10 ns: the operating point of all the blocks at once does not always
* converge under mismatch), references (5 ohm buffers, 100 pF decoupling) ----
vsup vdds 0 pwl(0 0 10n {vdd})
rsup vdds vdd 0.5
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
* VCM: 0.6 V through 10 kOhm with 20 pF, as a decoupled resistive divider
vcms vcms 0 0.6
rcm vcms vcm 10k
ccm vcm 0 20p
* bias currents sunk from the OTAs' ib pins, 10 MOhm output resistance
iib1 ib1 0 dc 20u
rib1 ib1 0 10meg
iib2 ib2 0 dc 10u
rib2 ib2 0 10meg

* ---- input: 0.6 V +/- 0.3 V * u per side, 100 ohm each side; each clock's value is set in the middle of
* the phase 2 before it ----
vip vips 0 pwl(0 0.75 70n 0.75 71n 0.33 110n 0.33 111n 0.75 150n 0.75 151n 0.87 190n 0.87 191n 0.75 230n 0.75 231n 0.45 270n 0.45 271n 0.45)
rip vips vinp 100
vin vins 0 pwl(0 0.45 70n 0.45 71n 0.87 110n 0.87 111n 0.45 150n 0.45 151n 0.33 190n 0.33 191n 0.45 230n 0.45 231n 0.75 270n 0.75 271n 0.75)
rin vins vinn 100

* ---- clocks: 150 ps edges through 50 ohm, from 60 ns (phase 2 of clock 0); clock k (k >= 1) starts at
* 40 + 40k ns: p1 0.5/19.5 ns into it, p1d 0.3 ns later, p2 20.5/39.5 ns, p2d 0.3 ns later ----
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
* ---- StrongARM clock: p1 timing, held low through clock 0 (reset) and the first p1 after release (clock 1) ----
vclkq clkqs 0 pulse(0 {vdd} 120.425n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
* ---- reset: high with the supply, released at 70 ns (phase 2 of clock 0), 150 ps edge. The OTAs' output common
* mode rings for about 50 ns after the supply ramp; released earlier, the summing nodes follow it through Ci ----
vrst rsts 0 pwl(0 0 10n {vdd} 69.925n {vdd} 70.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 69.925n 0 70.075n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
* the decision: StrongARM on x2 at clkq rising, SR latch (preset to q = 1 by rst), dacsel (dp = p2d.q, dn = p2d.not q, both low in reset)
xq vdd 0 x2p x2n clkq rst q dout quantizer
xdac vdd 0 q p2d rstb dp dpb dn dnb dacsel
* dout loaded by a decimator input and its wire
cdout dout 0 10f

.save v(q) v(x1p) v(x1n) v(x2p) v(x2n) v(xi1.sump) v(xi1.sumn) v(xi2.sump) v(xi2.sumn)

.control
tran 0.5n 320n 0 1n
let cm1 = 500 * (v(x1p) + v(x1n))
let cm2 = 500 * (v(x2p) + v(x2n))
let e1 = 0
let e2 = 0
let k = 0
while k < 12
  let tk = 80e-9 + k * 20e-9 + 19.3e-9
  meas tran c1 find cm1 at=$&tk
  meas tran c2 find cm2 at=$&tk
  let e1 = (abs(c1 - 600) gt e1) * abs(c1 - 600) + (abs(c1 - 600) le e1) * e1
  let e2 = (abs(c2 - 600) gt e2) * abs(c2 - 600) + (abs(c2 - 600) le e2) * e2
  let k = k + 1
end
let ocm1_err_mv = e1
let ocm2_err_mv = e2
let sc1 = 500 * (v(xi1.sump) + v(xi1.sumn))
let sc2 = 500 * (v(xi2.sump) + v(xi2.sumn))
meas tran s1 find sc1 at=319.3n
meas tran s2 find sc2 at=319.3n
let sum1_cm_mv = abs(s1 - 300)
let sum2_cm_mv = abs(s2 - 300)
print ocm1_err_mv ocm2_err_mv sum1_cm_mv sum2_cm_mv
.endc
.end
