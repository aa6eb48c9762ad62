v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p13 lab=sn}
C {ipin.sym} -400 -680 0 0 {name=p14 lab=rn}
C {ipin.sym} -400 -640 0 0 {name=p15 lab=rst}
C {opin.sym} -400 -600 0 0 {name=p16 lab=q}
C {opin.sym} -400 -560 0 0 {name=p17 lab=qb}
T {srlatch: NAND SR latch with preset} -400 -1100 0 0 0.3 0.3 {}
T {rst presets q = 1, the model's tie rule (design review R4)} -400 -1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -400 0 0 {name=l1 sig_type=std_logic lab=rst}
C {lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=rstb}
T {x1: rst inverter, size 1: rst is static while the latch works} -60 -350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -240 0 0 {name=l3 sig_type=std_logic lab=sn}
C {lab_pin.sym} -60 -200 0 0 {name=l4 sig_type=std_logic lab=qb}
C {lab_pin.sym} -60 -160 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 60 -200 0 0 {name=l6 sig_type=std_logic lab=q}
T {x2: set side: q = not(sn and qb and rstb); size 1 drives ~15 fF (buffer, dacsel, x3)} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 60 0 0 {name=l7 sig_type=std_logic lab=rn}
C {lab_pin.sym} -60 100 0 0 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} -60 140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 100 0 0 {name=l10 sig_type=std_logic lab=qb}
T {x3: reset side: same cell as x2 with C tied high, so both sides load sn and rn alike and switch alike} -60 150 0 0 0.2 0.2 {}
