* int1_ac: ota1 inside the first integrator, frozen in phase 2 (p2, p2d, dp on; p1, p1d, dn off; rst off), loop broken for AC
* Four copies of the same circuit (each with its own supply, references and bias cell, so they cannot couple), one AC
* analysis around the operating point:
*   A1 balanced point (outputs at 0.6 V): the ota1's own gain v(out)/v(in) at its input pins (gain_bal_db at 1 Hz, ugf_mhz
*      where it crosses 1) with the integrator's feedback network and its phase-2 loads attached; series test voltage.
*   A2 identical, shunt test current. The differential loop is broken at the OTA's input pins (between summing node
*      and gate) by Tian's double injection, exact for a bilateral break point: T = -1 / (1 - 1 / (2 (A D - B C) + B + C)),
*      A, C the series-source currents, B, D the gate voltages of A1 (1 V) and A2 (1 A); pm_deg = 180 - |phase T| at |T| = 1.
*   B  outputs at +/-0.25 V per side (0.85 / 0.35 V), set by the DC servo: gain_sw_db; gain_db = the lower of the two.
*   C  common-mode loop: AC on the OTA's vcm pin. The two-pair CMFB sees vcm exactly where it sees the output common
*      mode (each pair: output gate against vcm gate), so the output CM response is H = T/(1+T) and the CM loop gain is
*      T = H/(1-H), every load of the loop in place (the loop cannot be opened inside the cell without an access point;
*      the cell's bias replica MCR sees VCM only through its RF-CF low-pass, 10 MHz in the cell's notes, so near the
*      CM crossover (30-50 MHz) mostly the pairs do; the nearer that pole comes to the crossover, the less exact T is).
* Bench-only ideal parts, none of them in the IP: LHOLD*, LH2* (1 TH) hold the floating summing nodes (of the OTA
* under test and of the loading integrator) at their DC point and are open above 1 Hz; RSV* (10 Meg / 90 Meg) close a weak
* DC servo through them (gates = 0.9 Vsv + 0.1 x opposite output: summing nodes at 0.3 V, outputs at 0.6 V, or at +/-0.25 V
* in copy B, whatever the OTA's offset); VINJ*, IINJ* carry the test signals.
* The network around the OTA is integ1's own, integ1_sc of netlists/integ1.spice (integ1 without its OTA, the summing
* nodes as ports), frozen in phase 2: p2, p2d, dp, p1b, p1db, dnb, rstb high; p1, p1d, dn, p2b, p2db, dpb, rst low.
* Its load is the next stage as in the modulator: integ2 (integ2_sc around ota2, on the bias cell's ib2), frozen in the
* same phase 2, whose x1 bootsw are off, plus the modulator's 15 fF x1 wire on each output.
* Figures: gain_db, ugf_mhz, pm_deg, cm_pm_deg (and, for reading, gain_bal_db, gain_sw_db, loop_ugf_mhz, cm_ugf_mhz, ota_mw, the operating points)


.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
* leaf cells' schematic netlists, for configurations that list ota1 alone (signoff drops the copies it lists)
.include ../build/cells/bootsw.spice
.include ../build/cells/ota2.spice
.include ../build/cells/bias.spice

* ---- references, switch controls, bias: what the modulator gives the integrator (bench sources with a real impedance) ----
.subckt refs vdd vrefp vrefn vcm hi lo ib1 ib2 vin x2
VREFP vrefp0 0 0.9
RREFP vrefp0 vrefp 20
VREFN vrefn0 0 0.3
RREFN vrefn0 vrefn 20
* phase-2 controls held: on = vdd through 100 ohm (p2, p2d, dp, rstb, p1b, ...), off = 0 (p1, p1d, dn, rst, p2b, ...)
RHI vdd hi 100
VLO lo 0 0
* input and x2 at their 0.6 V common mode through 100 ohm
VIN vin0 0 0.6
RIN vin0 vin 100
VX2 x20 0 0.6
RX2 x20 x2 100
* the bias cell, fed 10 uA as in the modulator; it makes VCM and sinks the OTAs' bias currents (20 uA from ib1 for the
* ota1 under test, 10 uA from ib2 for the loading integ2's ota2)
IREF vdd iref 10u
XBIAS vdd 0 iref vrefp vrefn vcm ib1 ib2 bias
.ends refs

* ---- one copy: integ1's network (integ1_sc) frozen in phase 2, ota1 outside it (the caller places it between sump,
*      sumn and the injection), loaded by a frozen integ2 and the x1 wire.
*      Controls, in port order p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb: lo hi lo hi hi lo hi lo hi lo lo hi lo hi
.subckt cut1 vdd sump sumn outp outn vrefp vrefn vcm hi lo ib2 vin x2
XSC vdd 0 vin vin vrefp vrefn vcm x2 x2 outp outn sump sumn lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ1_sc
* next stage: integ2 (what netlists/integ2.spice's integ2 is: integ2_sc closed around ota2), sampling x1 in phase 1
* only, so its bootsw are off now. Its summing nodes s2p, s2n are held by the same weak DC servo as the OTA under test
* (a whole integ2 frozen in phase 2 leaves them to off-switch leakage, and the operating point failed); its outputs
* y2p, y2n carry no load here.
XSC2 vdd 0 outp outn vrefp vrefn vcm y2p y2n s2p s2n lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ2_sc
XOTA2 vdd 0 s2p s2n y2p y2n vcm ib2 ota2
LH2P s2p h2p 1T
LH2N s2n h2n 1T
VSV2 sv2 0 0.266667
RSV21 sv2 h2p 10Meg
RSV22 y2n h2p 90Meg
RSV23 sv2 h2n 10Meg
RSV24 y2p h2n 90Meg
* the modulator's x1 wire
XCW1 outp 0 cparasitic C=15f
XCW2 outn 0 cparasitic C=15f
.ends cut1

* ---- supplies: one per copy; VDDA carries copy A1's OTA alone (its power) ----
VDDA vdda 0 {vdd}
VDDT vddt 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDR vddr 0 {vdd}

* ---- copy A1: balanced, series test voltage at the OTA inputs ----
XRA vddr vrefpa vrefna vcma hia loa iba ibla vina x2a refs
XNA vddr snpa snna outpa outna vrefpa vrefna vcma hia loa ibla vina x2a cut1
VINJPA gpa snpa dc 0 ac 1
VINJNA gna snna dc 0 ac -1
XOA vdda 0 gpa gna outpa outna vcma iba ota1
LHOLDPA snpa hpa 1T
LHOLDNA snna hna 1T
VSVPA svpa 0 0.266667
VSVNA svna 0 0.266667
RSV1A svpa hpa 10Meg
RSV2A outna hpa 90Meg
RSV3A svna hna 10Meg
RSV4A outpa hna 90Meg

* ---- copy A2: balanced, shunt test current into the OTA inputs ----
XRT vddr vrefpt vrefnt vcmt hit lot ibt iblt vint x2t refs
XNT vddr snpt snnt outpt outnt vrefpt vrefnt vcmt hit lot iblt vint x2t cut1
VINJPT gpt snpt dc 0 ac 0
VINJNT gnt snnt dc 0 ac 0
IINJPT 0 gpt dc 0 ac 1
IINJNT 0 gnt dc 0 ac -1
XOT vddt 0 gpt gnt outpt outnt vcmt ibt ota1
LHOLDPT snpt hpt 1T
LHOLDNT snnt hnt 1T
VSVPT svpt 0 0.266667
VSVNT svnt 0 0.266667
RSV1T svpt hpt 10Meg
RSV2T outnt hpt 90Meg
RSV3T svnt hnt 10Meg
RSV4T outpt hnt 90Meg

* ---- copy B: outputs at +/-0.25 V per side through the servo (alpha = 0.1: DC loop gain about A/10) ----
XRB vddr vrefpb vrefnb vcmb hib lob ibb iblb vinb x2b refs
XNB vddr snpb snnb outpb outnb vrefpb vrefnb vcmb hib lob iblb vinb x2b cut1
VINJPB gpb snpb dc 0 ac 1
VINJNB gnb snnb dc 0 ac -1
XOB vddb 0 gpb gnb outpb outnb vcmb ibb ota1
LHOLDPB snpb hpb 1T
LHOLDNB snnb hnb 1T
VSVPB svpb 0 0.294444
VSVNB svnb 0 0.238889
RSV1B svpb hpb 10Meg
RSV2B outnb hpb 90Meg
RSV3B svnb hnb 10Meg
RSV4B outpb hnb 90Meg

* ---- copy C: common-mode loop, AC on the OTA's vcm pin (the network keeps the bias cell's VCM) ----
XRC vddr vrefpc vrefnc vcmxc hic loc ibc iblc vinc x2c refs
XNC vddr snpc snnc outpc outnc vrefpc vrefnc vcmxc hic loc iblc vinc x2c cut1
XOC vddc 0 snpc snnc outpc outnc vcmc ibc ota1
VCMC vcmc 0 dc 0.6 ac 1
LHOLDPC snpc hpc 1T
LHOLDNC snnc hnc 1T
VSVPC svpc 0 0.266667
VSVNC svnc 0 0.266667
RSV1C svpc hpc 10Meg
RSV2C outnc hpc 90Meg
RSV3C svnc hnc 10Meg
RSV4C outpc hnc 90Meg

