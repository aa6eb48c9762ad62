v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootsw: bootstrapped sampling switch
On while clk is high. At turn-on M3, then M11, hold C1's bottom at vss: a floating bottom would be pulled below vss.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 0 {name=p0 lab=vdd}
C {iopin.sym} 120 -100 0 0 {name=p1 lab=vss}
C {ipin.sym} 240 -100 0 0 {name=p2 lab=in}
C {iopin.sym} 360 -100 0 0 {name=p3 lab=out}
C {ipin.sym} 480 -100 0 0 {name=p4 lab=clk}
C {ipin.sym} 600 -100 0 0 {name=p5 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l100 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l101 lab=g}
C {lab_pin.sym} 20 130 0 1 {name=l102 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l103 lab=vss}
T {M1 sampling switch: 6/0.13, Vgs about 0.83 VDD when on, a few 100 ohm at ss 0 C: tau with Cs1 = 0.5 pF well under 1 ns against the 18 ns window} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l104 lab=in}
C {lab_pin.sym} 400 100 0 0 {name=l105 lab=g}
C {lab_pin.sym} 440 130 0 1 {name=l106 lab=bot}
C {lab_pin.sym} 440 100 0 1 {name=l107 lab=vss}
T {M2 puts the C1 bottom on the input while on (Vgs = boosted VDD); 2/0.13 brings bot to the input in about 0.2 ns once M11 lets go} 460 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l108 lab=bot}
C {lab_pin.sym} 820 100 0 0 {name=l109 lab=clkb}
C {lab_pin.sym} 860 130 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 100 0 1 {name=l111 lab=vss}
T {M3 discharges the C1 bottom to vss while off; 4/0.13: holds bot within 9 mV of vss while the gate discharges through M5 and C1 at turn-off (1/0.13 let it dip 19 mV, review G6); lets go at the clk edge, M11 holds on} 880 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1240 100 0 0 {name=l113 lab=g}
C {lab_pin.sym} 1280 130 0 1 {name=l114 lab=top}
C {lab_pin.sym} 1280 100 0 1 {name=l115 lab=top}
T {M4 recharges the C1 top to VDD while off (gate low); n-well on top, which is never below VDD; 1/0.13: tau about 1 ns against the 19 ns of phase 2} 1300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l116 lab=top}
C {lab_pin.sym} -20 320 0 0 {name=l117 lab=x}
C {lab_pin.sym} 20 350 0 1 {name=l118 lab=g}
C {lab_pin.sym} 20 320 0 1 {name=l119 lab=top}
T {M5 connects the C1 top to the switch gate while on, Vsg = VDD (x on bot); 0.7/0.13: gate up in about 0.4 ns, slow enough that the charge drawn through C1 dips bot by 5 mV (9 mV at 1/0.13, review G6)} 40 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l120 lab=top}
C {lab_pin.sym} 400 320 0 0 {name=l121 lab=g}
C {lab_pin.sym} 440 350 0 1 {name=l122 lab=x}
C {lab_pin.sym} 440 320 0 1 {name=l123 lab=top}
T {M6 holds x at top (M5 off) while the gate is low; minimum-ish 0.5/0.13} 460 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l124 lab=x}
C {lab_pin.sym} 820 320 0 0 {name=l125 lab=g}
C {lab_pin.sym} 860 350 0 1 {name=l126 lab=bot}
C {lab_pin.sym} 860 320 0 1 {name=l127 lab=vss}
T {M7 keeps x on bot once the gate is high, so Vsg of M5 stays VDD and not input + VDD} 880 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l128 lab=x}
C {lab_pin.sym} 1240 320 0 0 {name=l129 lab=clk}
C {lab_pin.sym} 1280 350 0 1 {name=l130 lab=bot}
C {lab_pin.sym} 1280 320 0 1 {name=l131 lab=vss}
T {M8 starts the turn-on: pulls x to bot (still at vss) on clk rising} 1300 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M9 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l132 lab=g}
C {lab_pin.sym} -20 540 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 20 570 0 1 {name=l134 lab=dm}
C {lab_pin.sym} 20 540 0 1 {name=l135 lab=vss}
T {M9 cascode, gate at VDD: shields M10 from the gate at input + VDD; 6/0.5, longer L for a lower Vt so that its source rises and its own Vds stays within VDD; wide: with M10 it holds the off gate within 8 mV of vss when the DAC switches the output (13 mV at 3/0.5, review G6)} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 1 {name=l136 lab=dm}
C {lab_pin.sym} 400 540 0 0 {name=l137 lab=clkb}
C {lab_pin.sym} 440 570 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 440 540 0 1 {name=l139 lab=vss}
T {M10 pulls the switch gate to vss when off; 1/0.13, weaker than M9 so M9 is not left holding the whole gate voltage at turn-off} 460 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 540 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l140 lab=top}
C {lab_pin.sym} 840 570 0 0 {name=l141 lab=bot}
T {C1 boost capacitor, 14 x 14 um = 0.3 pF: about 8x the gate node and top parasitics, so the gate rises by about 0.8 VDD} 880 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 540 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1260 510 0 0 {name=l142 lab=top}
C {lab_pin.sym} 1260 570 0 0 {name=l143 lab=vss}
T {C2 estimated wire load and n-well of M4-M6 on top} 1300 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 760 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l144 lab=bot}
C {lab_pin.sym} 0 790 0 0 {name=l145 lab=vss}
T {C3 MIM bottom-plate parasitic (about 3 % of C1) and wire on bot} 40 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 760 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l146 lab=g}
C {lab_pin.sym} 420 790 0 0 {name=l147 lab=vss}
T {C4 estimated wire load on the switch gate} 460 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M11 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l148 lab=bot}
C {lab_pin.sym} -20 980 0 0 {name=l149 lab=nd}
C {lab_pin.sym} 20 1010 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l151 lab=vss}
T {M11 holds the C1 bottom at vss until the gate is up (nd = not dm); 8/0.13: the gate's charge is drawn through it, bot dips 10 mV at ff (18 mV at 4u)} 40 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 980 0 0 {name=M12 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 950 0 1 {name=l152 lab=nd}
C {lab_pin.sym} 400 980 0 0 {name=l153 lab=dm}
C {lab_pin.sym} 440 1010 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 440 980 0 1 {name=l155 lab=vss}
T {M12 inverter pull-down from dm (the gate's copy clipped at VDD - Vt by M9); 1/0.3, lower Vt (dm about 0.7 V at ss 0 C), releases M11's larger gate} 460 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 980 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 950 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 820 980 0 0 {name=l157 lab=dm}
C {lab_pin.sym} 860 1010 0 1 {name=l158 lab=nd}
C {lab_pin.sym} 860 980 0 1 {name=l159 lab=vdd}
T {M13 inverter pull-up, 0.3/0.13: weak, so nd falls once dm passes about 0.4 V; small gate, so dm's edges couple little into nd} 880 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l160 lab=nd}
C {lab_pin.sym} -20 1200 0 0 {name=l161 lab=clkb}
C {lab_pin.sym} 20 1230 0 1 {name=l162 lab=nd}
C {lab_pin.sym} 20 1200 0 1 {name=l163 lab=vss}
T {M14 MOS capacitor clkb to nd, 4/0.13: cancels bot's fall coupled through M11 at turn-off (nd was 40 mV below vss at none, 16 mV at 2/0.13)} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l164 lab=dm}
C {lab_pin.sym} 400 1200 0 0 {name=l165 lab=clk}
C {lab_pin.sym} 440 1230 0 1 {name=l166 lab=dm}
C {lab_pin.sym} 440 1200 0 1 {name=l167 lab=vss}
T {M15 dummy of M10 on clk, 1/0.13 (as M10): cancels clkb's feedthrough and M10's charge on dm and g at turn-on} 460 1240 0 0 0.15 0.15 {}
