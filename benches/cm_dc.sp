* cm_dc: integrators' common mode under a held DC input
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice
* Solve at reltol 2e-3 and trtol 10 with 0.01 fF from every node to ground (datasheet, Benches): without that
* shunt, 1-2 runs in 25 stopped at a p1 edge at every setting tried ("timestep too small").
.options reltol=2e-3 trtol=10 cshunt=1e-17

* Ramp the supply, references, bias currents and input together from 0 in 10 ns; the supply as the whole-modulator
* decks drive it.
vsup vdd 0 pwl(0 0 10n {vdd})
vrp vrps 0 pwl(0 0 10n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 10n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
vcms vcms 0 0.6
rcm vcms vcm 10k
ccm vcm 0 20p
iib1 ib1 0 pwl(0 0 10n 20u)
rib1 ib1 0 10meg
iib2 ib2 0 pwl(0 0 10n 10u)
rib2 ib2 0 10meg

* Hold u = udc of full scale from the ramp, 100 ohm a side; the control block runs +0.9, then -0.9.
.param udc=0.9
vip vips 0 pwl(0 0 10n {0.6 + 0.3 * udc})
rip vips vinp 100
vin vins 0 pwl(0 0 10n {0.6 - 0.3 * udc})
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
* Hold the StrongARM clock low through clocks 0 and 1: its first decision is at p1 of clock 2.
vclkq clkqs 0 pulse(0 {vdd} 240.425n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
* Reset with the supply; release at the end of p1 of clock 1, where clkgen releases the integrators in the modulator
* (released in phase 2, the first transfer has no input sample and the loop starts off the ideal loop's path).
vrst rsts 0 pwl(0 0 10n {vdd} 219.625n {vdd} 219.775n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 219.625n 0 219.775n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
* Close the loop as in the modulator: StrongARM and SR latch (q preset by rst), dacsel (dp, dn low in reset).
xq vdd 0 x2p x2n clkq rst q dout quantizer
xdac vdd 0 q p2d rstb dp dpb dn dnb dacsel
cdout dout 0 10f

.save v(x1p) v(x1n) v(x2p) v(x2n)

.control
* Read both output common modes at each phase end of clocks 1-40 after release; keep the largest distance from 600 mV.
let e1 = 0
let e2 = 0
let ud = 0.9
let pass = 0
while pass < 2
  alterparam udc = $&ud
  reset
  tran 0.5n 1820n 0 1n
  let cm1 = 500 * (v(x1p) + v(x1n))
  let cm2 = 500 * (v(x2p) + v(x2n))
  let k = 0
  while k < 80
    let tk = 220e-9 + k * 20e-9 + 19.3e-9
    meas tran c1 find cm1 at=$&tk
    meas tran c2 find cm2 at=$&tk
    let e1 = (abs(c1 - 600) gt e1) * abs(c1 - 600) + (abs(c1 - 600) le e1) * e1
    let e2 = (abs(c2 - 600) gt e2) * abs(c2 - 600) + (abs(c2 - 600) le e2) * e2
    let k = k + 1
  end
  let ud = -0.9
  let pass = pass + 1
end
let ocm1_err_mv = e1
let ocm2_err_mv = e2
print ocm1_err_mv ocm2_err_mv
.endc
.end
