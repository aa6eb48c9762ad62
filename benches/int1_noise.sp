* int1_noise: amplifier-noise estimate from .noise for the first integrator (ota1 in integ1), for the model and the budget
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked integrator
* is an estimate from .noise: integ1 frozen in phase 2 (charge transfer; p2, p2d, dp, p1b, p1db, dnb, rstb high; p1, p1d,
* dn, p2b, p2db, dpb, rst low), as int1_ac freezes it, with ota1 closing the loop (not broken), loaded by integ2 frozen in
* the same phase and the modulator's 15 fF x1 wire, at the operating point of the balanced state (outputs at 0.6 V,
* summing nodes at 0.3 V).
*
* What the integrator keeps. When phase 2 ends, the top-plate switches (xm2t of Cs1, xmg2 of Cg) open, and the charge
* Q of the island they leave (a summing node with its Ci1 plate, the OTA gate, wires) is what the integrator carries on:
* from then on x1 = -Q/Ci1 + constant. The island conducts only through those switches, so its charge noise is minus
* the charge noise on the far side of them, the top-plate nodes: per output, p side (outp, island sumn, branches tp1p
* and tgn):
*   e1p = [Cs1 (v(tp1p) - v(bp1p)) + Ctp v(tp1p) + Cg (v(tgn) - v(bgn))] / Ci1,   and e1 = e1p - e1n.
* This is what node `held` forms (noiseless E sources). With the OTA's input noise vn alone and the OTA fast, the
* summing node sits at -vn and the bottom plates at AC ground, so e1 = -vn (Cs1 + Ctp + Cg) / Ci1: the part of the
* output noise vn (1 + (Cs1 + Cp)/Ci1) that the summing node itself carries (vn (1 + Cp/Ci1), Cp the island's own
* capacitance, the OTA gate included) does not stay, which is why the output noise over a1 would overstate it.
* The held value is the frozen circuit's stationary noise at the instant the switches open (phase 2, 18 ns, is several
* closed-loop time constants), so its variance is the .noise spectrum of `held` integrated over all frequencies,
* 1 kHz - 10 GHz here. Phase-1 noise of ota1 reaches x1 while integ2 samples it, but is not integrated by integ1; it
* enters the loop at the x1 point and is first-order shaped (as int2_noise's figure is): not counted here.
*
* Referral to the input. In phase 2 the input u is present only as the charge it left on Cs1, i.e. as a source in
* series with Cs1's bottom plate, where the DAC reference sits in phase 2. VSIG drives the references of integ1's DAC
* differentially (VREFP + vsig/2, VREFN - vsig/2, noiseless E sources), so the .noise gain from VSIG to `held` is the
* signal gain from u to x1, a1 = Cs1/Ci1; a1_gain prints it at 1 kHz. The noise added to u each clock is
* e1 / a1, in volts rms differential (amp1_vn_uv) and in units of full scale 0.6 V (amp1_vn_fs).
* In band: a white sampled noise spreads over 0 - fs/2 and the 390.6 kHz band holds 1/OSR of it. The low-frequency
* part of the density (ota1's flicker, its corner near 0.5 MHz at tt) is not aliased white noise: it stays where it
* is, so the input-referred density integrated over 1 kHz - 390.6 kHz (amp1_all_lf_v2) is added:
*   amp1_all_inband_v2 = (e1 / a1)^2 / OSR + amp1_all_lf_v2   (the white floor inside the band is counted twice: a few %),
*   amp1_all_inband_db = 10 log10(0.045 V^2 / amp1_all_inband_v2), below the -6 dBFS sine (0.3 V amplitude
*   differential), and amp1_all_vn_eq_fs = sqrt(OSR amp1_all_inband_v2) / 0.6, the white noise per clock that puts the
*   same power in band (a model that adds white noise alone takes this one).
* For comparison, kT/C of Cs1 over both phases in band: ktc_inband_v2 = 4 k T / (Cs1 OSR), at the run's temperature and
* the run's Cs1 (cs1_pf, read from the capacitor: 0.5 pF at cap_typ, 10 % more at cap_wcs).
*
* Which devices make the noise. Figures named *_all are of every device of the frozen circuit: ota1 (with its CMFB, its
* bias branch and their poly resistors: the kit's rppd and rhigh, r3_cmc models, make 4kTR noise in .noise, so their
* share is in), integ1's switches and capacitors in phase 2 (part of the kT/C), the bias cell, the load and the bench's
* sources. The post script benches/noise_split.py splits the integrated noise by top-level instance from the summaries
* this deck writes (int1_held.raw, int1_lf.raw) and prints ota1's own share (instance xota): amp1_vn_uv, amp1_vn_fs,
* amp1_lf_v2, amp1_inband_v2, amp1_inband_db, amp1_vn_eq_fs, amp1_share_pct, and sw1_vn_uv (integ1's switches in
* phase 2, referred to u: near sqrt(2 k T / Cs1 x 2 sides), the phase-2 half of the kT/C).
*
* Bench-only ideal parts, none of them in the IP: LHOLD* (1 TH) hold the floating summing nodes at their DC point and
* are open above 1 Hz; RSV* (10 Meg / 90 Meg, noiseless: noisy=0) close a weak DC servo through them (gates =
* 0.9 Vsv + 0.1 x opposite output: summing nodes at 0.3 V, outputs at 0.6 V, whatever the OTA's offset), as in int1_ac;
* the loading integ2's summing nodes are held the same way. E* are noiseless. Sources have a real impedance (20 ohm
* references, 100 ohm switch controls, 100 ohm input), whose noise is in the *_all figures.
* Figures: a1_gain, out1_all_uv, held1_all_uv, amp1_all_vn_uv, amp1_all_vn_fs, amp1_all_lf_v2, amp1_all_inband_v2,
* amp1_all_inband_db, amp1_all_vn_eq_fs, cs1_pf, ktc_inband_v2, ktc_inband_db; the post script's; op: ota_mw, ocm_mv,
* vod_mv, temp_c.


.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
* leaf cells' schematic netlists, for configurations that list ota1 alone (signoff drops the copies it lists)
.include ../build/cells/bootsw.spice
.include ../build/cells/ota2.spice
.include ../build/cells/bias.spice

VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* ---- references: VREFP 0.9 V, VREFN 0.3 V through 20 ohm for the bias cell and the loading integ2; integ1's own
*      DAC references carry the differential test signal VSIG (u, as it stands in series with Cs1 in phase 2) ----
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
* phase-2 controls held: on = vdd through 100 ohm, off = 0
RHI vdd hi 100
VLO lo 0 0
* input and x2 at their 0.6 V common mode through 100 ohm (the bootsw and the Cg sampling gates are off in phase 2)
VIN vin0 0 0.6
RIN vin0 vin 100
VX2 x20 0 0.6
RX2 x20 x2 100
* the bias cell, fed 10 uA as in the modulator: VCM, 20 uA from ib1 for ota1, 10 uA from ib2 for the loading ota2
IREF vdd iref 10u
XBIAS vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* ---- integ1: its network frozen in phase 2 (port order of the controls: p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
*      rst rstb = lo hi lo hi hi lo hi lo hi lo lo hi lo hi) and ota1 closing the loop, as integ1 does ----
XSC vdd 0 vin vin vrefp1 vrefn1 vcm x2 x2 outp outn sump sumn lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ1_sc
XOTA vdda 0 sump sumn outp outn vcm ib1 ota1
LHOLDP sump hp 1T
LHOLDN sumn hn 1T
VSV sv 0 0.266667
RSV1 sv hp 10Meg noisy=0
RSV2 outn hp 90Meg noisy=0
RSV3 sv hn 10Meg noisy=0
RSV4 outp hn 90Meg noisy=0

* ---- the load: integ2 frozen in the same phase 2 (its x1 bootsw off), summing nodes held as above, and the x1 wire ----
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

* ---- held = e1p - e1n (see above), coefficients over Ci1 = 1999.5 fF at cap_typ: Cs1 499.7 fF (0.24991), Ctp = the
*      3 fF top-plate wire (0.0015), Cg 12.81 fF (0.006407); cap_wcs / cap_bcs move these ratios by under 0.1 % ----
EH1 h1 0 xsc.tp1p xsc.bp1p 0.24991
EH2 h2 h1 xsc.tp1n xsc.bp1n -0.24991
EH3 h3 h2 xsc.tp1p 0 0.0015
EH4 h4 h3 xsc.tp1n 0 -0.0015
EH5 h5 h4 xsc.tgn xsc.bgn 0.006407
EH6 held h5 xsc.tgp xsc.bgp -0.006407
* the run's temperature, for kT/C
BT tc 0 v=temper

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.3 v(sumn)=0.3 v(y2p)=0.6 v(y2n)=0.6 v(s2p)=0.3 v(s2n)=0.3

.control
let osr = 32
let vfs = 0.6
let psig = 0.045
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
* the differential output, for comparison (plots noise1, noise2)
noise v(outp, outn) VSIG dec 10 1k 10G
setplot const
let out1_all_uv = noise2.onoise_total * 1e6
* the held charge over Ci1, with the summary by device for the post script (plots noise3, noise4)
noise v(held) VSIG dec 10 1k 10G 1
set filetype=ascii
write int1_held.raw
setplot const
let a1_gain = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
let held1_all_uv = noise4.onoise_total * 1e6
let amp1_all_vn_uv = held1_all_uv / a1_gain
let amp1_all_vn_fs = amp1_all_vn_uv * 1e-6 / vfs
* the low-frequency part of the held noise over the band, summary by device for the post script (noise5, noise6)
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
