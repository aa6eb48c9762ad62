v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: current mirror and VCM divider} 0 -360 0 0 0.35 0.35 {}
C {iopin.sym} 0 -280 0 0 {name=p0 lab=vdd}
C {iopin.sym} 120 -280 0 0 {name=p1 lab=vss}
C {iopin.sym} 240 -280 0 0 {name=p2 lab=iref}
C {ipin.sym} 360 -280 0 0 {name=p3 lab=vrefp}
C {ipin.sym} 480 -280 0 0 {name=p4 lab=vrefn}
C {opin.sym} 600 -280 0 0 {name=p5 lab=vcm}
C {iopin.sym} 720 -280 0 0 {name=p6 lab=ib1}
C {iopin.sym} 840 -280 0 0 {name=p7 lab=ib2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC0 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MC0 8/1: cascode diode on MR0: its gate sets the output cascodes, so MR1 and MR2 see the Vds of MR0} 40 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MR0 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=a0}
C {lab_pin.sym} -20 260 0 1 {name=l6 lab=a0}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {MR0 8/2: input diode for iref = 10 uA, 1.25 uA/um at L = 2u: low Vgs (0.34 V at ss 0 C) leaves headroom for the cascode} 40 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MC1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=ib1}
C {lab_pin.sym} 400 0 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=vss}
T {MC1 16/1: output cascode: ib1 (0.57-0.96 V, the OTA diode) may move without changing the copy} 460 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MR1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 400 260 0 1 {name=l14 lab=a0}
C {lab_pin.sym} 440 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l16 lab=vss}
T {MR1 16/2: 2x MR0: sinks 20 uA from ota1 (separate instance from MR2: own mismatch draw)} 460 295 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MC2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l17 lab=ib2}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 860 30 0 1 {name=l19 lab=a2}
C {lab_pin.sym} 860 0 0 1 {name=l20 lab=vss}
T {MC2 8/1: output cascode for ib2} 880 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MR2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 820 260 0 1 {name=l22 lab=a0}
C {lab_pin.sym} 860 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l24 lab=vss}
T {MR2 8/2: 1x MR0: sinks 10 uA from ota2} 880 295 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RD1 w=1u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l25 lab=vrefp}
C {lab_pin.sym} 1260 30 0 1 {name=l26 lab=d1}
T {RD1: upper half, first 2.5 k segment (1/9.6): 4 equal segments match the halves (VCM within about 1 mV of the mid-point)} 1280 35 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1260 130 0 0 {name=RD2 w=1u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 100 0 1 {name=l27 lab=d1}
C {lab_pin.sym} 1260 160 0 1 {name=l28 lab=vcm}
T {RD2: upper half, second segment: 5 k a half, 60 uA; 2.5 k Thevenin holds VCM against 0.75 pF of bottom plates} 1280 165 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=RD3 w=1u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 -30 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 1460 30 0 1 {name=l30 lab=d2}
T {RD3: lower half, first segment} 1480 35 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1460 130 0 0 {name=RD4 w=1u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 100 0 1 {name=l31 lab=d2}
C {lab_pin.sym} 1460 160 0 1 {name=l32 lab=vrefn}
T {RD4: lower half, second segment} 1480 165 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=CD model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1880 30 0 1 {name=l34 lab=vss}
T {CD: 6 pF, ten times the bottom plates VCM serves; 2.5 k x 6 pF = 15 ns follows the reference ramp in a few clocks} 1900 35 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 0 550 0 1 {name=l36 lab=vss}
T {CW1: wire load on vcm} 20 555 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 200 520 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 490 0 1 {name=l37 lab=ib1}
C {lab_pin.sym} 200 550 0 1 {name=l38 lab=vss}
T {CW2: wire load on ib1} 220 555 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 400 520 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 490 0 1 {name=l39 lab=ib2}
C {lab_pin.sym} 400 550 0 1 {name=l40 lab=vss}
T {CW3: wire load on ib2} 420 555 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l41 lab=iref}
C {lab_pin.sym} 600 550 0 1 {name=l42 lab=vss}
T {CW4: wire load on iref} 620 555 0 0 0.12 0.12 {}
