* integ2: the second integrator of reudsm (architecture, sections 1-3). Delaying SC integrator around ota2:
*   x2[n+1] = x2[n] + a2*x1[n] - b2*v[n],  a2 = Cs2/Ci2 = 0.25p/0.5p,  b2 = Cd2/Ci2 = 0.125p/0.5p.
* Ports: vdd vss x1p x1n vrefp vrefn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb ib
*   x1p x1n    first integrator's output, sampled on Cs2 in phase 1 through bootsw (p1d) while integ1 holds
*   dp dn      DAC controls of phase 2 (dp = p2d.q, dn = p2d.not q), dpb dnb their complements
*   rst rstb   reset: summing nodes to VREFN, outputs shorted together (no switch across Ci2)
*   ib         ota2's bias pin (the bias cell sinks 10 uA from it)
* Two subcircuits: integ2_sc is the switched-capacitor network without its amplifier, with the summing nodes as
* ports (ports of integ2 less ib, plus sump sumn after outp outn), so that a bench can break the loop between
* summing node and OTA gate; integ2 is integ2_sc (xsc) closed around ota2 (xota).
* Inner nodes of integ2, for probing as v(xi2.NAME):
*   sump sumn  OTA inputs inp and inn (summing nodes, 0.3 V): v(xi2.sump), v(xi2.sumn)
* inside the network, as v(xi2.xsc.NAME):
*   tp2p bp2p  Cs2 of the p side: top plate, bottom plate (bottom samples x1p; top goes to sumn in phase 2)
*   tp2n bp2n  Cs2 of the n side (bottom samples x1n; top goes to sump)
*   tdp bdp    Cd2 of the p side (bottom at VCM in phase 1, VREFP on dp / VREFN on dn in phase 2; top to sumn)
*   tdn bdn    Cd2 of the n side (the other way; top to sump)
* Signs: Cs2p moves Cs2*(x1p - VCM) into sumn, whose Ci2 goes to outp: +a2*x1. Cd2p moves Cd2*(VCM - Vdac_p)
* into the same node: -b2*v (dp, v = +1: VREFP, outp falls).
* Common mode (second review): Cs2's bottom plates are tied to VCM in phase 2 and Cd2's in phase 1 (in place of
* the plan's shorts between the halves), so every branch's bottom plate is driven in both phases and no floating
* plate leaves the summing-node common mode to switch parasitics. The top plates' return to VREFN in each phase 1
* pulls the summing-node common mode back (about x0.6 a clock); what remains is Cs2/(Cs2 + Cd2) times the
* distance of x1's common mode (ota1's output) from VCM, plus switch injection.
* Capacitors: cap_cmim, C = 1.5 fF/um^2 * w * l + 0.04 fF/um * 2 (w + l); PLUS (top) on the summing-node side.
* Simulated at cap_typ: Ci2 499.7 fF, Cs2 250.1 fF, Cd2 125.1 fF; a2 = 0.5004, b2 = 0.2502 at cap_wcs.
* p1b, p2b are not used (every top-plate switch is an NMOS at 0.3 V); they stay in the fixed port list.

.subckt integ2_sc vdd vss x1p x1n vrefp vrefn vcm outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb
+ dn dnb rst rstb

* ---- integrating capacitors Ci2 = 0.5 pF: 18.2 um square (as Cs1) ----
xci2p sumn outp cap_cmim w=18.2u l=18.2u m=1
xci2n sump outn cap_cmim w=18.2u l=18.2u m=1

