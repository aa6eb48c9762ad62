* quant_offset: untrimmed input-referred offset of the comparator (StrongARM + SR latch, netlists/quantizer.spice)
* A binary search over 12 single decisions: each one a 40 ns run from the same start (mismatch is kept across
* alterparam and reset), with a DC differential input vid around 0.6 V from 50 ohm per side, as ota2 drives it.
* In each run rst presets q = 1 and is released at 5 ns, clkq rises at 10 ns, and q is read at 35 ns: q = 1 means
* the comparator took vid as above its threshold. The search starts over +/-40 mV and ends 0.02 mV wide.
* The input nodes carry ota2's output capacitance; q is loaded by dacsel (idle: p2d low, rstb high), dout by a decimator input.
* Figure: comp_vos_mv, signed: the input difference inp - inn at which the decision turns.
.include ../netlists/quantizer.spice
.options klu
.param vid = 0

* ---- supply ----
vsup vdd 0 {vdd}

* ---- input: 0.6 V +/- vid/2 per side, 50 ohm each ----
vinp inps 0 {0.6 + vid/2}
rinp inps inp 50
vinn inns 0 {0.6 - vid/2}
rinn inns inn 50
* ota2's output node as the comparator sees it: Ci2's bottom plate and the wire (integ2's estimate, 30 fF a side)
cinp inp 0 30f
cinn inn 0 30f

* ---- comparator clock and reset: 150 ps edges, 50 ohm ----
vclkq clkqs 0 pulse(0 {vdd} 9.925n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
vrst rsts 0 pwl(0 {vdd} 4.925n {vdd} 5.075n 0)
rrst rsts rst 50

xq vdd 0 inp inn clkq rst q dout quantizer
* loads: dacsel on q (idle), the decimator input and wire on dout
vp2d p2ds 0 0
rp2d p2ds p2d 50
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50
xds vdd 0 q p2d rstb dp dpb dn dnb dacsel
cdout dout 0 10f

.save v(q) v(vdd)

.control
let lo = -40e-3
let hi = 40e-3
let k = 0
let bad = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam vid = $&mid
  reset
  tran 0.1n 35n 0 0.2n
* a failed measure keeps its old value: qend is set out of range first, and a decision that stays so voids the run
  let qend = -1
  meas tran qend find v(q) at=35n
  let bad = bad + (qend lt 0)
  let up = qend gt 0.5 * v(vdd)[0]
  let hi = up * mid + (1 - up) * hi
  let lo = up * lo + (1 - up) * mid
  let k = k + 1
end
let comp_vos_mv = 500 * (lo + hi)
if bad > 0
  echo "quant_offset: a decision run gave no value; no figure is printed"
else
  print comp_vos_mv
end
.endc
.end