* initial guesses for the operating point (released once it is found): outputs at 0.6 V, summing nodes at 0.3 V, for
* the copies and for their loading integrator; without them the operating point can miss and fall to a transient one
.nodeset v(outpa)=0.6 v(outna)=0.6 v(snpa)=0.3 v(snna)=0.3 v(xna.y2p)=0.6 v(xna.y2n)=0.6 v(xna.s2p)=0.3 v(xna.s2n)=0.3
.nodeset v(outpt)=0.6 v(outnt)=0.6 v(snpt)=0.3 v(snnt)=0.3 v(xnt.y2p)=0.6 v(xnt.y2n)=0.6 v(xnt.s2p)=0.3 v(xnt.s2n)=0.3
.nodeset v(outpb)=0.6 v(outnb)=0.6 v(snpb)=0.3 v(snnb)=0.3 v(xnb.y2p)=0.6 v(xnb.y2n)=0.6 v(xnb.s2p)=0.3 v(xnb.s2n)=0.3
.nodeset v(outpc)=0.6 v(outnc)=0.6 v(snpc)=0.3 v(snnc)=0.3 v(xnc.y2p)=0.6 v(xnc.y2n)=0.6 v(xnc.s2p)=0.3 v(xnc.s2n)=0.3

.save v(vdda) v(gpa) v(gna) v(gpt) v(gnt) i(VINJPA) i(VINJNA) i(VINJPT) i(VINJNT) v(outpa) v(outna) v(gpb) v(gnb)
+ v(outpb) v(outnb) v(outpc) v(outnc) v(vcmc) v(vcma) i(VDDA)
.control
op
let ota_mw = -i(VDDA) * v(vdda) * 1e3
let vod_sw_mv = (v(outpb) - v(outnb)) * 1e3
let ocm_mv = (v(outpa) + v(outna)) * 500
let ocm_sw_mv = (v(outpb) + v(outnb)) * 500
let vcm_mv = v(vcma) * 1000
print ota_mw vod_sw_mv ocm_mv ocm_sw_mv vcm_mv
ac dec 20 1 10G
let ad = (v(outpa) - v(outna)) / (v(gpa) - v(gna))
let ab = (v(outpb) - v(outnb)) / (v(gpb) - v(gnb))
let ta = (i(VINJPA) - i(VINJNA)) / 2
let tb = (v(gpa) - v(gna)) / 2
let tcc = (i(VINJPT) - i(VINJNT)) / 2
let td = (v(gpt) - v(gnt)) / 2
let tl = -1 / (1 - 1 / (2 * (ta * td - tb * tcc) + tb + tcc))
let hc = (v(outpc) + v(outnc)) / 2 / v(vcmc)
let tc = hc / (1 - hc)
let ad_db = db(ad)
let ab_db = db(ab)
let tl_db = db(tl)
let tc_db = db(tc)
let tl_ph = 180 / pi * ph(tl)
let tc_ph = 180 / pi * ph(tc)
meas ac gain_bal_db find ad_db at=1
meas ac gain_sw_db find ab_db at=1
let gain_db = min(gain_bal_db, gain_sw_db)
meas ac ugf_hz when ad_db=0 fall=1
let ugf_mhz = ugf_hz / 1e6
meas ac loop_ugf_hz when tl_db=0 fall=1
let loop_ugf_mhz = loop_ugf_hz / 1e6
meas ac tl_phx find tl_ph when tl_db=0 fall=1
let pm_deg = 180 - abs(tl_phx)
meas ac cm_ugf_hz when tc_db=0 fall=1
let cm_ugf_mhz = cm_ugf_hz / 1e6
meas ac tc_phx find tc_ph when tc_db=0 fall=1
let cm_pm_deg = 180 - abs(tc_phx)
print gain_bal_db gain_sw_db gain_db ugf_mhz loop_ugf_mhz pm_deg cm_ugf_mhz cm_pm_deg
.endc
.end
