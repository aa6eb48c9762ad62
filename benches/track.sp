* track: phase-1 tracking of a -6 dBFS 390.625 kHz input through bootsw onto Cs1 = 0.5 pF, as in integ1.
* The input branch of integ1 (both halves) with its own switch sizes: bootsw on p1d, top plate to VREFN on p1,
* top plate to a held summing node (0.3 V) on p2, DAC switches on the bottom plate driven by an alternating decision.
* The charge sampled on Cs1, as the voltage across it, is read at the end of each p1d (after the top plate opened):
* 64 samples of one input period (fs/64, coherent), after 4 clocks of warm-up; a 64-point DFT gives the harmonics.
* Prints hd2_db, hd3_db (distance below the carrier, dB) and harm_db, the smaller of the two.

* ---- supply and references (5 ohm reference buffers with 100 pF decoupling) ----
vsup vdd 0 {vdd}
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
* the held summing node of phase 2: 0.3 V through 100 ohm (an OTA's closed-loop output impedance)
vsg vsgs 0 0.3
rsg vsgs sg 100
csg sg 0 2p

* ---- input: 0.15 V per side around 0.6 V (0.3 V peak differential = -6 dBFS), 100 ohm each side ----
vip vips 0 sin(0.6 0.15 390.625k 0 0 0)
rip vips vinp 100
vin vins 0 sin(0.6 -0.15 390.625k 0 0 0)
rin vins vinn 100

* ---- clocks: 150 ps edges, 50 ohm; 50 % points: p1 0.5/19.5 ns, p1d 0.8/19.8, p2 20.5/39.5, p2d 20.8/39.8 ----
vp1 p1s 0 pulse(0 {vdd} 0.425n 0.15n 0.15n 18.85n 40n)
rp1 p1s p1 50
vp1d p1ds 0 pulse(0 {vdd} 0.725n 0.15n 0.15n 18.85n 40n)
rp1d p1ds p1d 50
vp1db p1dbs 0 pulse({vdd} 0 0.725n 0.15n 0.15n 18.85n 40n)
rp1db p1dbs p1db 50
vp2 p2s 0 pulse(0 {vdd} 20.425n 0.15n 0.15n 18.85n 40n)
rp2 p2s p2 50
* decision alternating +1, -1: dp in even clocks, dn in odd clocks, timed by p2d
vdp dps 0 pulse(0 {vdd} 20.725n 0.15n 0.15n 18.85n 80n)
rdp dps dp 50
vdpb dpbs 0 pulse({vdd} 0 20.725n 0.15n 0.15n 18.85n 80n)
rdpb dpbs dpb 50
vdn dns 0 pulse(0 {vdd} 60.725n 0.15n 0.15n 18.85n 80n)
rdn dns dn 50
vdnb dnbs 0 pulse({vdd} 0 60.725n 0.15n 0.15n 18.85n 80n)
rdnb dnbs dnb 50

* ---- the Cs1 branch of integ1, p half: the same devices and wire loads as netlists/integ1.spice (keep in step) ----
xswp vdd 0 vinp bpp p1d p1db bootsw
xcsp tpp bpp cap_cmim w=18.2u l=18.2u m=1
xtap tpp p1 vrefn 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xtbp tpp p2 sg 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xdpp vrefp dpb bpp vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xdnp bpp dn vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xcbpp bpp 0 cparasitic C=15f
xctpp tpp 0 cparasitic C=3f
* ---- n half: DAC the other way ----
xswn vdd 0 vinn bpn p1d p1db bootsw
xcsn tpn bpn cap_cmim w=18.2u l=18.2u m=1
xtan tpn p1 vrefn 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xtbn tpn p2 sg 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xdpn vrefp dnb bpn vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xdnn bpn dp vrefn 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xcbpn bpn 0 cparasitic C=15f
xctpn tpn 0 cparasitic C=3f

.save v(tpp) v(bpp) v(tpn) v(bpn)

.control
tran 0.05n 2720n 0 0.1n
let vd = v(tpp) - v(bpp) - v(tpn) + v(bpn)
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
.endc
.end
