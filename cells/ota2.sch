v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: ota1 at half current, every width halved and lengths kept (own cell, own mismatch draw); resistors narrower than 0.5 um keep 0.5 um at twice the length; ib sinks 10 uA} 0 -400 0 0 0.3 0.3 {}
T {No estimated wire loads: ota2 is drawn (layout/ota1.tcl at its sizes), and its extracted netlist carries the real wiring capacitance} 0 -1100 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} 120 -300 0 0 {name=p1 lab=vss}
C {ipin.sym} 240 -300 0 0 {name=p2 lab=inp}
C {ipin.sym} 360 -300 0 0 {name=p3 lab=inn}
C {opin.sym} 480 -300 0 0 {name=p4 lab=outp}
C {opin.sym} 600 -300 0 0 {name=p5 lab=outn}
C {ipin.sym} 720 -300 0 0 {name=p6 lab=vcm}
C {iopin.sym} 840 -300 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MB1 10u/0.5u: diode for the current sunk at ib (10 uA); 1 uA/um: every PMOS source here copies it at the same L and density (Vsg 0.46 V tt, 0.51 V ss 0 C)} 40 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MB4 l=0.5u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 lab=vcasn}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 460 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=vdd}
T {MB4 5u/0.5u: half of MB1: 5 uA into the cascode bias stack MU/ML} 480 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MU l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=vcasn}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=vcasn}
C {lab_pin.sym} 900 30 0 1 {name=l11 lab=mcas}
C {lab_pin.sym} 900 0 0 1 {name=l12 lab=vss}
T {MU 1.25u/0.3u: cascode bias diode at 4 uA/um, the density of M4 and M8: their Vgs tracks it} 920 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=ML l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 lab=mcas}
C {lab_pin.sym} 1300 0 0 1 {name=l14 lab=vcasn}
C {lab_pin.sym} 1340 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vss}
T {ML 0.5u/1u: triode device under MU: sets the Vds of M3 and M6 to 0.13-0.19 V over the corners (vcasn 0.50-0.60 V)} 1360 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M5R l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1740 0 0 1 {name=l18 lab=ib}
C {lab_pin.sym} 1780 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l20 lab=vdd}
T {M5R 10u/0.5u: copy of MB1, 10 uA into the CMFB tail reference MB3} 1800 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 0 0 0 {name=MB3 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 3060 0 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 3100 30 0 1 {name=l31 lab=rb3}
C {lab_pin.sym} 3100 0 0 1 {name=l32 lab=vss}
T {MB3 4u/2u: CMFB tail reference diode, 10 uA, 2x MT at the same L and density} 3120 35 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 3240 0 0 0 {name=RB3 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 3240 -30 0 1 {name=l33 lab=rb3}
C {lab_pin.sym} 3240 30 0 1 {name=l34 lab=vss}
T {RB3 0.5u/9.5u: degeneration 5 k, 50 mV, as RT at twice the current} 3260 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M5 l=0.5u w=50u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l43 lab=tail}
C {lab_pin.sym} -20 280 0 1 {name=l44 lab=ib}
C {lab_pin.sym} 20 250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l46 lab=vdd}
T {M5 50u/0.5u: 5x MB1: 50 uA tail; Vsd 0.31 V left at ss 1.08 V 0 C} 40 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 280 0 0 {name=M1 l=0.5u w=50u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 310 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 420 280 0 1 {name=l48 lab=inp}
C {lab_pin.sym} 460 250 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 460 280 0 1 {name=l50 lab=tail}
T {M1 50u/0.5u: input pair, 0.5 uA/um: weak inversion, gm/Id 18 (gm1 0.9 mS tt), low Vsg for the tail headroom at 0.3 V input CM; bulk on its source; f_u = gm1/(2 pi Cc)} 480 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 280 0 0 {name=M2 l=0.5u w=50u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l51 lab=d2}
C {lab_pin.sym} 860 280 0 1 {name=l52 lab=inn}
C {lab_pin.sym} 900 250 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 900 280 0 1 {name=l54 lab=tail}
T {M2 50u/0.5u: matches M1 (separate instance: own mismatch draw)} 920 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 0 {name=M3A l=0.7u w=8.75u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 250 0 1 {name=l55 lab=c1}
C {lab_pin.sym} 1300 280 0 1 {name=l56 lab=vcmfb}
C {lab_pin.sym} 1340 310 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1340 280 0 1 {name=l58 lab=vss}
T {M3A 8.75u/0.7u: first-stage load, 25 uA at 2.9 uA/um, gate vcmfb from the CMFB diode MN; Vds 0.13-0.17 V under M4A} 1360 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 280 0 0 {name=M3B l=0.7u w=8.75u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 1 {name=l59 lab=c2}
C {lab_pin.sym} 1740 280 0 1 {name=l60 lab=vcmfb}
C {lab_pin.sym} 1780 310 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1780 280 0 1 {name=l62 lab=vss}
T {M3B 8.75u/0.7u: matches M3A} 1800 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 280 0 0 {name=M4A l=0.3u w=6.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 2180 280 0 1 {name=l64 lab=vcasn}
C {lab_pin.sym} 2220 310 0 1 {name=l65 lab=c1}
C {lab_pin.sym} 2220 280 0 1 {name=l66 lab=vss}
T {M4A 6.25u/0.3u: load cascode (gate vcasn): first-stage gain 34-36 dB, limited by the pair} 2240 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 280 0 0 {name=M4B l=0.3u w=6.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 250 0 1 {name=l67 lab=d2}
C {lab_pin.sym} 2620 280 0 1 {name=l68 lab=vcasn}
C {lab_pin.sym} 2660 310 0 1 {name=l69 lab=c2}
C {lab_pin.sym} 2660 280 0 1 {name=l70 lab=vss}
T {M4B 6.25u/0.3u: matches M4A} 2680 315 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M6A l=0.3u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l71 lab=e1}
C {lab_pin.sym} -20 560 0 1 {name=l72 lab=d1}
C {lab_pin.sym} 20 590 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l74 lab=vss}
T {M6A 20u/0.3u: second stage, 100 uA, gm2 about 2.5-3 mS: output pole far above the loop crossover; short L (cascoded) keeps the d1 node light} 40 595 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 0 {name=M6B l=0.3u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 530 0 1 {name=l75 lab=e2}
C {lab_pin.sym} 420 560 0 1 {name=l76 lab=d2}
C {lab_pin.sym} 460 590 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 460 560 0 1 {name=l78 lab=vss}
T {M6B 20u/0.3u: matches M6A} 480 595 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 560 0 0 {name=M8A l=0.3u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 530 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 860 560 0 1 {name=l80 lab=vcasn}
C {lab_pin.sym} 900 590 0 1 {name=l81 lab=e1}
C {lab_pin.sym} 900 560 0 1 {name=l82 lab=vss}
T {M8A 25u/0.3u: output cascode at 4 uA/um (gate vcasn): M6A at 0.13-0.19 V, outp still reaches 0.35 V; second stage 35-41 dB} 920 595 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 560 0 0 {name=M8B l=0.3u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 530 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 1300 560 0 1 {name=l84 lab=vcasn}
C {lab_pin.sym} 1340 590 0 1 {name=l85 lab=e2}
C {lab_pin.sym} 1340 560 0 1 {name=l86 lab=vss}
T {M8B 25u/0.3u: matches M8A} 1360 595 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 560 0 0 {name=M7A l=0.5u w=100u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 1740 560 0 1 {name=l88 lab=ib}
C {lab_pin.sym} 1780 530 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 560 0 1 {name=l90 lab=vdd}
T {M7A 100u/0.5u: 10x MB1 at 1 uA/um: low Vdsat, saturated at 0.85 V out with 1.08 V supply} 1800 595 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 560 0 0 {name=M7B l=0.5u w=100u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 590 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 2180 560 0 1 {name=l92 lab=ib}
C {lab_pin.sym} 2220 530 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2220 560 0 1 {name=l94 lab=vdd}
T {M7B 100u/0.5u: matches M7A} 2240 595 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 2640 560 0 0 {name=RZA w=0.5u l=5.25u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2640 530 0 1 {name=l95 lab=d1}
C {lab_pin.sym} 2640 590 0 1 {name=l96 lab=z1}
T {RZA 0.5u/5.25u: nulling R 1.4 k, above 1/gm2: the Miller zero sits in the left half plane near 180 MHz and adds phase lead at both crossovers (DM and CM)} 2660 595 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2800 560 0 0 {name=CCA model=cap_cmim w=11.5u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 530 0 1 {name=l97 lab=z1}
C {lab_pin.sym} 2800 590 0 1 {name=l98 lab=outp}
T {CCA: Miller C 0.40 pF: OTA f_u = gm1/(2 pi Cc), >= 110 MHz at ss 110 C} 2820 595 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 3080 560 0 0 {name=RZB w=0.5u l=5.25u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 3080 530 0 1 {name=l99 lab=d2}
C {lab_pin.sym} 3080 590 0 1 {name=l100 lab=z2}
T {RZB 0.5u/5.25u: matches RZA} 3100 595 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 3240 560 0 0 {name=CCB model=cap_cmim w=11.5u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 3240 530 0 1 {name=l101 lab=z2}
C {lab_pin.sym} 3240 590 0 1 {name=l102 lab=outn}
T {CCB: matches CCA} 3260 595 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MCA1 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l103 lab=x}
C {lab_pin.sym} -20 840 0 1 {name=l104 lab=outp}
C {lab_pin.sym} 20 870 0 1 {name=l105 lab=sa1}
C {lab_pin.sym} 20 840 0 1 {name=l106 lab=vss}
T {MCA1 24u/1u: CMFB pair A, senses outp; 5 uA at 0.2 uA/um: weak inversion, Vgs 0.26 V tt / 0.32 V ss 0 C leaves the tails 0.2 V; L = 1u, low Vth} 40 875 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 840 0 0 {name=MCA2 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 810 0 1 {name=l107 lab=y}
C {lab_pin.sym} 420 840 0 1 {name=l108 lab=vcm}
C {lab_pin.sym} 460 870 0 1 {name=l109 lab=sa2}
C {lab_pin.sym} 460 840 0 1 {name=l110 lab=vss}
T {MCA2 24u/1u: CMFB pair A, reference side (vcm)} 480 875 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 840 0 0 {name=MCB1 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 810 0 1 {name=l111 lab=x}
C {lab_pin.sym} 860 840 0 1 {name=l112 lab=outn}
C {lab_pin.sym} 900 870 0 1 {name=l113 lab=sb1}
C {lab_pin.sym} 900 840 0 1 {name=l114 lab=vss}
T {MCB1 24u/1u: CMFB pair B, senses outn} 920 875 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 840 0 0 {name=MCB2 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 810 0 1 {name=l115 lab=y}
C {lab_pin.sym} 1300 840 0 1 {name=l116 lab=vcm}
C {lab_pin.sym} 1340 870 0 1 {name=l117 lab=sb2}
C {lab_pin.sym} 1340 840 0 1 {name=l118 lab=vss}
T {MCB2 24u/1u: CMFB pair B, reference side (vcm)} 1360 875 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1760 1700 0 0 {name=RCA1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 1760 1670 0 1 {name=lRCA1a lab=sa1}
C {lab_pin.sym} 1760 1730 0 1 {name=lRCA1b lab=sam1}
C {sg13g2_pr/rppd.sym} 1920 1700 0 0 {name=RCA2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 1920 1670 0 1 {name=lRCA2a lab=sam1}
C {lab_pin.sym} 1920 1730 0 1 {name=lRCA2b lab=sam2}
C {sg13g2_pr/rppd.sym} 2080 1700 0 0 {name=RCA3 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2080 1670 0 1 {name=lRCA3a lab=sam2}
C {lab_pin.sym} 2080 1730 0 1 {name=lRCA3b lab=sam3}
C {sg13g2_pr/rppd.sym} 2240 1700 0 0 {name=RCA4 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2240 1670 0 1 {name=lRCA4a lab=sam3}
C {lab_pin.sym} 2240 1730 0 1 {name=lRCA4b lab=sa2}
T {RCA1-4 4x rppd 0.5u/30u, 62 k: with CRA a lead pair under the CM crossover; above ota1's drop (54 k) for more lead and less CMFB gain below it: CM margin 52.0 deg at ff 1.08 V 110 C (49.9 at 54 k), reset recovery better damped; linear range 5 uA x 62 k = 0.31 V for 0.25 V of swing; rppd so the zero holds over corners (design review, G1, H3)} 1780 1755 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1920 840 0 0 {name=CRA model=cap_cmim w=8u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 810 0 1 {name=l121 lab=sa1}
C {lab_pin.sym} 1920 870 0 1 {name=l122 lab=sa2}
T {CRA 8u x 16u, 0.19 pF: bypasses RCA above about 13 MHz: phase lead at the CM crossover} 1940 875 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 2400 1700 0 0 {name=RCB1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2400 1670 0 1 {name=lRCB1a lab=sb1}
C {lab_pin.sym} 2400 1730 0 1 {name=lRCB1b lab=sbm1}
C {sg13g2_pr/rppd.sym} 2560 1700 0 0 {name=RCB2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2560 1670 0 1 {name=lRCB2a lab=sbm1}
C {lab_pin.sym} 2560 1730 0 1 {name=lRCB2b lab=sbm2}
C {sg13g2_pr/rppd.sym} 2720 1700 0 0 {name=RCB3 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2720 1670 0 1 {name=lRCB3a lab=sbm2}
C {lab_pin.sym} 2720 1730 0 1 {name=lRCB3b lab=sbm3}
C {sg13g2_pr/rppd.sym} 2880 1700 0 0 {name=RCB4 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2880 1670 0 1 {name=lRCB4a lab=sbm3}
C {lab_pin.sym} 2880 1730 0 1 {name=lRCB4b lab=sb2}
T {RCB1-4: match RCA1-4} 2420 1755 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2360 840 0 0 {name=CRB model=cap_cmim w=8u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2360 810 0 1 {name=l125 lab=sb1}
C {lab_pin.sym} 2360 870 0 1 {name=l126 lab=sb2}
T {CRB: matches CRA} 2380 875 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MTA1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l127 lab=sa1}
C {lab_pin.sym} -20 1120 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 20 1150 0 1 {name=l129 lab=rsa1}
C {lab_pin.sym} 20 1120 0 1 {name=l130 lab=vss}
T {MTA1 2u/2u: CMFB tail, 5 uA (half of MB3), L = 2u, 2.5 uA/um (Vdsat about 0.15 V, Vds 0.18 V at ss 0 C)} 40 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 160 1120 0 0 {name=RTA1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 160 1090 0 1 {name=l131 lab=rsa1}
C {lab_pin.sym} 160 1150 0 1 {name=l132 lab=vss}
T {RTA1 0.5u/19u: tail degeneration 10 k, 50 mV: output resistance x1.7, so the tail follows its Vds (0.2-0.4 V over corners) less} 180 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1120 0 0 {name=MTA2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1090 0 1 {name=l133 lab=sa2}
C {lab_pin.sym} 860 1120 0 1 {name=l134 lab=vbn}
C {lab_pin.sym} 900 1150 0 1 {name=l135 lab=rsa2}
C {lab_pin.sym} 900 1120 0 1 {name=l136 lab=vss}
T {MTA2 2u/2u: CMFB tail, 5 uA (half of MB3), L = 2u, 2.5 uA/um (Vdsat about 0.15 V, Vds 0.18 V at ss 0 C)} 920 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1040 1120 0 0 {name=RTA2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 1040 1090 0 1 {name=l137 lab=rsa2}
C {lab_pin.sym} 1040 1150 0 1 {name=l138 lab=vss}
T {RTA2 0.5u/19u: tail degeneration 10 k, 50 mV: output resistance x1.7, so the tail follows its Vds (0.2-0.4 V over corners) less} 1060 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1120 0 0 {name=MTB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1090 0 1 {name=l139 lab=sb1}
C {lab_pin.sym} 1740 1120 0 1 {name=l140 lab=vbn}
C {lab_pin.sym} 1780 1150 0 1 {name=l141 lab=rsb1}
C {lab_pin.sym} 1780 1120 0 1 {name=l142 lab=vss}
T {MTB1 2u/2u: CMFB tail, 5 uA (half of MB3), L = 2u, 2.5 uA/um (Vdsat about 0.15 V, Vds 0.18 V at ss 0 C)} 1800 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1920 1120 0 0 {name=RTB1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 1920 1090 0 1 {name=l143 lab=rsb1}
C {lab_pin.sym} 1920 1150 0 1 {name=l144 lab=vss}
T {RTB1 0.5u/19u: tail degeneration 10 k, 50 mV: output resistance x1.7, so the tail follows its Vds (0.2-0.4 V over corners) less} 1940 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1120 0 0 {name=MTB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1090 0 1 {name=l145 lab=sb2}
C {lab_pin.sym} 2620 1120 0 1 {name=l146 lab=vbn}
C {lab_pin.sym} 2660 1150 0 1 {name=l147 lab=rsb2}
C {lab_pin.sym} 2660 1120 0 1 {name=l148 lab=vss}
T {MTB2 2u/2u: CMFB tail, 5 uA (half of MB3), L = 2u, 2.5 uA/um (Vdsat about 0.15 V, Vds 0.18 V at ss 0 C)} 2680 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 2800 1120 0 0 {name=RTB2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 2800 1090 0 1 {name=l149 lab=rsb2}
C {lab_pin.sym} 2800 1150 0 1 {name=l150 lab=vss}
T {RTB2 0.5u/19u: tail degeneration 10 k, 50 mV: output resistance x1.7, so the tail follows its Vds (0.2-0.4 V over corners) less} 2820 1155 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MX l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l151 lab=x}
C {lab_pin.sym} -20 1400 0 1 {name=l152 lab=x}
C {lab_pin.sym} 20 1370 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l154 lab=vdd}
T {MX 16u/0.5u: diode of the sensing side, 0.6 uA/um, no degeneration: x at 0.59 V (ss 0 C) keeps a sensing device saturated at 0.8 V out} 40 1435 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1400 0 0 {name=MY l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1430 0 1 {name=l155 lab=y}
C {lab_pin.sym} 420 1400 0 1 {name=l156 lab=gy}
C {lab_pin.sym} 460 1370 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 460 1400 0 1 {name=l158 lab=vdd}
T {MY 16u/0.5u: = MX; gate on gy: mirror of MX at DC (y high impedance: CMFB gain), diode on y above the RG-CG corner} 480 1435 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RG1 w=0.5u l=14.25u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 0 1950 0 1 {name=lRG1a lab=x}
C {lab_pin.sym} 0 2010 0 1 {name=lRG1b lab=gm1}
C {sg13g2_pr/rppd.sym} 160 1980 0 0 {name=RG2 w=0.5u l=14.25u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 160 1950 0 1 {name=lRG2a lab=gm1}
C {lab_pin.sym} 160 2010 0 1 {name=lRG2b lab=gm2}
C {sg13g2_pr/rppd.sym} 320 1980 0 0 {name=RG3 w=0.5u l=14.25u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 320 1950 0 1 {name=lRG3a lab=gm2}
C {lab_pin.sym} 320 2010 0 1 {name=lRG3b lab=gm3}
C {sg13g2_pr/rppd.sym} 480 1980 0 0 {name=RG4 w=0.5u l=14.25u model=rppd body=vss spiceprefix=X b=0 m=1} 
C {lab_pin.sym} 480 1950 0 1 {name=lRG4a lab=gm3}
C {lab_pin.sym} 480 2010 0 1 {name=lRG4b lab=gy}
T {RG1-4 4x rppd 0.5u/14.25u, 30 k from x to gy: with CG a corner near 9 MHz (tau 18 ns), a PI zero below the CM crossover; at tau 24 ns the drawn ota2 recovered too slowly from power-up and reset at ss_cold (ocm2 43.5 mV); rppd units so the zero holds over corners (review G1)} 20 2035 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=MYM l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1430 0 1 {name=l161 lab=vcmfb}
C {lab_pin.sym} 860 1400 0 1 {name=l162 lab=y}
C {lab_pin.sym} 900 1370 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 900 1400 0 1 {name=l164 lab=vdd}
T {MYM 16u/0.5u: CMFB output, 25 uA into MN; y follows the output common-mode error} 920 1435 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CG model=cap_cmim w=9u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=lg3 lab=y}
C {lab_pin.sym} 1040 1430 0 1 {name=lg4 lab=gy}
T {CG 9u x 45u, 0.61 pF: half of ota1's CG, couples y onto the MY gate above the PI corner; large against gy's gate and wire C (review G1)} 1060 1435 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=MN l=0.7u w=8.75u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1370 0 1 {name=l167 lab=vcmfb}
C {lab_pin.sym} 1300 1400 0 1 {name=l168 lab=vcmfb}
C {lab_pin.sym} 1340 1430 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1340 1400 0 1 {name=l170 lab=vss}
T {MN 8.75u/0.7u: diode at vcmfb, 1:1 with M3A/B (M3 mismatch is divided by the gain at y)} 1360 1435 0 0 0.12 0.12 {}
