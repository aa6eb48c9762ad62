v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p77 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p78 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p79 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p80 lab=inn}
C {ipin.sym} -400 -640 0 0 {name=p81 lab=clk}
C {opin.sym} -400 -600 0 0 {name=p82 lab=sn}
C {opin.sym} -400 -560 0 0 {name=p83 lab=rn}
T {strongarm: StrongARM comparator} -400 -1100 0 0 0.3 0.3 {}
T {sn falls if inp > inn, rn if inn > inp; both high while clk is low} -400 -1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {M0: tail switch, 4/0.13: strong enough that the pair, not the tail, sets the discharge} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=M1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} -220 250 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 280 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {M1: input, 4/0.3: L = 0.3 for lower Vth, 0.14 V overdrive at 0.6 V at ss 0 C (offset sd 8 mV, shaped by the loop)} -160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 180 250 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 280 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {M2: input, twin of M1 (separate instance for its own mismatch)} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} -220 100 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} -180 130 0 0 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} -180 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M3: latch NMOS 2/0.13: with M5 sets the regeneration; 1 mV resolves in 1.24 ns at ss 0 C (p1 to dout)} -160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 130 0 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {M4: latch NMOS, twin of M3} 240 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -50 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -50 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} -180 -20 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 -50 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {M5: latch PMOS 2/0.13: restores the winning side to vdd} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -50 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -20 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -50 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {M6: latch PMOS, twin of M5} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -50 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -80 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -50 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 -20 0 0 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} -480 -50 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {M7: reset of a, 1/0.13: recharges a to vdd well within phase 2} -460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -50 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -20 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 -50 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M8: reset of b, twin of M7} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 120 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 150 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 180 0 0 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} -480 150 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {M9: reset of xp, 0.5/0.13: clears the memory of the last decision} -460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 180 0 0 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 150 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {M10: reset of xn, twin of M9} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 470 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 500 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} -780 530 0 0 {name=l47 sig_type=std_logic lab=ai}
C {lab_pin.sym} -780 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {M11: first inverter on a, 1/0.13 with M12 0.5/0.13: ~1.5 fF, the same in every state} -760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 570 0 0 {name=l49 sig_type=std_logic lab=ai}
C {lab_pin.sym} -820 600 0 0 {name=l50 sig_type=std_logic lab=a}
C {lab_pin.sym} -780 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M12: first inverter on a, NMOS} -760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 500 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 470 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 500 0 0 {name=l54 sig_type=std_logic lab=ai}
C {lab_pin.sym} -580 530 0 0 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} -580 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {M13: sn driver, 2/0.13 with M14 1/0.13: drives a NAND3 input and wire ~5 fF} -560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 0 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} -620 600 0 0 {name=l58 sig_type=std_logic lab=ai}
C {lab_pin.sym} -580 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M14: sn driver, NMOS} -560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l62 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 530 0 0 {name=l63 sig_type=std_logic lab=bi}
C {lab_pin.sym} 620 500 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {M15: first inverter on b, twin of M11} 640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l65 sig_type=std_logic lab=bi}
C {lab_pin.sym} 580 600 0 0 {name=l66 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {M16: first inverter on b, twin of M12} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l70 sig_type=std_logic lab=bi}
C {lab_pin.sym} 820 530 0 0 {name=l71 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {M17: rn driver, twin of M13} 840 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=rn}
C {lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=bi}
C {lab_pin.sym} 820 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {M18: rn driver, twin of M14} 840 590 0 0 0.2 0.2 {}
