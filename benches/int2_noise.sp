* int2_noise: amplifier-noise estimate from .noise for the second integrator (ota2 in integ2), for the model and the budget
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked integrator
* is an estimate from .noise: integ2 frozen in phase 2 (charge transfer; p2, p2d, dp, p1b, p1db, dnb, rstb high; p1, p1d,
* dn, p2b, p2db, dpb, rst low), as int2_ac freezes it, with ota2 closing the loop (not broken), loaded as in the
* modulator by the quantizer (clkq low: the StrongARM in reset), integ1 frozen in the same phase and the 15 fF x2 wire,
* at the operating point of the balanced state (outputs at 0.6 V, summing nodes at 0.3 V).
*
* What the integrator keeps (the construction of int1_noise). When phase 2 ends, the top-plate switches of Cs2 and Cd2
* open and the charge Q of the island they leave (a summing node, its Ci2 plate, the OTA gate, wires) is carried on:
* x2 = -Q/Ci2 + constant. The island conducts only through those switches, so its charge noise is minus that of the
* top-plate nodes on their far side; per output, p side (outp, island sumn, branches tp2p and tdp):
*   e2p = [Cs2 (v(tp2p) - v(bp2p)) + Ctp v(tp2p) + Cd2 (v(tdp) - v(bdp)) + Ctd v(tdp)] / Ci2,   e2 = e2p - e2n,
* formed by node `held` (noiseless E sources). With the OTA's input noise vn alone, e2 = -vn (Cs2 + Cd2 + Ctp + Ctd)/Ci2.
* Its variance is the .noise spectrum of `held` integrated over 1 kHz - 10 GHz (the stationary noise of phase 2, 18 ns,
* several closed-loop time constants, at the instant the switches open).
*
* Referral to x1. In phase 2, x1 is present only as the charge it left on Cs2, a source in series with Cs2's bottom
* plate; that plate is tied to VCM in phase 2 through the network's single vcm port, shared by both sides, so a
* differential source cannot stand there without changing the network. Cd2's bottom plate, on the DAC references in
* phase 2, is the same construction one capacitor over: VSIG drives integ2's own DAC references differentially (VREFP +
* vsig/2, VREFN - vsig/2, noiseless E sources) and the .noise gain from VSIG to `held` is b2 = Cd2/Ci2 (b2_gain, at
* 1 kHz); the gain from x1 is a2 = b2 Cs2/Cd2, Cs2/Cd2 = 250.1/125.1 fF (both cap_cmim, their ratio the same at every
* cap corner to 0.1 %). The noise added to x1 each clock is e2 / a2: amp2_vn_uv (volts rms differential) and amp2_vn_fs
* (units of full scale, 0.6 V), the figure the model adds to x1.
* In band at the modulator's input: noise added to x1 reaches u divided by integ1's gain a1 z^-1/(1 - z^-1), that is
* first-order shaped; a white sequence of variance s^2 keeps pi^2/(3 OSR^3) of itself in band after |1 - z^-1|^2, so
*   amp2_all_inband_v2 = (e2/a2)^2 pi^2 / (3 OSR^3) / a1^2 + amp2_all_lf_v2,  a1 = 0.25 (amp2_all_lf_v2 below),
*   amp2_all_inband_db = 10 log10(0.045 V^2 / amp2_all_inband_v2), below the -6 dBFS sine (0.3 V amplitude differential).
* The low-frequency (flicker) part of the density is not aliased white noise: it is shaped the same way, by
* |1 - z^-1|^2 = (2 sin(pi f/fs))^2, close to (2 pi f/fs)^2 in band (0.1 % at the band edge). Node `lfo` is d(held)/dt
* times 1/fs (capacitor CD into the 0 V source VDS, read by the noiseless HD: i(VDS) x 40 ohm = j w 40 ns v(held)), so
* its noise integrated over 1 kHz - 390.6 kHz, over (a2 a1)^2, is the shaped low-frequency part at u: amp2_all_lf_v2.
*
* Which devices make the noise. *_all figures are of every device of the frozen circuit: ota2 (with its CMFB, its bias
* branch and their poly resistors, which make 4kTR noise in this kit), integ2's switches in phase 2 (part of the kT/C),
* the bias cell, the load and the bench's sources. benches/noise_split.py (post script) splits the integrated noise by
* top-level instance from the summaries this deck writes (int2_held.raw, int2_lf.raw) and prints ota2's own share
* (instance xota): amp2_vn_uv, amp2_vn_fs, amp2_lf_v2, amp2_inband_v2, amp2_inband_db.
*
* Bench-only ideal parts, none of them in the IP: LHOLD*, LH1* (1 TH) hold the floating summing nodes (of the OTA under
* test and of the loading integ1) at their DC point and are open above 1 Hz; RSV* (10 Meg / 90 Meg, noiseless: noisy=0)
* close a weak DC servo through them (summing nodes at 0.3 V, outputs at 0.6 V), as in int2_ac. E* are noiseless.
* Sources have a real impedance (20 ohm references, 100 ohm switch controls and x1), whose noise is in the *_all figures.
* Figures: b2_gain, a2_gain, out2_all_uv, held2_all_uv, amp2_all_vn_uv, amp2_all_vn_fs, amp2_all_inband_v2,
* amp2_all_inband_db, amp2_all_lf_v2; the post script's amp2_*; op: ota_mw, ocm_mv, vod_mv, temp_c.


