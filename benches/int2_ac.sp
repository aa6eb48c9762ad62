* int2_ac: second integrator's loop gain
* ota2 in integ2 frozen in phase 2, the loop broken at the OTA's input pins. Four copies, each on its own
* supply, references and bias cell, so that they cannot couple.

* Include the blocks
.include ../netlists/integ1.spice
.include ../netlists/integ2.spice
.include ../netlists/quantizer.spice

* References, switch controls and bias as the modulator gives them, through real source impedances
.subckt refs vdd vrefp vrefn vcm hi lo ib1 ib2 vin
VREFP vrefp0 0 0.9
RREFP vrefp0 vrefp 20
VREFN vrefn0 0 0.3
RREFN vrefn0 vrefn 20
* hold the phase-2 controls: on = vdd through 100 ohm, off = 0
RHI vdd hi 100
VLO lo 0 0
* hold x1 (and integ1's input) at 0.6 V through 100 ohm
VIN vin0 0 0.6
RIN vin0 vin 100
* bias cell on 10 uA: VCM, ib2 for the ota2 under test, ib1 for the loading ota1
IREF vdd iref 10u
XBIAS vdd 0 iref vrefp vrefn vcm ib1 ib2 bias
.ends refs

* One copy: integ2's network frozen in phase 2, ota2 left out (the caller places it), loaded by the quantizer,
* integ1 and the x2 wire (controls p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb)
.subckt cut2 vdd sump sumn outp outn vrefp vrefn vcm hi lo ib1 vin
XSC vdd 0 vin vin vrefp vrefn vcm outp outn sump sumn lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ2_sc
* load with the quantizer, clkq low (StrongARM in reset)
XQ vdd 0 outp outn lo lo q dout quantizer
* and with integ1 frozen in phase 2; the weak servo holds its summing nodes (off-switch leakage alone fails the op)
XSC1 vdd 0 vin vin vrefp vrefn vcm outp outn y1p y1n s1p s1n lo hi lo hi hi lo hi lo hi lo lo hi lo hi integ1_sc
XOTA1 vdd 0 s1p s1n y1p y1n vcm ib1 ota1
LH1P s1p h1p 1T
LH1N s1n h1n 1T
VSV1 sv1 0 0.266667
RSV11 sv1 h1p 10Meg
RSV12 y1n h1p 90Meg
RSV13 sv1 h1n 10Meg
RSV14 y1p h1n 90Meg
* and the modulator's x2 wire
XCW1 outp 0 cparasitic C=15f
XCW2 outn 0 cparasitic C=15f
.ends cut2

* Supplies, one a copy; VDDA feeds copy A1's OTA alone (its power)
VDDA vdda 0 {vdd}
VDDT vddt 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDR vddr 0 {vdd}

* Copy A1: balanced, series test voltage at the OTA inputs
XRA vddr vrefpa vrefna vcma hia loa ibla iba vina refs
XNA vddr snpa snna outpa outna vrefpa vrefna vcma hia loa ibla vina cut2
VINJPA gpa snpa dc 0 ac 1
VINJNA gna snna dc 0 ac -1
XOA vdda 0 gpa gna outpa outna vcma iba ota2
* hold the summing nodes at 0.3 V with a weak servo (bench only, open above 1 Hz)
LHOLDPA snpa hpa 1T
LHOLDNA snna hna 1T
VSVPA svpa 0 0.266667
VSVNA svna 0 0.266667
RSV1A svpa hpa 10Meg
RSV2A outna hpa 90Meg
RSV3A svna hna 10Meg
RSV4A outpa hna 90Meg

* Copy A2: balanced, shunt test current into the OTA inputs
XRT vddr vrefpt vrefnt vcmt hit lot iblt ibt vint refs
XNT vddr snpt snnt outpt outnt vrefpt vrefnt vcmt hit lot iblt vint cut2
VINJPT gpt snpt dc 0 ac 0
VINJNT gnt snnt dc 0 ac 0
IINJPT 0 gpt dc 0 ac 1
IINJNT 0 gnt dc 0 ac -1
XOT vddt 0 gpt gnt outpt outnt vcmt ibt ota2
LHOLDPT snpt hpt 1T
LHOLDNT snnt hnt 1T
VSVPT svpt 0 0.266667
VSVNT svnt 0 0.266667
RSV1T svpt hpt 10Meg
RSV2T outnt hpt 90Meg
RSV3T svnt hnt 10Meg
RSV4T outpt hnt 90Meg

* Copy B: outputs at +/-0.25 V a side through the servo (DC loop gain about A/10)
XRB vddr vrefpb vrefnb vcmb hib lob iblb ibb vinb refs
XNB vddr snpb snnb outpb outnb vrefpb vrefnb vcmb hib lob iblb vinb cut2
VINJPB gpb snpb dc 0 ac 1
VINJNB gnb snnb dc 0 ac -1
XOB vddb 0 gpb gnb outpb outnb vcmb ibb ota2
LHOLDPB snpb hpb 1T
LHOLDNB snnb hnb 1T
VSVPB svpb 0 0.294444
VSVNB svnb 0 0.238889
RSV1B svpb hpb 10Meg
RSV2B outnb hpb 90Meg
RSV3B svnb hnb 10Meg
RSV4B outpb hnb 90Meg

* Copy C: common-mode loop, AC on the OTA's vcm pin (the network keeps the bias cell's VCM)
XRC vddr vrefpc vrefnc vcmxc hic loc iblc ibc vinc refs
XNC vddr snpc snnc outpc outnc vrefpc vrefnc vcmxc hic loc iblc vinc cut2
XOC vddc 0 snpc snnc outpc outnc vcmc ibc ota2
VCMC vcmc 0 dc 0.6 ac 1
LHOLDPC snpc hpc 1T
LHOLDNC snnc hnc 1T
VSVPC svpc 0 0.266667
VSVNC svnc 0 0.266667
RSV1C svpc hpc 10Meg
RSV2C outnc hpc 90Meg
RSV3C svnc hnc 10Meg
RSV4C outpc hnc 90Meg

