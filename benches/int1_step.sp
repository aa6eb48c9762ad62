* int1_step: first integrator's largest step
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
* leaf cells' schematic netlists, for configurations that list ota1 alone (signoff drops the copies it lists)
.include ../build/cells/bootsw.spice
.include ../build/cells/ota2.spice

* Ramp the supply, references, bias currents and input together from 0 in 20 ns.
* References held up over a dead supply forward-bias the PMOS switches' junctions, and the operating point fails.
vsup vdds 0 pwl(0 0 20n {vdd})
rsup vdds vdd 0.5
vrp vrps 0 pwl(0 0 20n 0.9)
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 pwl(0 0 20n 0.3)
rrn vrns vrefn 5
crn vrefn 0 100p
* Hold VCM at 0.6 V through 10 kOhm with 20 pF: its 200 ns time constant would not settle within the reset if ramped.
vcms vcms 0 0.6
rcm vcms vcm 10k
ccm vcm 0 20p
* Sink the OTAs' bias currents through 10 MOhm.
iib1 ib1 0 pwl(0 0 20n 20u)
rib1 ib1 0 10meg
iib2 ib2 0 pwl(0 0 20n 10u)
rib2 ib2 0 10meg
* Drive u = +1 through 100 ohm a side; hold x2 at VCM through 1 kOhm.
vip vips 0 pwl(0 0 20n 0.9)
rip vips vinp 100
vin vins 0 pwl(0 0 20n 0.3)
rin vins vinn 100
rx2p vcm x2p 1k
rx2n vcm x2n 1k

* Clock three periods from 120 ns, 150 ps edges through 50 ohm; stretch p2 of clock 2 (the step) to 420.5 ns.
vp1 p1s 0 pwl(0 0 120.425n 0 120.575n {vdd} 139.425n {vdd} 139.575n 0 160.425n 0 160.575n {vdd} 179.425n {vdd}
+ 179.575n 0 200.425n 0 200.575n {vdd} 219.425n {vdd} 219.575n 0)
rp1 p1s p1 50
vp1b p1bs 0 pwl(0 {vdd} 120.425n {vdd} 120.575n 0 139.425n 0 139.575n {vdd} 160.425n {vdd} 160.575n 0 179.425n 0
+ 179.575n {vdd} 200.425n {vdd} 200.575n 0 219.425n 0 219.575n {vdd})
rp1b p1bs p1b 50
vp1d p1ds 0 pwl(0 0 120.725n 0 120.875n {vdd} 139.725n {vdd} 139.875n 0 160.725n 0 160.875n {vdd} 179.725n {vdd}
+ 179.875n 0 200.725n 0 200.875n {vdd} 219.725n {vdd} 219.875n 0)
rp1d p1ds p1d 50
vp1db p1dbs 0 pwl(0 {vdd} 120.725n {vdd} 120.875n 0 139.725n 0 139.875n {vdd} 160.725n {vdd} 160.875n 0 179.725n 0
+ 179.875n {vdd} 200.725n {vdd} 200.875n 0 219.725n 0 219.875n {vdd})
rp1db p1dbs p1db 50
vp2 p2s 0 pwl(0 0 140.425n 0 140.575n {vdd} 159.425n {vdd} 159.575n 0 180.425n 0 180.575n {vdd} 199.425n {vdd}
+ 199.575n 0 220.425n 0 220.575n {vdd} 420.425n {vdd} 420.575n 0)
rp2 p2s p2 50
vp2b p2bs 0 pwl(0 {vdd} 140.425n {vdd} 140.575n 0 159.425n 0 159.575n {vdd} 180.425n {vdd} 180.575n 0 199.425n 0
+ 199.575n {vdd} 220.425n {vdd} 220.575n 0 420.425n 0 420.575n {vdd})
rp2b p2bs p2b 50
vp2d p2ds 0 pwl(0 0 140.725n 0 140.875n {vdd} 159.725n {vdd} 159.875n 0 180.725n 0 180.875n {vdd} 199.725n {vdd}
+ 199.875n 0 220.725n 0 220.875n {vdd} 420.725n {vdd} 420.875n 0)
rp2d p2ds p2d 50
vp2db p2dbs 0 pwl(0 {vdd} 140.725n {vdd} 140.875n 0 159.725n 0 159.875n {vdd} 180.725n {vdd} 180.875n 0 199.725n 0
+ 199.875n {vdd} 220.725n {vdd} 220.875n 0 420.725n 0 420.875n {vdd})
rp2db p2dbs p2db 50
* Decide v = -1 (dn on p2d) in clock 2 only; dp stays off.
* The DAC must stay idle while rst is high: charge moved then stays on Ci1.
vdn dns 0 pwl(0 0 220.725n 0 220.875n {vdd} 420.725n {vdd} 420.875n 0)
rdn dns dn 50
vdnb dnbs 0 pwl(0 {vdd} 220.725n {vdd} 220.875n 0 420.725n 0 420.875n {vdd})
rdnb dnbs dnb 50
vdp dp 0 0
vdpb dpb 0 {vdd}
* Reset with the supply; release in phase 2 of clock 1 (190 ns).
* The OTAs' output common mode rings for over 100 ns after the ramp: released earlier, the step starts from it.
vrst rsts 0 pwl(0 0 20n {vdd} 189.925n {vdd} 190.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 189.925n 0 190.075n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm y2p y2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
* Load integ2's outputs as the StrongARM inputs and Cg's switches do.
cy2p y2p 0 20f
cy2n y2n 0 20f

.save v(x1p) v(x1n) v(p2) v(vdd)

.control
tran 0.01n 421n 0 0.1n
linearize v(x1p) v(x1n) v(p2) v(vdd)
* Read the step from the p2 edge (50 %) to its final value (410-419 ns).
let vd = v(x1p) - v(x1n)
let half = vecmax(v(vdd)) / 2
meas tran tp2 when v(p2)=$&half rise=3
meas tran v0 find vd at=220.3n
meas tran vf avg vd from=410n to=419n
let step = vf - v0
* Settle to the last exit from +/-0.4 % of the step.
let band = 0.004 * abs(step)
let out = (abs(vd - vf) gt band) * (time gt 220.4n) * (time lt 419n)
let tlast = vecmax(out * time)
let settle_ns = 1e9 * (tlast - tp2)
let step_mv = 1000 * step
* Time the slew from 10 % to 90 % of the step.
let v10 = v0 + 0.1 * step
let v90 = v0 + 0.9 * step
meas tran t10 when vd=$&v10 cross=1 from=220.4n
meas tran t90 when vd=$&v90 cross=1 from=220.4n
let slew_ns = 1e9 * (t90 - t10)
print step_mv settle_ns slew_ns
.endc
.end
