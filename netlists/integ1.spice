* integ1: first integrator, around ota1
* No switch across Ci1. MIM top plates (first pin) face the summing nodes, bottom plates the driven side.
* p1b and p2b stay in the port list unused: every top-plate switch is an NMOS at 0.3 V.

* The switched-capacitor network without its amplifier; its summing nodes are ports, where a bench breaks the loop
.subckt integ1_sc vdd vss vinp vinn vrefp vrefn vcm x2p x2n outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rst rstb

* Ci1 = 2 pF: 36.46 um square (1994 fF area + 6 fF perimeter); sumn -> outp, sump -> outn
xci1p sumn outp cap_cmim w=36.46u l=36.46u m=1
xci1n sump outn cap_cmim w=36.46u l=36.46u m=1

* Cs1 = 0.5 pF a side: 18.2 um square (497 fF area + 3 fF perimeter), a1 = 1/4
xcs1p tp1p bp1p cap_cmim w=18.2u l=18.2u m=1
xcs1n tp1n bp1n cap_cmim w=18.2u l=18.2u m=1
* bottom plates sample the input: bootstrapped switches on p1d (every Vgs within VDD, Ron flat over the signal)
xs1p vdd vss vinp bp1p p1d p1db bootsw
xs1n vdd vss vinn bp1n p1d p1db bootsw
* top plates to VREFN in phase 1: NMOS 3/0.13, about 800 ohm at ss 0 C (tau 0.6 ns with bootsw), small for low injection
xm1tp tp1p p1 vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xm1tn tp1n p1 vrefn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* top plates to the summing nodes in phase 2 (p side to sumn): 3/0.13, 800 ohm at ss 0 C; its charge, shared unequally
* by the DAC switches behind Cs1, set a1d below a1 at 8/0.13 (datasheet, "The monitor mode's DC transfer")
xm2tp tp1p p2 sumn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xm2tn tp1n p2 sump vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* DAC, phase 2 (p side VREFP on dp, VREFN on dn; n side the other way): PMOS 8/0.13 500 ohm, NMOS 6/0.13 400 ohm, tau <= 0.25 ns
xmdpp vrefp dpb bp1p vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xmdnp bp1p dn vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xmdpn vrefp dnb bp1n vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xmdnn bp1n dp vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1

* Cg = 38.4 fF a side: 5.01 um square (37.65 fF area + 0.80 fF perimeter), g = 0.0192 on x2 scaled by 1/3 (integ2)
xcgp tgp bgp cap_cmim w=5.01u l=5.01u m=1
xcgn tgn bgn cap_cmim w=5.01u l=5.01u m=1
* top plates: VREFN on p1, summing node on p2 (p side to sump: -g*x2); 0.5/0.13, 5 kOhm, tau 0.2 ns, least injection
xmg1p tgp p1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg1n tgn p1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg2p tgp p2 sump vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg2n tgn p2 sumn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* bottom plates: x2 on p1d, VCM on p2d (0.6 V CM in both phases); TGs 1/1 + 1/1, 20 kOhm, tau 0.8 ns with 40 fF, light load on x2
xmgsnp x2p p1d bgp vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xmgspp x2p p1db bgp vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xmgsnn x2n p1d bgn vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xmgspn x2n p1db bgn vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xmgcnp vcm p2d bgp vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xmgcpp vcm p2db bgp vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xmgcnn vcm p2d bgn vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xmgcpn vcm p2db bgn vdd sg13_lv_pmos w=1u l=1u ng=1 m=1

* Reset (design review, R1): summing nodes to VREFN, outputs shorted together, so x1 = 0 with no load on VCM
* (ties to VCM latched the CM loop at power-up: Design failures, "Reset ties of the OTA outputs to VCM")
* summing nodes: NMOS 2/0.13, 1.2 kOhm, holds the node against the OTA's input and Cs1's charge
xmrsp sump rst vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmrsn sumn rst vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* outputs: TG 48/1 + 48/1, about 0.4 kOhm at ss 0 C, so ota1's offset, amplified open loop against it, leaves at most
* about 45 mV on x1 (5 samples a corner): a start from a larger one at +/-0.9 of full scale overloads; long L for low Vth
xmron outp rst outn vss sg13_lv_nmos w=48u l=1u ng=16 m=1
xmrop outp rstb outn vdd sg13_lv_pmos w=48u l=1u ng=16 m=1

* Estimated wire loads and MIM bottom-plate parasitics (about 2 % of a MIM on its bottom plate)
* summing nodes: about 40 um of Metal2 to Ci1, Cs1, Cg and the OTA input pair
xcwsp sump vss cparasitic C=5f
xcwsn sumn vss cparasitic C=5f
* outputs: Ci1 bottom plate (40 fF) plus about 150 um of wire to Cs2's bootsw, the CMFB and the reset gates
xcwop outp vss cparasitic C=55f
xcwon outn vss cparasitic C=55f
* Cs1 bottom plates: MIM bottom plate (10 fF) plus the wire joining bootsw and the two DAC switches
xcwbp bp1p vss cparasitic C=15f
xcwbn bp1n vss cparasitic C=15f
* Cs1 top plates: wire joining the two top switches
xcwtp tp1p vss cparasitic C=3f
xcwtn tp1n vss cparasitic C=3f
* Cg bottom plates: MIM bottom plate and wire to x2 (the x2 wire itself is the modulator's)
xcwgp bgp vss cparasitic C=2f
xcwgn bgn vss cparasitic C=2f
.ends integ1_sc

* The integrator: the network closed around ota1
.subckt integ1 vdd vss vinp vinn vrefp vrefn vcm x2p x2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+ rst rstb ib
* the network; summing nodes sump (ota1's inp) and sumn (inn)
xsc vdd vss vinp vinn vrefp vrefn vcm x2p x2n outp outn sump sumn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+ rst rstb integ1_sc
* the amplifier
xota vdd vss sump sumn outp outn vcm ib ota1
.ends integ1
