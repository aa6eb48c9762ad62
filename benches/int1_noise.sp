* int1_noise: first integrator's amplifier noise
* An estimate from .noise with integ1 frozen in phase 2: ngspice has no periodic noise analysis.

* Include the integrators, and the leaf cells' schematics (signoff drops those a configuration lists)
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../build/cells/bootsw.spice
.include ../build/cells/ota2.spice
.include ../build/cells/bias.spice

* Supply
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* Feed the references through 20 ohm; integ1's DAC references carry the test signal VSIG (u)
VREFP vrefp0 0 0.9
RREFP vrefp0 vrefp 20
VREFN vrefn0 0 0.3
RREFN vrefn0 vrefn 20
VSIG sig 0 dc 0 ac 1
VRP1 rp1x 0 0.9
ERP1 rp1 rp1x sig 0 0.5
RRP1 rp1 vrefp1 20
VRN1 rn1x 0 0.3
ERN1 rn1 rn1x sig 0 -0.5
RRN1 rn1 vrefn1 20
* Hold the phase-2 controls: on = vdd through 100 ohm, off = 0
RHI vdd hi 100
VLO lo 0 0
* Hold the input and x2 at 0.6 V through 100 ohm
VIN vin0 0 0.6
RIN vin0 vin 100
VX2 x20 0 0.6
RX2 x20 x2 100
* Bias cell on 10 uA: VCM, ib1 for ota1, ib2 for the loading ota2
IREF vdd iref 10u
XBIAS vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* Freeze integ1 in phase 2, closed around ota1
* (controls p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb)
XSC vdd 0 vin vin vrefp1 vrefn1 vcm x2 x2 outp outn sump sumn lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ1_sc
XOTA vdda 0 sump sumn outp outn vcm ib1 ota1
* Hold the summing nodes at 0.3 V with a weak noiseless servo (bench only, open above 1 Hz)
LHOLDP sump hp 1T
LHOLDN sumn hn 1T
VSV sv 0 0.266667
RSV1 sv hp 10Meg noisy=0
RSV2 outn hp 90Meg noisy=0
RSV3 sv hn 10Meg noisy=0
RSV4 outp hn 90Meg noisy=0

* Load with integ2 frozen in phase 2 and the 15 fF x1 wire
XSC2 vdd 0 outp outn vrefp vrefn vcm y2p y2n s2p s2n lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ2_sc
XOTA2 vdd 0 s2p s2n y2p y2n vcm ib2 ota2
LH2P s2p h2p 1T
LH2N s2n h2n 1T
VSV2 sv2 0 0.266667
RSV21 sv2 h2p 10Meg noisy=0
RSV22 y2n h2p 90Meg noisy=0
RSV23 sv2 h2n 10Meg noisy=0
RSV24 y2p h2n 90Meg noisy=0
XCW1 outp 0 cparasitic C=15f
XCW2 outn 0 cparasitic C=15f

* Form held = e1p - e1n, the charge kept on Ci1: Cs1, Ctp, Cg over Ci1 at cap_typ (within 0.1 % elsewhere)
EH1 h1 0 xsc.tp1p xsc.bp1p 0.24991
EH2 h2 h1 xsc.tp1n xsc.bp1n -0.24991
EH3 h3 h2 xsc.tp1p 0 0.0015
EH4 h4 h3 xsc.tp1n 0 -0.0015
EH5 h5 h4 xsc.tgn xsc.bgn 0.019228
EH6 held h5 xsc.tgp xsc.bgp -0.019228
* Read the temperature, for kT/C
BT tc 0 v=temper

* Start at the balanced point
.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.3 v(sumn)=0.3 v(y2p)=0.6 v(y2n)=0.6 v(s2p)=0.3 v(s2n)=0.3

.control
let osr = 32
let vfs = 0.6
let psig = 0.045
* Read the operating point and Cs1's kT/C
op
setplot const
let ota_mw = -op1.i(VDDA) * op1.vdda * 1e3
let ocm_mv = (op1.outp + op1.outn) * 500
let vod_mv = (op1.outp - op1.outn) * 1e3
let temp_c = op1.tc
print ota_mw ocm_mv vod_mv temp_c
let cs1_pf = @c.xsc.xcs1p.c1[capacitance] * 1e12
let kt = 1.380649e-23 * (temp_c + 273.15)
let ktc_inband_v2 = 4 * kt / (cs1_pf * 1e-12 * osr)
let ktc_inband_db = 10 * log10(psig / ktc_inband_v2)
* Integrate the output noise, for comparison (noise1, noise2)
noise v(outp, outn) VSIG dec 10 1k 10G
setplot const
let out1_all_uv = noise2.onoise_total * 1e6
* Integrate the held noise, with its summary by device for noise_split.py (noise3, noise4)
noise v(held) VSIG dec 10 1k 10G 1
set filetype=ascii
write int1_held.raw
setplot const
let a1_gain = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
let held1_all_uv = noise4.onoise_total * 1e6
let amp1_all_vn_uv = held1_all_uv / a1_gain
let amp1_all_vn_fs = amp1_all_vn_uv * 1e-6 / vfs
* Integrate its low-frequency part over the band, with its summary (noise5, noise6)
noise v(held) VSIG dec 10 1k 390.6k 1
write int1_lf.raw
setplot const
let amp1_all_lf_v2 = (noise6.onoise_total / a1_gain)^2
let amp1_all_inband_v2 = (amp1_all_vn_uv * 1e-6)^2 / osr + amp1_all_lf_v2
let amp1_all_inband_db = 10 * log10(psig / amp1_all_inband_v2)
let amp1_all_vn_eq_fs = sqrt(amp1_all_inband_v2 * osr) / vfs
print a1_gain out1_all_uv held1_all_uv amp1_all_vn_uv amp1_all_vn_fs amp1_all_lf_v2 amp1_all_inband_v2
print amp1_all_inband_db amp1_all_vn_eq_fs cs1_pf ktc_inband_v2 ktc_inband_db
.endc
.end
