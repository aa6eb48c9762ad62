* mod: the whole modulator on transistors. VDD ramped from 0 in 100 ns, reset for 4 clocks, then 256 counted clocks
* at u = +0.25 of full scale (0.15 V differential); prints density, power_mw and the summing-node common modes, and
* writes the input, both states and dout (mod_states.txt) for the model bench (tools/model_bench.py mod).
.include mod_drive.inc

* Input: u of full scale (+0.25 for the rows; make levels sets others), 0.6 V common mode, 100 ohm each side.
.param u=0.25
vip vips 0 pwl(0 0 100n {0.6 + 0.3 * u})
rip vips vinp 100
vin vins 0 pwl(0 0 100n {0.6 - 0.3 * u})
rin vins vinn 100
.save v(dout) v(vdd) i(vsup) i(vrp) i(vrn) v(vrefp) v(vrefn) v(iref)
.save v(xmod.xi1.sump) v(xmod.xi1.sumn) v(xmod.xi2.sump) v(xmod.xi2.sumn)
.save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vinp) v(vinn)

* Tolerances: 256 clocks of ~400 transistors must fit a few minutes on one core (design review R6); the density is a
* count, robust to the 1e-3 relative tolerance (0.6 mV at the integrator outputs against 150 mV steps). The largest
* step is 1 ns: with 2 ns, ngspice stopped at a clock edge after a long step at ff_cold ("timestep too small").
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
* Run time (design review R6): 92 % of it is device evaluation (PSP), the rest matrix work; ota1's extracted fingers are
* merged into m = N instances (tools/merge_fingers.py), which took a run from 13.4 to 7.8 minutes at tt. trtol=10 lets
* the truncation-error control take longer steps between clock edges (11 % fewer iterations); trtol 20 to 40 stopped
* ss_cold mid-run. The matrix solver is ngspice's own (sparse), not KLU: with KLU, 4 runs in about 40 stopped at a clock
* edge ("timestep too small ... vrefp"), once on a trajectory that the sparse solver ran through; the sparse solver ran
* 11 of 11 at 6 % more time (Design failures, "mod: KLU stopped about one run in ten"). At ss_cold: 90 % device
* evaluation, 6 % factoring, 65 100 time points of which 25 % rejected by the truncation-error test, 276 500 iterations.
* Not kept: trtol 15 (13 % fewer iterations), method=trap (29 % fewer; decided 18 mV as -1) and chgtol 1e-13 each
* changed decisions; itl4 30 and maxord 3 changed nothing (Design failures, "mod: speed-ups that changed the
* decisions").
.options trtol=10

* Samples every 40 ns from the release (290 ns): sample k (1..256) is the middle of phase 2 of counted clock k-1.
.tran 40n 10540n 290n 1n

* Figures, all from the one run:
*   density        share of the 256 counted decisions that are +1 (samples 1..256 of dout, one per clock)
*   power_mw       average power over the 256 counted clocks (300 ns to 10540 ns) delivered by the supply, each
*                  reference and the bias current; a reference that absorbs power on average counts by its magnitude
*   sum*_cm_*_mv   summing-node common mode of each integrator, one clock after release (end of phase 2 of clock 0)
*                  and at the last clock; sum_cm_err_mv the largest distance of the four from VREFN (300 mV)
*   mod_states.txt the differential input and states and dout at every time point from the release; the model bench
*                  reads clock k's input and states 19.3 ns after its clk edge (300 + 40k ns), its decision 30 ns after
.control
run
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
let ud = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata mod_states.txt x1 x2 ud v(dout)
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
* linearize makes a new plot of dout and vdd at the 40 ns sample times
linearize v(dout) v(vdd)
let s = v(dout)[1,256]
let thr = v(vdd)[1,256] / 2
let ones = s gt thr
let density = mean(ones)
let ones_count = 256 * density
print density ones_count
.endc
.end
