* ota_offset: untrimmed input-referred DC offset of ota1 and ota2, each in a resistive DC feedback loop
* Each OTA's outputs feed its inputs crosswise (outp -> inn, outn -> inp, the integrators' sign) through 1 MOhm, and
* each input has 1 MOhm to ground: the inputs sit at half the output level, 0.3 V, the summing node's operating point.
* The loop holds the differential output at 2 Vos; the OTA then has Vos + 2 Vos / A across its input pins (A >= 60 dB:
* error <= 0.2 %). Both OTAs run from one bias cell on 10 uA, which sinks their 20 and 10 uA and makes VCM,
* as in the modulator. At DC the integrators' capacitors and open switches load the OTAs with nothing: left out.
* Bench-only parts: the four 1 MOhm resistors per OTA (ideal: no mismatch of their own), the reference sources.
* Figures (signed, input-referred, the input difference inp - inn at which the OTA's differential output is zero):
*   ota1_vos_mv, ota2_vos_mv. Under mismatch (signoff sim --samples N) each sample is one draw.
.include ../build/cells/ota1.spice
.include ../build/cells/ota2.spice
.include ../build/cells/bias.spice

* ---- supply, references (5 ohm buffers with 100 pF), bias current ----
vsup vdd 0 {vdd}
vrp vrps 0 0.9
rrp vrps vrefp 5
crp vrefp 0 100p
vrn vrns 0 0.3
rrn vrns vrefn 5
crn vrefn 0 100p
iref vdd iref 10u
xbias vdd 0 iref vrefp vrefn vcm ib1 ib2 bias

* ---- ota1 (20 uA bias from ib1): feedback outp -> inn, outn -> inp ----
xo1 vdd 0 i1p i1n o1p o1n vcm ib1 ota1
rf1p o1n i1p 1meg
rg1p i1p 0 1meg
rf1n o1p i1n 1meg
rg1n i1n 0 1meg
* the next stage's sampling capacitor and wire, as a load (no DC path)
co1p o1p 0 0.3p
co1n o1n 0 0.3p

* ---- ota2 (10 uA bias from ib2): the same loop ----
xo2 vdd 0 i2p i2n o2p o2n vcm ib2 ota2
rf2p o2n i2p 1meg
rg2p i2p 0 1meg
rf2n o2p i2n 1meg
rg2n i2n 0 1meg
co2p o2p 0 0.1p
co2n o2n 0 0.1p

.control
op
let ota1_vos_mv = 1000 * (v(i1p) - v(i1n))
let ota2_vos_mv = 1000 * (v(i2p) - v(i2n))
let ota1_ocm_mv = 500 * (v(o1p) + v(o1n))
let ota2_ocm_mv = 500 * (v(o2p) + v(o2n))
print ota1_vos_mv ota2_vos_mv ota1_ocm_mv ota2_ocm_mv
.endc
.end
