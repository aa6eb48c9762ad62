* int2_noise: second integrator's amplifier noise
* An estimate from .noise with integ2 frozen in phase 2: ngspice has no periodic noise analysis.

* Include the blocks
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice

* Supply
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* Feed the references through 20 ohm; integ2's DAC references carry the test signal VSIG
VREFP vrefp0 0 0.9
RREFP vrefp0 vrefp 20
VREFN vrefn0 0 0.3
RREFN vrefn0 vrefn 20
VSIG sig 0 dc 0 ac 1
VRP2 rp2x 0 0.9
ERP2 rp2 rp2x sig 0 0.5
RRP2 rp2 vrefp2 20
VRN2 rn2x 0 0.3
ERN2 rn2 rn2x sig 0 -0.5
RRN2 rn2 vrefn2 20
* Hold the phase-2 controls: on = vdd through 100 ohm, off = 0
RHI vdd hi 100
VLO lo 0 0
* Hold x1 (and integ1's input) at 0.6 V through 100 ohm
VIN vin0 0 0.6
RIN vin0 vin 100
* Bias cell on 10 uA: VCM, ib2 for ota2, ib1 for the loading ota1
IREF vdd iref 10u
XBIAS vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* Freeze integ2 in phase 2, closed around ota2
* (controls p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb)
XSC vdd 0 vin vin vrefp2 vrefn2 vcm outp outn sump sumn lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ2_sc
XOTA vdda 0 sump sumn outp outn vcm ib2 ota2
* Hold the summing nodes at 0.3 V with a weak noiseless servo (bench only, open above 1 Hz)
LHOLDP sump hp 1T
LHOLDN sumn hn 1T
VSV sv 0 0.266667
RSV1 sv hp 10Meg noisy=0
RSV2 outn hp 90Meg noisy=0
RSV3 sv hn 10Meg noisy=0
RSV4 outp hn 90Meg noisy=0

* Load with the quantizer (clkq low), integ1 frozen in phase 2 and the 15 fF x2 wire
XQ vdd 0 outp outn lo lo q dout quantizer
XSC1 vdd 0 vin vin vrefp vrefn vcm outp outn y1p y1n s1p s1n lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ1_sc
XOTA1 vdd 0 s1p s1n y1p y1n vcm ib1 ota1
LH1P s1p h1p 1T
LH1N s1n h1n 1T
VSV1 sv1 0 0.266667
RSV11 sv1 h1p 10Meg noisy=0
RSV12 y1n h1p 90Meg noisy=0
RSV13 sv1 h1n 10Meg noisy=0
RSV14 y1p h1n 90Meg noisy=0
XCW1 outp 0 cparasitic C=15f
XCW2 outn 0 cparasitic C=15f

* Form held = e2p - e2n, the charge kept on Ci2: Cs2, Cd2, Ctp, Ctd over Ci2 at cap_typ (within 0.1 % elsewhere)
EH1 h1 0 xsc.tp2p xsc.bp2p 0.16678
EH2 h2 h1 xsc.tp2n xsc.bp2n -0.16678
EH3 h3 h2 xsc.tdp xsc.bdp 0.08326
EH4 h4 h3 xsc.tdn xsc.bdn -0.08326
EH5 h5 h4 xsc.tp2p 0 0.0027
EH6 h6 h5 xsc.tp2n 0 -0.0027
EH7 h7 h6 xsc.tdp 0 0.0027
EH8 held h7 xsc.tdn 0 -0.0027
* Form lfo = (1/fs) d(held)/dt, for the shaped low-frequency part (noiseless)
CD held hdc 1n
VDS hdc 0 0
HD lfo 0 VDS 40
* Read the temperature
BT tc 0 v=temper

* Start at the balanced point
.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.3 v(sumn)=0.3 v(y1p)=0.6 v(y1n)=0.6 v(s1p)=0.3 v(s1n)=0.3

.control
let osr = 32
let vfs = 0.6
let psig = 0.045
let a1 = 0.25
* Read the operating point
op
setplot const
let ota_mw = -op1.i(VDDA) * op1.vdda * 1e3
let ocm_mv = (op1.outp + op1.outn) * 500
let vod_mv = (op1.outp - op1.outn) * 1e3
let temp_c = op1.tc
print ota_mw ocm_mv vod_mv temp_c
* Integrate the output noise, for comparison (noise1, noise2)
noise v(outp, outn) VSIG dec 10 1k 10G
setplot const
let out2_all_uv = noise2.onoise_total * 1e6
* Integrate the held noise, with its summary by device for noise_split.py (noise3, noise4)
noise v(held) VSIG dec 10 1k 10G 1
set filetype=ascii
write int2_held.raw
setplot const
let b2_gain = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
let a2_gain = b2_gain * 125.12 / 62.46
let held2_all_uv = noise4.onoise_total * 1e6
let amp2_all_vn_uv = held2_all_uv / a2_gain
let amp2_all_vn_fs = amp2_all_vn_uv * 1e-6 / vfs
* Integrate the shaped low-frequency part over the band, with its summary (noise5, noise6)
noise v(lfo) VSIG dec 10 1k 390.6k 1
write int2_lf.raw
setplot const
let amp2_all_lf_v2 = (noise6.onoise_total / a2_gain / a1)^2
let amp2_all_inband_v2 = (amp2_all_vn_uv * 1e-6)^2 * pi^2 / (3 * osr^3) / a1^2 + amp2_all_lf_v2
let amp2_all_inband_db = 10 * log10(psig / amp2_all_inband_v2)
print b2_gain a2_gain out2_all_uv held2_all_uv amp2_all_vn_uv amp2_all_vn_fs amp2_all_lf_v2 amp2_all_inband_v2
print amp2_all_inband_db
.endc
.end
