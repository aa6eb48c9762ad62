* track: phase-1 tracking of a -6 dBFS 390.625 kHz input through bootsw onto Cs1 = 0.5 pF, in integ1.
* integ1's switched-capacitor network (integ1_sc, netlists/integ1.spice) without its OTA: bootsw on p1d, top plate to
* VREFN on p1, to the summing node on p2, DAC switches on the bottom plate driven by an alternating decision. The OTA's
* place is taken by what it shows the network in phase 2: summing nodes held at 0.3 V and outputs at 0.6 V, each
* through 100 ohm (its closed-loop output impedance).
* The charge sampled on Cs1, as the voltage across it, is read at the end of each p1d (after the top plate opened):
* 64 samples of one input period (fs/64, coherent), after 4 clocks of warm-up; a 64-point DFT gives the harmonics.
* Prints hd2_db, hd3_db (distance below the carrier, dB) and harm_db, the smaller of the two; bootsw_vmax_v, the
* largest voltage across a terminal pair of any device of both bootsw, and bootsw_vgsub_v (see below), over this run
* and a second one at full scale (0.3 V per side, 0.6 V peak differential: the whole input range, review G6).
.include ../netlists/integ1.spice
.options klu

* ---- supply and references (5 ohm reference buffers with 100 pF decoupling) ----
vsup vdd 0 {vdd}
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
* the held summing nodes of phase 2: 0.3 V through 100 ohm; the OTA outputs (Ci1's other plates) at 0.6 V through
* 100 ohm; VCM and x2 (Cg's sampled input) at 0.6 V through 1 kOhm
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

* ---- input: 0.15 V per side around 0.6 V (0.3 V peak differential = -6 dBFS), 100 ohm each side ----
vip vips 0 sin(0.6 0.15 390.625k 0 0 0)
rip vips vinp 100
vin vins 0 sin(0.6 -0.15 390.625k 0 0 0)
rin vins vinn 100

* ---- clocks: 150 ps edges, 50 ohm; 50 % points: p1 0.5/19.5 ns, p1d 0.8/19.8, p2 20.5/39.5, p2d 20.8/39.8 ----
vp1 p1s 0 pulse(0 {vdd} 0.425n 0.15n 0.15n 18.85n 40n)
rp1 p1s p1 50
vp1b p1bs 0 pulse({vdd} 0 0.425n 0.15n 0.15n 18.85n 40n)
rp1b p1bs p1b 50
vp1d p1ds 0 pulse(0 {vdd} 0.725n 0.15n 0.15n 18.85n 40n)
rp1d p1ds p1d 50
vp1db p1dbs 0 pulse({vdd} 0 0.725n 0.15n 0.15n 18.85n 40n)
rp1db p1dbs p1db 50
vp2 p2s 0 pulse(0 {vdd} 20.425n 0.15n 0.15n 18.85n 40n)
rp2 p2s p2 50
vp2b p2bs 0 pulse({vdd} 0 20.425n 0.15n 0.15n 18.85n 40n)
rp2b p2bs p2b 50
vp2d p2ds 0 pulse(0 {vdd} 20.725n 0.15n 0.15n 18.85n 40n)
rp2d p2ds p2d 50
vp2db p2dbs 0 pulse({vdd} 0 20.725n 0.15n 0.15n 18.85n 40n)
rp2db p2dbs p2db 50
* reset off
vrst rst 0 0
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50
* decision alternating +1, -1: dp in even clocks, dn in odd clocks, timed by p2d
vdp dps 0 pulse(0 {vdd} 20.725n 0.15n 0.15n 18.85n 80n)
rdp dps dp 50
vdpb dpbs 0 pulse({vdd} 0 20.725n 0.15n 0.15n 18.85n 80n)
rdpb dpbs dpb 50
vdn dns 0 pulse(0 {vdd} 60.725n 0.15n 0.15n 18.85n 80n)
rdn dns dn 50
vdnb dnbs 0 pulse({vdd} 0 60.725n 0.15n 0.15n 18.85n 80n)
rdnb dnbs dnb 50

* ---- integ1's network, its summing nodes and outputs held as the OTA holds them in operation ----
xt vdd 0 vinp vinn vrefp vrefn vcm x2p x2n outp outn sgp sgn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+ integ1_sc

.save v(xt.tp1p) v(xt.bp1p) v(xt.tp1n) v(xt.bp1n)
* bootsw overstress: the inner nodes of both switches (xs1p, xs1n); their pins are saved above or are the clocks
.save v(vdd) v(vinp) v(vinn) v(p1d) v(p1db)
.save v(xt.xs1p.g) v(xt.xs1p.bot) v(xt.xs1p.top) v(xt.xs1p.x) v(xt.xs1p.dm) v(xt.xs1p.nd)
.save v(xt.xs1n.g) v(xt.xs1n.bot) v(xt.xs1n.top) v(xt.xs1n.x) v(xt.xs1n.dm) v(xt.xs1n.nd)
.control
let bootsw_vmax_v = 0
let bootsw_vgsub_v = 0
let run = 0
while run < 2
tran 0.05n 2720n 0 0.1n
if run = 0
let vd = v(xt.tp1p) - v(xt.bp1p) - v(xt.tp1n) + v(xt.bp1n)
let sv = vector(64)
let k = 0
while k < 64
  let tk = 19.7e-9 + (k + 4) * 40e-9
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
* ---- largest |voltage| across a terminal pair of any bootsw device (both switches), over the whole run ----
* Pairs of M1-M15 (d g s b; NMOS bulk vss, PMOS bulk top) and C1, as node differences: vi in, vo out, vg gate,
* vb C1 bottom, vt C1 top, vx M5's gate, vm M9/M10 node, vn M11's gate, vc clk, vcb clkb, vs vdd (vss = 0).
* The gate to substrate of M1, M2, M7 (gate-bulk) and M9 (drain-bulk junction), in + about 0.8 VDD while on, is
* printed apart as bootsw_vgsub_v: the channel of M1, M2, M7 is then inverted, so their oxide sees Vgs and Vgd.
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
  let pmax = vecmax(abs(vg))
  let bootsw_vgsub_v = bootsw_vgsub_v + (pmax - bootsw_vgsub_v) * (pmax gt bootsw_vgsub_v)
  let k = k + 1
end
* second run: full scale, 0.3 V per side
alter @vip[sin] = [ 0.6 0.3 390.625k 0 0 0 ]
alter @vin[sin] = [ 0.6 -0.3 390.625k 0 0 0 ]
let run = run + 1
end
print bootsw_vmax_v bootsw_vgsub_v
.endc
.end
