* integ2: second integrator, around ota2
* No switch across Ci2. Every bottom plate is driven in both phases (Cs2's to VCM in phase 2, Cd2's in phase 1):
* a floating plate would leave the summing nodes' common mode to switch parasitics (second review, case 1).
* MIM top plates (first pin) face the summing nodes. p1b and p2b stay in the port list unused.

* The switched-capacitor network without its amplifier; its summing nodes are ports, where a bench breaks the loop
.subckt integ2_sc vdd vss x1p x1n vrefp vrefn vcm outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb
+ dn dnb rst rstb

* x2 is scaled by 1/3 (a2 = 1/6, b2 = 1/12; Cg 38.4 fF in integ1): held at +/-0.9 of full scale from reset, the loop
* takes x2 to about 0.4 V differential, inside ota2's swing (its outputs rise 0.37-0.39 V above the common mode at tt)
* Ci2 = 0.75 pF: 22.31 um square (746.6 fF area + 3.6 fF perimeter)
xci2p sumn outp cap_cmim w=22.31u l=22.31u m=1
xci2n sump outn cap_cmim w=22.31u l=22.31u m=1

* Cs2 = 0.125 pF a side: 9.08 um square (123.7 fF area + 1.5 fF perimeter), a2 = 1/6
xcs2p tp2p bp2p cap_cmim w=9.08u l=9.08u m=1
xcs2n tp2n bp2n cap_cmim w=9.08u l=9.08u m=1
* bottom plates sample x1 (0.39-0.81 V per side) in phase 1: bootstrapped switches on p1d
xs2p vdd vss x1p bp2p p1d p1db bootsw
xs2n vdd vss x1n bp2n p1d p1db bootsw
* top plates to VREFN in phase 1: 2/0.13, about 1.2 kOhm at ss 0 C: tau with 0.125 pF about 0.15 ns
xm1tp tp2p p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xm1tn tp2n p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* top plates to the summing nodes in phase 2 (p side to sumn): in the settling loop, 4/0.13 about 600 ohm (0.15 ns)
xm2tp tp2p p2 sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xm2tn tp2n p2 sump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* bottom plates to VCM in phase 2 (no extra short: 90 fF more on p2d): TGs 6/1 + 6/1, 3.3 kOhm at ss 0 C, tau 0.45 ns
xmscnp vcm p2d bp2p vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmscpp vcm p2db bp2p vdd sg13_lv_pmos w=6u l=1u ng=2 m=1
xmscnn vcm p2d bp2n vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmscpn vcm p2db bp2n vdd sg13_lv_pmos w=6u l=1u ng=2 m=1

* Cd2 = 62.5 fF a side: 6.40 um square (61.4 fF area + 1.0 fF perimeter), b2 = 1/12
xcd2p tdp bdp cap_cmim w=6.40u l=6.40u m=1
xcd2n tdn bdn cap_cmim w=6.40u l=6.40u m=1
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
* DAC, phase 2 (p side VREFP on dp, VREFN on dn; n side the other way): PMOS 4/0.13 1 kOhm, NMOS 3/0.13 800 ohm, tau 0.07 ns
xmdpp vrefp dpb bdp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmdnp bdp dn vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmdpn vrefp dnb bdn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmdnn bdn dp vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* Reset (design review, R1): summing nodes to VREFN (NMOS 2/0.13), outputs shorted together (long-L TG)
xmrsp sump rst vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmrsn sumn rst vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* outputs: 24/1 + 24/1, about 0.8 kOhm at ss 0 C: ota2's offset, amplified open loop against it, leaves at most about
* 70 mV on x2 (5 samples a corner): a start from a larger one at +/-0.9 of full scale overloads
xmron outp rst outn vss sg13_lv_nmos w=24u l=1u ng=8 m=1
xmrop outp rstb outn vdd sg13_lv_pmos w=24u l=1u ng=8 m=1

* Estimated wire loads and MIM bottom-plate parasitics (about 2 % of a MIM on its bottom plate)
xcwsp sump vss cparasitic C=4f
xcwsn sumn vss cparasitic C=4f
* outputs: Ci2 bottom plate (15 fF) plus wire to the StrongARM, Cg's gates in integ1 and the CMFB
xcwop outp vss cparasitic C=25f
xcwon outn vss cparasitic C=25f
* Cs2 bottom plates: MIM bottom plate (2.5 fF) plus the wire joining bootsw and three TGs (5 fF)
xcwbp bp2p vss cparasitic C=7.5f
xcwbn bp2n vss cparasitic C=7.5f
* Cd2 bottom plates: MIM bottom plate (1.3 fF) plus the wire joining four switches (3.5 fF)
xcwdp bdp vss cparasitic C=5f
xcwdn bdn vss cparasitic C=5f
xcwtp tp2p vss cparasitic C=2f
xcwtn tp2n vss cparasitic C=2f
xcwtdp tdp vss cparasitic C=2f
xcwtdn tdn vss cparasitic C=2f
.ends integ2_sc

* The integrator: the network closed around ota2
.subckt integ2 vdd vss x1p x1n vrefp vrefn vcm outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+ rst rstb ib
* the network; summing nodes sump (ota2's inp) and sumn (inn)
xsc vdd vss x1p x1n vrefp vrefn vcm outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
+ integ2_sc
* the amplifier
xota vdd vss sump sumn outp outn vcm ib ota2
.ends integ2