* ---- Cs2 = 0.25 pF each side: 12.86 um square (248 fF area + 2 fF perimeter) ----
xcs2p tp2p bp2p cap_cmim w=12.86u l=12.86u m=1
xcs2n tp2n bp2n cap_cmim w=12.86u l=12.86u m=1
* bottom plates sample x1 (0.39-0.81 V per side) in phase 1: bootstrapped switches on p1d
xs2p vdd vss x1p bp2p p1d p1db bootsw
xs2n vdd vss x1n bp2n p1d p1db bootsw
* top plates to VREFN in phase 1: 2/0.13, about 1.2 kOhm at ss 0 C: tau with 0.25 pF about 0.4 ns
xm1tp tp2p p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xm1tn tp2n p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* top plates to the summing nodes in phase 2 (p side to sumn): in the settling loop, 4/0.13 about 600 ohm (0.15 ns)
xm2tp tp2p p2 sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xm2tn tp2n p2 sump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* bottom plates to VCM in phase 2 (no extra short: 90 fF more on p2d): TGs 6/1 + 6/1, 3.3 kOhm at ss 0 C, tau 0.8 ns
xmscnp vcm p2d bp2p vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmscpp vcm p2db bp2p vdd sg13_lv_pmos w=6u l=1u ng=2 m=1
xmscnn vcm p2d bp2n vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmscpn vcm p2db bp2n vdd sg13_lv_pmos w=6u l=1u ng=2 m=1

* ---- Cd2 = 0.125 pF each side: 9.08 um square (124 fF area + 1.5 fF perimeter) ----
xcd2p tdp bdp cap_cmim w=9.08u l=9.08u m=1
xcd2n tdn bdn cap_cmim w=9.08u l=9.08u m=1
* top plates: VREFN on p1 (2/0.13), the summing node on p2 (4/0.13; p side to sumn, as the x1p branch)
xmd1tp tdp p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd1tn tdn p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmd2tp tdp p2 sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xmd2tn tdn p2 sump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* bottom plates in phase 1: each tied to VCM (p1d), long-L TGs 6/1 + 6/1 (<= 4 kOhm)
xmdcnp vcm p1d bdp vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmdcpp vcm p1db bdp vdd sg13_lv_pmos w=6u l=1u ng=2 m=1
xmdcnn vcm p1d bdn vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmdcpn vcm p1db bdn vdd sg13_lv_pmos w=6u l=1u ng=2 m=1
* DAC, phase 2 (p side VREFP on dp, VREFN on dn; n side the other way): PMOS 4/0.13 1 kOhm, NMOS 3/0.13 800 ohm, tau 0.13 ns
xmdpp vrefp dpb bdp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmdnp bdp dn vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmdpn vrefp dnb bdn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmdnn bdn dp vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* ---- reset (R1): summing nodes to VREFN (NMOS 2/0.13), outputs shorted together (long-L TG); none across Ci2 ----
xmrsp sump rst vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmrsn sumn rst vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* outputs: 6/1 + 6/1, about 3.3 kOhm: ota2 has half of ota1's currents, so half the gate loads it as much
xmron outp rst outn vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmrop outp rstb outn vdd sg13_lv_pmos w=6u l=1u ng=2 m=1

* ---- estimated wire loads and MIM bottom-plate parasitics (about 2 % of a MIM on its bottom plate) ----
xcwsp sump vss cparasitic C=4f
xcwsn sumn vss cparasitic C=4f
* outputs: Ci2 bottom plate (10 fF) plus wire to the StrongARM, Cg's gates in integ1 and the CMFB
xcwop outp vss cparasitic C=20f
xcwon outn vss cparasitic C=20f
* Cs2 bottom plates: MIM bottom plate (5 fF) plus the wire joining bootsw and three TGs
xcwbp bp2p vss cparasitic C=10f
xcwbn bp2n vss cparasitic C=10f
* Cd2 bottom plates: MIM bottom plate (2.5 fF) plus the wire joining four switches
xcwdp bdp vss cparasitic C=6f
xcwdn bdn vss cparasitic C=6f
xcwtp tp2p vss cparasitic C=2f
xcwtn tp2n vss cparasitic C=2f
xcwtdp tdp vss cparasitic C=2f
xcwtdn tdn vss cparasitic C=2f
.ends integ2_sc

.subckt integ2 vdd vss x1p x1n vrefp vrefn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+ rst rstb ib
* ---- the switched-capacitor network, summing nodes sump (ota2's inp) and sumn (inn) ----
xsc vdd vss x1p x1n vrefp vrefn vcm outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+ integ2_sc
* ---- the amplifier ----
xota vdd vss sump sumn outp outn vcm ib ota2
.ends integ2
