* track: phase-1 tracking through bootsw
.include ../netlists/integ1.spice
.options klu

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

* Drive -6 dBFS at 390.625 kHz (fs/64) from 10 ns, 0.15 V a side around 0.6 V, through 100 ohm a side.
vip vips 0 sin(0.6 0.15 390.625k 10n 0 0)
rip vips vinp 100
vin vins 0 sin(0.6 -0.15 390.625k 10n 0 0)
rin vins vinn 100

* Start in phase 2 (dn on): every plate then has a path to a source, and the operating point converges.
* Clock k from 10 + 40k ns, 150 ps edges through 50 ohm: p1 0.5-19.5 ns into it, p2 20.5-39.5, p1d and p2d 0.3 ns later.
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
* Hold reset off.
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

.save v(xt.tp1p) v(xt.bp1p) v(xt.tp1n) v(xt.bp1n)
.save v(vdd) v(vinp) v(vinn) v(p1d) v(p1db)
.save v(xt.xs1p.g) v(xt.xs1p.bot) v(xt.xs1p.top) v(xt.xs1p.x) v(xt.xs1p.dm) v(xt.xs1p.nd)
.save v(xt.xs1n.g) v(xt.xs1n.bot) v(xt.xs1n.top) v(xt.xs1n.x) v(xt.xs1n.dm) v(xt.xs1n.nd)
.control
let bootsw_vmax_v = 0
let bootsw_vgsub_v = 0
let run = 0
while run < 2
tran 0.05n 2730n 0 0.5n
if run = 0
* Sample the voltage across Cs1 as p1 opens in clocks 4-67 (one input period), and take its harmonics.
let vd = v(xt.tp1p) - v(xt.bp1p) - v(xt.tp1n) + v(xt.bp1n)
let sv = vector(64)
let k = 0
while k < 64
  let tk = 29.7e-9 + (k + 4) * 40e-9
  meas tran sample_v find vd at=$&tk
  let sv[k] = sample_v
  let k = k + 1
end
let n = vector(64)
let a1 = sqrt(mean(sv * cos(2*pi*n/64))^2 + mean(sv * sin(2*pi*n/64))^2)
let a2 = sqrt(mean(sv * cos(4*pi*n/64))^2 + mean(sv * sin(4*pi*n/64))^2)
let a3 = sqrt(mean(sv * cos(6*pi*n/64))^2 + mean(sv * sin(6*pi*n/64))^2)
let hd2_db = 20 * log10(a1 / a2)
let hd3_db = 20 * log10(a1 / a3)
let harm_db = (hd2_db lt hd3_db) * hd2_db + (hd2_db ge hd3_db) * hd3_db
let amp_mv = 2000 * a1
print amp_mv hd2_db hd3_db harm_db
end
* Take the largest voltage across any terminal pair of either bootsw over the run.
* vi in, vo out, vg gate, vb C1 bottom, vt C1 top, vx M5's gate, vm M9/M10, vn M11's gate, vc clk, vcb clkb, vs vdd.
let k = 0
while k < 2
  if k = 0
    let vi = v(vinp)
    let vo = v(xt.bp1p)
    let vg = v(xt.xs1p.g)
    let vb = v(xt.xs1p.bot)
    let vt = v(xt.xs1p.top)
    let vx = v(xt.xs1p.x)
    let vm = v(xt.xs1p.dm)
    let vn = v(xt.xs1p.nd)
  else
    let vi = v(vinn)
    let vo = v(xt.bp1n)
    let vg = v(xt.xs1n.g)
    let vb = v(xt.xs1n.bot)
    let vt = v(xt.xs1n.top)
    let vx = v(xt.xs1n.x)
    let vm = v(xt.xs1n.dm)
    let vn = v(xt.xs1n.nd)
  end
  let vc = v(p1d)
  let vcb = v(p1db)
  let vs = v(vdd)
  foreach pair vg-vi vg-vo vo-vi vo vi vg-vb vi-vb vb vcb-vb vcb vg-vt vt-vs vg-vs vx-vg vx-vt vx-vb vx vc-vx vc-vb vc vs-vm vg-vm vs vm vcb-vm vn-vb vn vm-vn vn-vs vm-vs vcb-vn vc-vm vt-vb
    let pmax = vecmax(abs($pair))
    let bootsw_vmax_v = bootsw_vmax_v + (pmax - bootsw_vmax_v) * (pmax gt bootsw_vmax_v)
  end
* Print the gate's peak to substrate apart: while on, M1, M2 and M7 are inverted and their oxide sees Vgs and Vgd.
  let pmax = vecmax(abs(vg))
  let bootsw_vgsub_v = bootsw_vgsub_v + (pmax - bootsw_vgsub_v) * (pmax gt bootsw_vgsub_v)
  let k = k + 1
end
* Repeat at full scale, 0.3 V a side.
alter @vip[sin] = [ 0.6 0.3 390.625k 10n 0 0 ]
alter @vin[sin] = [ 0.6 -0.3 390.625k 10n 0 0 ]
let run = run + 1
end
print bootsw_vmax_v bootsw_vgsub_v
.endc
.end
