* quant_offset: comparator offset

.include ../netlists/quantizer.spice
.options klu
.param vid = 0

* Supply
vsup vdd 0 {vdd}

* Drive 0.6 V +/- vid/2 a side through 50 ohm
vinp inps 0 {0.6 + vid/2}
rinp inps inp 50
vinn inns 0 {0.6 - vid/2}
rinn inns inn 50
* Load the inputs as ota2's outputs: Ci2's bottom plate and wire (integ2's estimate, 30 fF a side)
cinp inp 0 30f
cinn inn 0 30f

* Clock and reset: 150 ps edges, 50 ohm; reset released at 5 ns, clkq rising at 10 ns
vclkq clkqs 0 pulse(0 {vdd} 9.925n 0.15n 0.15n 18.85n 40n)
rclkq clkqs clkq 50
vrst rsts 0 pwl(0 {vdd} 4.925n {vdd} 5.075n 0)
rrst rsts rst 50

* The quantizer
xq vdd 0 inp inn clkq rst q dout quantizer
* Load q with dacsel (idle: p2d low, rstb high), dout with a decimator input and wire
vp2d p2ds 0 0
rp2d p2ds p2d 50
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50
xds vdd 0 q p2d rstb dp dpb dn dnb dacsel
cdout dout 0 10f

.save v(q) v(vdd)

.control
* Search +/-40 mV in 12 decisions, one 35 ns run each from the same start (mismatch kept across runs)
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
* Print the input difference at which the decision turns
let comp_vos_mv = 500 * (lo + hi)
if bad > 0
  echo "quant_offset: a decision run gave no value; no figure is printed"
else
  print comp_vos_mv
end
.endc
.end
