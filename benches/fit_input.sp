* fit_input: the input's charge on Cs1 against DC level
.include ../netlists/integ1.spice
.include fit_in.inc

* Supply the corner's vdd; buffer each reference through 5 ohm with 100 pF.
vsup vdd 0 {vdd}
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
* Hold the summing nodes at 0.3 V and the OTA outputs at 0.6 V through 100 ohm, VCM and x2 at 0.6 V through 1 kOhm.
vsg vsgs 0 0.3
rsgp vsgs sgp 100
rsgn vsgs sgn 100
vout vouts 0 0.6
rop vouts outp 100
ron vouts outn 100
vcms vcms 0 0.6
rcm vcms vcm 1k
rx2p vcms x2p 1k
rx2n vcms x2n 1k

* Input: one DC level a clock (fit_in.inc, written by the model bench), 100 ohm a side.
rip vips vinp 100
rin vins vinn 100

* Start in phase 2 (dn on), as track. Clock k from 10 + 40k ns, 150 ps edges through 50 ohm.
vp1 p1s 0 pulse(0 {vdd} 10.425n 0.15n 0.15n 18.85n 40n)
rp1 p1s p1 50
vp1b p1bs 0 pulse({vdd} 0 10.425n 0.15n 0.15n 18.85n 40n)
rp1b p1bs p1b 50
vp1d p1ds 0 pulse(0 {vdd} 10.725n 0.15n 0.15n 18.85n 40n)
rp1d p1ds p1d 50
vp1db p1dbs 0 pulse({vdd} 0 10.725n 0.15n 0.15n 18.85n 40n)
rp1db p1dbs p1db 50
vp2 p2s 0 pulse({vdd} 0 9.425n 0.15n 0.15n 20.85n 40n)
rp2 p2s p2 50
vp2b p2bs 0 pulse(0 {vdd} 9.425n 0.15n 0.15n 20.85n 40n)
rp2b p2bs p2b 50
vp2d p2ds 0 pulse({vdd} 0 9.725n 0.15n 0.15n 20.85n 40n)
rp2d p2ds p2d 50
vp2db p2dbs 0 pulse(0 {vdd} 9.725n 0.15n 0.15n 20.85n 40n)
rp2db p2dbs p2db 50
vrst rst 0 0
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50
* Alternate the decision on p2d: dp in even clocks, dn in odd ones.
vdp dps 0 pulse(0 {vdd} 30.725n 0.15n 0.15n 18.85n 80n)
rdp dps dp 50
vdpb dpbs 0 pulse({vdd} 0 30.725n 0.15n 0.15n 18.85n 80n)
rdpb dpbs dpb 50
vdn dns 0 pulse({vdd} 0 9.725n 0.15n 0.15n 60.85n 80n)
rdn dns dn 50
vdnb dnbs 0 pulse(0 {vdd} 9.725n 0.15n 0.15n 60.85n 80n)
rdnb dnbs dnb 50

xt vdd 0 vinp vinn vrefp vrefn vcm x2p x2n outp outn sgp sgn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+ integ1_sc

.save v(xt.tp1p) v(xt.bp1p) v(xt.tp1n) v(xt.bp1n) v(vinp) v(vinn)
.control
tran 0.05n $&tstop 0 0.5n
* Write the voltage across both Cs1 and the input for the model bench, which reads them 19.7 ns into each clock.
let vd = v(xt.tp1p) - v(xt.bp1p) - v(xt.tp1n) + v(xt.bp1n)
let ud = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata fit_input.txt vd ud
echo "fit_input_done = 1"
.endc
.end