.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice

VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* ---- references: VREFP 0.9 V, VREFN 0.3 V through 20 ohm for the bias cell and the loading integ1; integ2's own
*      DAC references carry the differential test signal VSIG ----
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
* phase-2 controls held: on = vdd through 100 ohm, off = 0
RHI vdd hi 100
VLO lo 0 0
* x1 (and integ1's input) at the 0.6 V common mode through 100 ohm (the x1 bootsw are off in phase 2)
VIN vin0 0 0.6
RIN vin0 vin 100
* the bias cell, fed 10 uA as in the modulator: VCM, 10 uA from ib2 for ota2, 20 uA from ib1 for the loading ota1
IREF vdd iref 10u
XBIAS vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* ---- integ2: its network frozen in phase 2 (controls p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb =
*      lo hi lo hi hi lo hi lo hi lo lo hi lo hi) and ota2 closing the loop, as integ2 does ----
XSC vdd 0 vin vin vrefp2 vrefn2 vcm outp outn sump sumn lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ2_sc
XOTA vdda 0 sump sumn outp outn vcm ib2 ota2
LHOLDP sump hp 1T
LHOLDN sumn hn 1T
VSV sv 0 0.266667
RSV1 sv hp 10Meg noisy=0
RSV2 outn hp 90Meg noisy=0
RSV3 sv hn 10Meg noisy=0
RSV4 outp hn 90Meg noisy=0

* ---- the load: the quantizer (clkq low, rst low), integ1 frozen in phase 2 (its x2 gates off; summing nodes held as
*      above) and the x2 wire ----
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

* ---- held = e2p - e2n, coefficients over Ci2 = 499.7 fF at cap_typ: Cs2 250.1 fF (0.50050), Cd2 125.1 fF (0.25035),
*      the 2 fF top-plate wires Ctp, Ctd (0.0040 each); cap_wcs / cap_bcs move these ratios by under 0.1 % ----
EH1 h1 0 xsc.tp2p xsc.bp2p 0.50050
EH2 h2 h1 xsc.tp2n xsc.bp2n -0.50050
EH3 h3 h2 xsc.tdp xsc.bdp 0.25035
EH4 h4 h3 xsc.tdn xsc.bdn -0.25035
EH5 h5 h4 xsc.tp2p 0 0.0040
EH6 h6 h5 xsc.tp2n 0 -0.0040
EH7 h7 h6 xsc.tdp 0 0.0040
EH8 held h7 xsc.tdn 0 -0.0040
* lfo = (1/fs) d(held)/dt, for the shaped low-frequency part (CD, VDS, HD noiseless)
CD held hdc 1n
VDS hdc 0 0
HD lfo 0 VDS 40
* the run's temperature
BT tc 0 v=temper

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.3 v(sumn)=0.3 v(y1p)=0.6 v(y1n)=0.6 v(s1p)=0.3 v(s1n)=0.3

.control
let osr = 32
let vfs = 0.6
let psig = 0.045
let a1 = 0.25
op
setplot const
let ota_mw = -op1.i(VDDA) * op1.vdda * 1e3
let ocm_mv = (op1.outp + op1.outn) * 500
let vod_mv = (op1.outp - op1.outn) * 1e3
let temp_c = op1.tc
print ota_mw ocm_mv vod_mv temp_c
* the differential output, for comparison (plots noise1, noise2)
noise v(outp, outn) VSIG dec 10 1k 10G
setplot const
let out2_all_uv = noise2.onoise_total * 1e6
* the held charge over Ci2, with the summary by device for the post script (plots noise3, noise4)
noise v(held) VSIG dec 10 1k 10G 1
set filetype=ascii
write int2_held.raw
setplot const
let b2_gain = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
let a2_gain = b2_gain * 250.1 / 125.1
let held2_all_uv = noise4.onoise_total * 1e6
let amp2_all_vn_uv = held2_all_uv / a2_gain
let amp2_all_vn_fs = amp2_all_vn_uv * 1e-6 / vfs
* the low-frequency part over the band, first-order shaped, summary by device for the post script (noise5, noise6)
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
