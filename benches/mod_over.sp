* mod_over: recovery from overload
* The modulator as mod drives it: supply, references, bias, clock, reset, dout load
.include mod_drive.inc

* Drive u = +1.2 (0.96 / 0.24 V, beyond the references) for 32 clocks after the release, then +0.25 from 1570 ns
* (mid phase 2); 100 ohm a side, 200 ps step
.param uov=1.2 u=0.25
vip vips 0 pwl(0 0 100n {0.6 + 0.3 * uov} 1570n {0.6 + 0.3 * uov} 1570.2n {0.6 + 0.3 * u})
rip vips vinp 100
vin vins 0 pwl(0 0 100n {0.6 - 0.3 * uov} 1570n {0.6 - 0.3 * uov} 1570.2n {0.6 - 0.3 * u})
rin vins vinn 100
.save v(dout) v(vdd) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vinp) v(vinn)

* Tolerances and solver as in mod
.option reltol=1e-3 abstol=1e-10 vntol=1e-6
.options trtol=10

* Sample every 40 ns from the release (290 ns), mid phase 2; samples 33..288 are the 256 clocks after the step
.tran 40n 11820n 290n 1n

.control
run
* Write the input, both states and dout for the model bench
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
let ud = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata mod_over_states.txt x1 x2 ud v(dout)
* Count the ones of the 256 clocks after the step
linearize v(dout) v(vdd)
let s = v(dout)[33,288]
let thr = v(vdd)[33,288] / 2
let ones = s gt thr
let density = mean(ones)
let ones_count = 256 * density
print density ones_count
.endc
.end
