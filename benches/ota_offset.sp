* ota_offset: OTA offsets in a resistive loop

.include ../build/cells/ota1.spice
.include ../build/cells/ota2.spice
.include ../build/cells/bias.spice

* Supply, references (5 ohm with 100 pF) and the bias cell on 10 uA
vsup vdd 0 {vdd}
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
iref vdd iref 10u
xbias vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* Close ota1 (ib1) through 1 MOhm crosswise, outp -> inn and outn -> inp, with 1 MOhm to ground
xo1 vdd 0 i1p i1n o1p o1n vcm ib1 ota1
rf1p o1n i1p 1meg
rg1p i1p 0 1meg
rf1n o1p i1n 1meg
rg1n i1n 0 1meg
* load with the next stage's sampling capacitor and wire
co1p o1p 0 0.3p
co1n o1n 0 0.3p

* Close ota2 (ib2) the same way
xo2 vdd 0 i2p i2n o2p o2n vcm ib2 ota2
rf2p o2n i2p 1meg
rg2p i2p 0 1meg
rf2n o2p i2n 1meg
rg2n i2n 0 1meg
co2p o2p 0 0.1p
co2n o2n 0 0.1p

.control
* Read the input difference (the offset) and the output common mode
op
let ota1_vos_mv = 1000 * (v(i1p) - v(i1n))
let ota2_vos_mv = 1000 * (v(i2p) - v(i2n))
let ota1_ocm_mv = 500 * (v(o1p) + v(o1n))
let ota2_ocm_mv = 500 * (v(o2p) + v(o2n))
print ota1_vos_mv ota2_vos_mv ota1_ocm_mv ota2_ocm_mv
.endc
.end
