v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p73 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p74 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p75 lab=clk}
C {ipin.sym} -400 -680 0 0 {name=p76 lab=rst}
C {opin.sym} -400 -640 0 0 {name=p77 lab=p1}
C {opin.sym} -400 -600 0 0 {name=p78 lab=p1b}
C {opin.sym} -400 -560 0 0 {name=p79 lab=p1d}
C {opin.sym} -400 -520 0 0 {name=p80 lab=p1db}
C {opin.sym} -400 -480 0 0 {name=p81 lab=p2}
C {opin.sym} -400 -440 0 0 {name=p82 lab=p2b}
C {opin.sym} -400 -400 0 0 {name=p83 lab=p2d}
C {opin.sym} -400 -360 0 0 {name=p84 lab=p2db}
C {opin.sym} -400 -320 0 0 {name=p85 lab=clkq}
C {opin.sym} -400 -280 0 0 {name=p86 lab=rsto}
C {opin.sym} -400 -240 0 0 {name=p87 lab=rstob}
T {clkgen: two-phase clock generator} -400 -1160 0 0 0.3 0.3 {}
T {Drivers sized for: p1, p2, p1b, p2b ~100 fF; p1d, p1db, p2d, p2db ~175 fF; clkq ~15 fF; rsto, rstob ~300 fF} -400 -1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -800 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -800 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 -800 0 0 {name=l2 sig_type=std_logic lab=ckb}
T {x1: clk buffer, size 2: one load for the bench's source, drives x2, x3} -60 -750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -800 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -800 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 240 -800 0 0 {name=l4 sig_type=std_logic lab=ck}
T {x2: clk restored for x4, size 2} 140 -750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 -600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -620 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -60 -580 0 0 {name=l6 sig_type=std_logic lab=f2}
C {lab_pin.sym} 60 -600 0 0 {name=l7 sig_type=std_logic lab=n1}
T {x3: phase-1 request: clk high and p2d fallen; size 2 for its 4 loads} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 180 0 0 {name=l8 sig_type=std_logic lab=ck}
C {lab_pin.sym} -60 220 0 0 {name=l9 sig_type=std_logic lab=f1}
C {lab_pin.sym} 60 200 0 0 {name=l10 sig_type=std_logic lab=n2}
T {x4: phase-2 request: clk low and p1d fallen; twin of x3} -60 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -650 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -650 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 -650 0 0 {name=l12 sig_type=std_logic lab=m1}
T {x5: p1 pre-driver, size 4 (fan-out ~4 to x6, x7)} 240 -600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 500 -700 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -700 0 0 {name=l13 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 -700 0 0 {name=l14 sig_type=std_logic lab=p1}
T {x6: p1 driver, size 8: 100 fF, edges ~0.1 ns} 440 -650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 500 -600 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -600 0 0 {name=l15 sig_type=std_logic lab=m1}
C {lab_pin.sym} 540 -600 0 0 {name=l16 sig_type=std_logic lab=p1b}
T {x7: p1b driver, size 8: 100 fF; one stage after p1} 440 -550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 -450 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -450 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 -450 0 0 {name=l18 sig_type=std_logic lab=n1d}
T {x8: late delay: 0.28 ns at ff 0 C, 0.56 ns at ss 110 C} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 -450 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -450 0 0 {name=l19 sig_type=std_logic lab=n1d}
C {lab_pin.sym} 540 -450 0 0 {name=l20 sig_type=std_logic lab=m1d}
T {x9: p1d pre-driver, size 4} 440 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 700 -500 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 -500 0 0 {name=l21 sig_type=std_logic lab=m1d}
C {lab_pin.sym} 740 -500 0 0 {name=l22 sig_type=std_logic lab=p1d}
T {x10: p1d driver, size 16: ~175 fF} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 700 -400 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 -400 0 0 {name=l23 sig_type=std_logic lab=m1d}
C {lab_pin.sym} 740 -400 0 0 {name=l24 sig_type=std_logic lab=p1db}
T {x11: p1db driver, size 16: ~175 fF} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 -450 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 -450 0 0 {name=l25 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 940 -450 0 0 {name=l26 sig_type=std_logic lab=f1a}
T {x12: non-overlap delay, first part: sd3 cell (0.28 ns at ff 0 C)} 840 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1100 -450 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -450 0 0 {name=l27 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 1140 -450 0 0 {name=l28 sig_type=std_logic lab=f1}
T {x13: non-overlap delay, sd2 cell (0.14 ns at ff 0 C): >= 0.5 ns non-overlap at ff 0 C, p2 >= 18 ns at ss 110 C} 1040 -400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 150 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 150 0 0 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 340 150 0 0 {name=l30 sig_type=std_logic lab=m2}
T {x15: p2 pre-driver, twin of x5} 240 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 500 100 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 100 0 0 {name=l31 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 100 0 0 {name=l32 sig_type=std_logic lab=p2}
T {x16: p2 driver, twin of x6} 440 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 500 200 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 200 0 0 {name=l33 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 200 0 0 {name=l34 sig_type=std_logic lab=p2b}
T {x17: p2b driver, twin of x7} 440 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 350 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 350 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 340 350 0 0 {name=l36 sig_type=std_logic lab=n2d}
T {x18: late delay, twin of x8} 240 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 350 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 350 0 0 {name=l37 sig_type=std_logic lab=n2d}
C {lab_pin.sym} 540 350 0 0 {name=l38 sig_type=std_logic lab=m2d}
T {x19: p2d pre-driver, twin of x9} 440 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 700 300 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 300 0 0 {name=l39 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 740 300 0 0 {name=l40 sig_type=std_logic lab=p2d}
T {x20: p2d driver, twin of x10} 640 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 700 400 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 400 0 0 {name=l41 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 740 400 0 0 {name=l42 sig_type=std_logic lab=p2db}
T {x21: p2db driver, twin of x11} 640 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 900 350 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 350 0 0 {name=l43 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 940 350 0 0 {name=l44 sig_type=std_logic lab=f2a}
T {x22: non-overlap delay, twin of x12} 840 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1100 350 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 350 0 0 {name=l45 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 1140 350 0 0 {name=l46 sig_type=std_logic lab=f2}
T {x23: non-overlap delay, twin of x13} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 700 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 700 0 0 {name=l47 sig_type=std_logic lab=rst}
C {lab_pin.sym} 40 700 0 0 {name=l48 sig_type=std_logic lab=r1}
T {x24: not rst, size 2: drives the flag's D and RESET_B} -60 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 650 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 650 0 0 {name=l49 sig_type=std_logic lab=flag}
C {lab_pin.sym} 240 650 0 0 {name=l50 sig_type=std_logic lab=rsto}
T {x25: rsto = not flag, size 8 for ~300 fF of reset gates (below 10 % 0.43 ns before p2 at ff_cold): reset ends with the first p1 after release, so the first charge moves in a whole phase 2} 140 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 200 750 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 750 0 0 {name=l51 sig_type=std_logic lab=flag}
C {lab_pin.sym} 240 750 0 0 {name=l52 sig_type=std_logic lab=rstob}
T {x26: rstob = flag, size 8 (~300 fF): complement of rsto for the PMOS reset gates and dacsel's enable} 140 800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 700 0 0 {name=x27 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 680 0 0 {name=l53 sig_type=std_logic lab=m1}
C {lab_pin.sym} 410 700 0 0 {name=l54 sig_type=std_logic lab=r1}
C {lab_pin.sym} 410 720 0 0 {name=l55 sig_type=std_logic lab=r1}
C {lab_pin.sym} 590 680 0 0 {name=l56 sig_type=std_logic lab=flag}
C {lab_pin.sym} 590 700 0 0 {name=l57 sig_type=std_logic lab=flagb}
T {x27: flag: cleared while rst is high, set by the first end of p1 (m1 rising) after release; gates clkq and sets rsto/rstob} 440 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 700 0 0 {name=x28 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 680 0 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 740 720 0 0 {name=l59 sig_type=std_logic lab=flag}
C {lab_pin.sym} 860 700 0 0 {name=l60 sig_type=std_logic lab=cqb}
T {x28: clkq gate: p1 request and flag, so clkq stays low through the first p1 after reset} 740 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 700 0 0 {name=x29 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 700 0 0 {name=l61 sig_type=std_logic lab=cqb}
C {lab_pin.sym} 1040 700 0 0 {name=l62 sig_type=std_logic lab=clkq}
T {x29: clkq driver, size 2: StrongARM tail and reset gates ~15 fF; two stages from n1 like p1} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 0 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 -670 0 0 {name=l64 sig_type=std_logic lab=vss}
T {C1: n1 runs to x5, x8, x28} 1320 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -730 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1400 -670 0 0 {name=l66 sig_type=std_logic lab=vss}
T {C2: n2 runs to x15, x18} 1420 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -700 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l67 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1500 -670 0 0 {name=l68 sig_type=std_logic lab=vss}
T {C3: feedback wire across the cell} 1520 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -700 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -730 0 0 {name=l69 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1600 -670 0 0 {name=l70 sig_type=std_logic lab=vss}
T {C4: feedback wire across the cell} 1620 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 0 {name=l71 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1700 -670 0 0 {name=l72 sig_type=std_logic lab=vss}
T {C5: m1 runs to x6, x7, x27} 1720 -710 0 0 0.2 0.2 {}