* Start at the balanced point, loading integrator included (without it the operating point can fall to a transient one)
.nodeset v(outpa)=0.6 v(outna)=0.6 v(snpa)=0.3 v(snna)=0.3 v(xna.y1p)=0.6 v(xna.y1n)=0.6 v(xna.s1p)=0.3 v(xna.s1n)=0.3
.nodeset v(outpt)=0.6 v(outnt)=0.6 v(snpt)=0.3 v(snnt)=0.3 v(xnt.y1p)=0.6 v(xnt.y1n)=0.6 v(xnt.s1p)=0.3 v(xnt.s1n)=0.3
.nodeset v(outpb)=0.6 v(outnb)=0.6 v(snpb)=0.3 v(snnb)=0.3 v(xnb.y1p)=0.6 v(xnb.y1n)=0.6 v(xnb.s1p)=0.3 v(xnb.s1n)=0.3
.nodeset v(outpc)=0.6 v(outnc)=0.6 v(snpc)=0.3 v(snnc)=0.3 v(xnc.y1p)=0.6 v(xnc.y1n)=0.6 v(xnc.s1p)=0.3 v(xnc.s1n)=0.3

.save v(vdda) v(gpa) v(gna) v(gpt) v(gnt) i(VINJPA) i(VINJNA) i(VINJPT) i(VINJNT) v(outpa) v(outna) v(gpb) v(gnb)
+ v(outpb) v(outnb) v(outpc) v(outnc) v(vcmc) v(vcma) i(VDDA)
.control
* Read the operating point
op
let ota_mw = -i(VDDA) * v(vdda) * 1e3
let vod_sw_mv = (v(outpb) - v(outnb)) * 1e3
let ocm_mv = (v(outpa) + v(outna)) * 500
let ocm_sw_mv = (v(outpb) + v(outnb)) * 500
let vcm_mv = v(vcma) * 1000
print ota_mw vod_sw_mv ocm_mv ocm_sw_mv vcm_mv
* Sweep 1 Hz - 10 GHz
ac dec 20 1 10G
* Form the OTA's gain (A1, B), the loop gain by double injection (A1, A2) and the CM loop gain (C)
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
* Read gain, crossover and phase margins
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
print gain_bal_db gain_sw_db ugf_mhz loop_ugf_mhz pm_deg cm_ugf_mhz cm_pm_deg
.endc
.end
