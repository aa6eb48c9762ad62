* int1_step: the first integrator's largest step, as clocked, from the reset state.
* Supply ramped in 20 ns; integ1 (ota1 inside) is reset through clocks 0 and 1, released in phase 2 of clock 1,
* then clock 2 takes the largest step:
* u = +1 (vinp 0.9 V, vinn 0.3 V) and v = -1 (dn), so x1 moves by a1*(u - v) = 0.5 of full scale, +0.3 V
* differential (+/-0.15 V per side). Phase 2 of clock 2 is stretched to 200 ns to find the final value.
* Load: integ2 (ota2 inside) as in operation: Cs2 samples x1 through bootsw in phase 1.
* Prints settle_ns (from the p2 rising edge, 50 %, to the last time the differential output leaves +/-0.4 % of the
* step around its final value), step_mv (the step) and slew_ns (10 % to 90 % of the step).
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
* leaf cells' schematic netlists, for configurations that list ota1 alone (signoff drops the copies it lists)
.include ../build/cells/bootsw.spice
.include ../build/cells/ota2.spice

* ---- supply (ramped from 0 in 20 ns, as a clocked circuit starts), references (5 ohm buffers, 100 pF) ----
vsup vdds 0 pwl(0 0 20n {vdd})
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
* ---- input: u = +1, 100 ohm each side; x2 held at VCM (x2 = 0 after reset) through 1 kOhm ----
vip vips 0 0.9
rip vips vinp 100
vin vins 0 0.3
rin vins vinn 100
rx2p vcm x2p 1k
rx2n vcm x2n 1k

* ---- clocks: 150 ps edges through 50 ohm; clock k (k = 0, 1, 2) starts at 40 + 40k ns:
* p1 0.5/19.5 ns into it, p1d 0.3 ns later, p2 20.5/39.5 ns, p2d 0.3 ns later; p2 of clock 2 (the step) rises at
* 140.5 ns and is stretched to 340.5 ns
vp1 p1s 0 pwl(0 0 40.425n 0 40.575n {vdd} 59.425n {vdd} 59.575n 0 80.425n 0 80.575n {vdd} 99.425n {vdd} 
+ 99.575n 0 120.425n 0 120.575n {vdd} 139.425n {vdd} 139.575n 0)
rp1 p1s p1 50
vp1b p1bs 0 pwl(0 {vdd} 40.425n {vdd} 40.575n 0 59.425n 0 59.575n {vdd} 80.425n {vdd} 80.575n 0 99.425n 0 
+ 99.575n {vdd} 120.425n {vdd} 120.575n 0 139.425n 0 139.575n {vdd})
rp1b p1bs p1b 50
vp1d p1ds 0 pwl(0 0 40.725n 0 40.875n {vdd} 59.725n {vdd} 59.875n 0 80.725n 0 80.875n {vdd} 99.725n {vdd} 
+ 99.875n 0 120.725n 0 120.875n {vdd} 139.725n {vdd} 139.875n 0)
rp1d p1ds p1d 50
vp1db p1dbs 0 pwl(0 {vdd} 40.725n {vdd} 40.875n 0 59.725n 0 59.875n {vdd} 80.725n {vdd} 80.875n 0 99.725n 0 
+ 99.875n {vdd} 120.725n {vdd} 120.875n 0 139.725n 0 139.875n {vdd})
rp1db p1dbs p1db 50
vp2 p2s 0 pwl(0 0 60.425n 0 60.575n {vdd} 79.425n {vdd} 79.575n 0 100.425n 0 100.575n {vdd} 119.425n {vdd} 
+ 119.575n 0 140.425n 0 140.575n {vdd} 340.425n {vdd} 340.575n 0)
rp2 p2s p2 50
vp2b p2bs 0 pwl(0 {vdd} 60.425n {vdd} 60.575n 0 79.425n 0 79.575n {vdd} 100.425n {vdd} 100.575n 0 119.425n 0 
+ 119.575n {vdd} 140.425n {vdd} 140.575n 0 340.425n 0 340.575n {vdd})
rp2b p2bs p2b 50
vp2d p2ds 0 pwl(0 0 60.725n 0 60.875n {vdd} 79.725n {vdd} 79.875n 0 100.725n 0 100.875n {vdd} 119.725n {vdd} 
+ 119.875n 0 140.725n 0 140.875n {vdd} 340.725n {vdd} 340.875n 0)
rp2d p2ds p2d 50
vp2db p2dbs 0 pwl(0 {vdd} 60.725n {vdd} 60.875n 0 79.725n 0 79.875n {vdd} 100.725n {vdd} 100.875n 0 119.725n 0 
+ 119.875n {vdd} 140.725n {vdd} 140.875n 0 340.725n 0 340.875n {vdd})
rp2db p2dbs p2db 50
* ---- decision v = -1 (dn = p2d) in clock 2 only; dp off. The DAC is idle while rst is high, so that no charge
* is moved into the integrators during reset: ota1 keeps its summing nodes a virtual ground against the reset
* switches, so charge moved then stays on Ci1 (the modulator needs dp = dn = 0 while rst is high, too) ----
vdn dns 0 pwl(0 0 140.725n 0 140.875n {vdd} 340.725n {vdd} 340.875n 0)
rdn dns dn 50
vdnb dnbs 0 pwl(0 {vdd} 140.725n {vdd} 140.875n 0 340.725n 0 340.875n {vdd})
rdnb dnbs dnb 50
vdp dp 0 0
vdpb dpb 0 {vdd}
* ---- reset: high until 110 ns (phase 2 of clock 1), 150 ps edge ----
vrst rsts 0 pwl(0 0 20n {vdd} 109.925n {vdd} 110.075n 0)
rrst rsts rst 50
vrstb rstbs 0 pwl(0 0 109.925n 0 110.075n {vdd})
rrstb rstbs rstb 50

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib1 integ1
xi2 vdd 0 x1p x1n vrefp vrefn vcm y2p y2n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib2 integ2
* integ2's outputs loaded as by the StrongARM inputs and Cg's switches
cy2p y2p 0 20f
cy2n y2n 0 20f

.save v(x1p) v(x1n) v(p2) v(vdd)

.control
tran 0.01n 341n 0 0.02n
linearize v(x1p) v(x1n) v(p2) v(vdd)
let vd = v(x1p) - v(x1n)
let half = vecmax(v(vdd)) / 2
meas tran tp2 when v(p2)=$&half rise=3
meas tran v0 find vd at=140.3n
meas tran vf avg vd from=330n to=339n
let step = vf - v0
let band = 0.004 * abs(step)
let out = (abs(vd - vf) gt band) * (time gt 140.4n) * (time lt 339n)
let tlast = vecmax(out * time)
let settle_ns = 1e9 * (tlast - tp2)
let step_mv = 1000 * step
let v10 = v0 + 0.1 * step
let v90 = v0 + 0.9 * step
meas tran t10 when vd=$&v10 cross=1 from=140.4n
meas tran t90 when vd=$&v90 cross=1 from=140.4n
let slew_ns = 1e9 * (t90 - t10)
print step_mv settle_ns slew_ns
.endc
.end
