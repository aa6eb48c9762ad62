v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p18 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p19 lab=q}
C {ipin.sym} -400 -680 0 0 {name=p20 lab=p2d}
C {ipin.sym} -400 -660 0 0 {name=p25 lab=rstb}
C {opin.sym} -400 -640 0 0 {name=p21 lab=dp}
C {opin.sym} -400 -600 0 0 {name=p22 lab=dpb}
C {opin.sym} -400 -560 0 0 {name=p23 lab=dn}
C {opin.sym} -400 -520 0 0 {name=p24 lab=dnb}
T {dacsel: DAC switch controls} -400 -1100 0 0 0.3 0.3 {}
T {dp and dn are never high together (not q is made here from q alone, design review R4); both low in reset, so reset moves no charge onto Ci} -400 -1040 0 0 0.2 0.2 {}
T {Drivers sized for: dp, dn ~40 fF; dpb, dnb ~60 fF} -400 -1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -500 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -500 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 40 -500 0 0 {name=l2 sig_type=std_logic lab=qn}
T {x1: not q from q alone, size 1: q changes only in phase 1, while p2d is low} -60 -450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -340 0 0 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} -60 -300 0 0 {name=l4 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -60 -260 0 0 {name=l17 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 60 -300 0 0 {name=l5 sig_type=std_logic lab=a}
T {x2: a = not dp; the kit's only NAND3 (size 1) drives x4 and x5 (~12 fF) in ~80 ps; p2d on the middle input} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -40 0 0 {name=l6 sig_type=std_logic lab=qn}
C {lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -60 40 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 60 0 0 0 {name=l8 sig_type=std_logic lab=b}
T {x3: b = not dn; twin of x2, so dp and dn follow p2d alike} -60 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -350 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -350 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 -350 0 0 {name=l10 sig_type=std_logic lab=dp}
T {x4: dp driver, size 4: ~40 fF of NMOS gates and wire, edge < 0.2 ns at ss} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 -250 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -250 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 -250 0 0 {name=l12 sig_type=std_logic lab=dpb}
T {x5: dpb driver, buffer of a, size 4: ~60 fF of PMOS gates and wire} 240 -200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -50 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -50 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 -50 0 0 {name=l14 sig_type=std_logic lab=dn}
T {x6: dn driver, twin of x4} 240 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 50 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 50 0 0 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 50 0 0 {name=l16 sig_type=std_logic lab=dnb}
T {x7: dnb driver, twin of x5} 240 100 0 0 0.2 0.2 {}
