* quantizer: StrongARM, SR latch and dout buffer
* rst presets q = 1 (the model's tie rule, design review R4); q holds the decision through phase 2.
.subckt quantizer vdd vss inp inn clkq rst q dout
* comparator: sn falls if inp > inn, rn falls if inn > inp; both high while clkq is low
xsa vdd vss inp inn clkq sn rn strongarm
* latch: q = 1 after sn falls, q = 0 after rn falls; holds while sn = rn = 1
xsr vdd vss sn rn rst q qb srlatch
* dout buffer, two inverters: the first is small (~2 fF on q), the second drives ~10 fF of decimator input plus wire
xmb1 db q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmb2 db q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmb3 dout db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmb4 dout db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* estimated wire loads: sn, rn run from the comparator to the latch side by side (equal); q runs to dacsel
xcsn sn vss cparasitic C=1f
xcrn rn vss cparasitic C=1f
xcq q vss cparasitic C=5f
xcqb qb vss cparasitic C=1f
.ends quantizer
