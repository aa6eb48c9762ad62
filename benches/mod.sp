* mod: the whole modulator on transistors
.include mod_drive.inc

* Input: u of full scale, 0.6 V common mode, 100 ohm a side
.param u=0.25
vip vips 0 pwl(0 0 100n {0.6 + 0.3 * u})
rip vips vinp 100
vin vins 0 pwl(0 0 100n {0.6 - 0.3 * u})
rin vins vinn 100
.save v(dout) v(vdd) i(vsup) i(vrp) i(vrn) v(vrefp) v(vrefn) v(iref)
.save v(xmod.xi1.sump) v(xmod.xi1.sumn) v(xmod.xi2.sump) v(xmod.xi2.sumn)
.save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vinp) v(vinn)

* Tolerances and solver: see the datasheet, Benches (looser ones stopped or flipped runs)
.option reltol=1e-3 abstol=1e-10 vntol=1e-6
.options trtol=10

* Sample every 40 ns from the release (290 ns): sample k is the middle of phase 2 of counted clock k-1
.tran 40n 10540n 290n 1n

.control
run
* Write the input, both states and dout for the model bench
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
let ud = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata mod_states.txt x1 x2 ud v(dout)
* Read the summing-node common modes one clock after release and at the last clock
let cm1 = 500 * (v(xmod.xi1.sump) + v(xmod.xi1.sumn))
let cm2 = 500 * (v(xmod.xi2.sump) + v(xmod.xi2.sumn))
meas tran sum1_cm_first_mv find cm1 at=339.5n
meas tran sum2_cm_first_mv find cm2 at=339.5n
meas tran sum1_cm_last_mv find cm1 at=10499.5n
meas tran sum2_cm_last_mv find cm2 at=10499.5n
let e1 = abs(sum1_cm_first_mv - 300)
let e2 = abs(sum2_cm_first_mv - 300)
let e3 = abs(sum1_cm_last_mv - 300)
let e4 = abs(sum2_cm_last_mv - 300)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let sum_cm_err_mv = (e12 + e34 + abs(e12 - e34)) / 2
* Read the power from the supply, both references and the bias current
let pvdd = -v(vdd) * i(vsup)
let pvrp = -v(vrefp) * i(vrp)
let pvrn = -v(vrefn) * i(vrn)
let piref = 10e-6 * v(iref)
meas tran p_vdd avg pvdd from=300n to=10540n
meas tran p_vrefp avg pvrp from=300n to=10540n
meas tran p_vrefn avg pvrn from=300n to=10540n
meas tran p_iref avg piref from=300n to=10540n
let power_mw = 1e3 * (abs(p_vdd) + abs(p_vrefp) + abs(p_vrefn) + p_iref)
print power_mw sum_cm_err_mv
* Count the decisions at the 40 ns samples
linearize v(dout) v(vdd)
let s = v(dout)[1,256]
let thr = v(vdd)[1,256] / 2
let ones = s gt thr
let density = mean(ones)
let ones_count = 256 * density
print density ones_count
.endc
.end
