# Design failures

Each failure met while building reudsm: what was seen, why, what changed, and the run that showed it. Runs are
`signoff sim signoff/reudsm.toml BENCH --corner CORNER` on the schematic unless said otherwise.

## quant: the comparator kept its previous decision
- Symptom: q stayed 1 for every +/-1 mV input; the decision-time measures found no crossing.
- Cause: the StrongARM's outputs drove the NAND3 inputs of the SR latch directly. A NAND input's capacitance depends on
  whether the stack below it conducts, which depends on q: a load imbalance worth more than 1 mV, always favouring the
  last decision.
- Fix: two inverters on each side inside `strongarm`, so both regeneration nodes see equal loads in every state.
- Run: `quant` at tt, first working deck.

## clkgen: phase 2 shorter than the 18 ns settling window at ss_hot
- Symptom: phase 2 was 17.81 ns wide at ss_hot with two dlygate4sd3 cells in the non-overlap feedback (non-overlap
  0.675 ns at ff_cold).
- Cause: the delay cells are about 2.2 times slower at ss_hot than at ff_cold, so a non-overlap that is large enough at
  ff_cold eats into the settling window at ss_hot.
- Fix: dlygate4sd3 + dlygate4sd2 in each feedback path: non-overlap 0.539 ns at ff_cold (limit 0.5), phase 2 18.09 ns
  at ss_hot. Both margins are small; they are printed by `quant` as nonov_ns and p2w_ns.
- Run: `quant` at ss_hot and ff_cold.

## quant: bench too slow
- Symptom: 65-104 s a run.
- Cause: a .tran step of 10 ps caps ngspice's largest step at 10 ps.
- Fix: a 100 ps step: 38 s, figures within 0.5 %.
- Run: `quant` at tt.

## ota1: open-loop gain 49 dB
- Symptom: gain_db = 49 in `int1_ac` at tt against the 60 dB limit (66 dB target).
- Cause: short channels; the kit's NMOS intrinsic gain is only about 25 even at L = 1 um, so two simple stages fall short.
- Fix: cascoded first-stage loads and a cascoded second stage (40/0.3 under a 50/0.3 cascode).
- Run: `int1_ac` at tt.

## ota1: 53 dB at +/-0.25 V output swing, ss_hot
- Symptom: gain_db = 53 with the outputs at 0.85 V and 0.35 V at ss_hot.
- Cause: the second stage's PMOS current-source load in triode at 0.85 V out on a 1.08 V supply.
- Fix: PMOS sources at about 1 uA/um (200/0.5) for a lower saturation voltage.
- Run: `int1_ac` at ss_hot.

## ota1: output common mode 54-96 mV away from 0.6 V
- Symptom: the OTA's output common mode in `int1_ac` 54-96 mV off at ff_hot and ss_cold.
- Cause: unequal finger widths in the mirrors, and mirrors whose devices run at different drain voltages.
- Fix: equal finger widths, a replica tail for the CMFB current, degenerated CMFB tails, a cascoded CMFB diode, and a
  replica of a CMFB pair device (MCR) that sets the tail reference at the tails' own drain voltage.
- Run: `int1_ac` at ff_hot and ss_cold.

## ota1: common-mode loop phase margin 14-45 degrees
- Symptom: cm_pm_deg = 14-45 in `int1_ac`.
- Cause: the pole at the CMFB's summing node and a high common-mode loop bandwidth.
- Fix: a smaller CMFB diode device, a 0.2 pF bypass across each CMFB pair's degeneration resistor (a zero in the CM
  loop), nulling resistor raised to 1.4 kOhm.
- Run: `int1_ac` at ff_hot.

## int1_ac: measurement faults found while building the bench
- A servo resistor written "98M" (98 milliohm in SPICE) pinned the summing node at 0.29 V; written 98Meg.
- Simple voltage injection read a 100 degree phase margin, because the OTA's gate loaded the injection point and
  copies of the circuit coupled through shared sources: the loop gain is now taken by double injection (current and
  voltage) at the OTA's input pins, in fully separate copies.
- A replica device with its gate straight on VCM broke the symmetry that the common-mode injection relies on (CM margin
  read 36 degrees): its gate is driven through a 100 kOhm / 0.5 pF low-pass.
- Run: `int1_ac` at tt and ff_hot.

## mod: "timestep too small" at a clock edge, "trouble with node vdd"
- Symptom: the whole-modulator run stopped at 0.98, 1.06, 4.3 or 6.78 us depending on the tolerances, each time at a
  clock edge (a breakpoint) after a step of several nanoseconds, with ngspice blaming the node vdd.
- Cause: the supply was fed through 0.5 ohm with no decoupling, a stiff node with a picosecond time constant; ngspice
  cut its step to nothing at the breakpoint. Tighter or looser tolerances only moved the failure.
- Fix: the supply is a regulator at the pin (no series resistance). The same failure came back at ff_cold with
  "trouble with node vrefp" at 0.98-1.06 us, also with the references fed through 0.01 ohm; a largest step of 1 ns
  (in place of 2 ns) cleared it there.
- Run: `mod` at tt and ff_cold, and the same deck cut to 2 us run by hand with each tolerance, step and source.

## mod: a run much longer than its 4-minute budget
- Symptom: 140 s for 1 us of the modulator at the configuration's reltol = 1e-4: about 25 minutes for the 10.5 us run.
- Cause: about 400 PSP transistors, about 20 clock edges a cycle, and 5 Newton iterations a time point: the device
  evaluation takes 90 % of the time.
- Fix (partial): the deck sets reltol = 1e-3, abstol = 1e-10, vntol = 1e-5 (2.6 times faster; the density is a count,
  robust to it) and a 2 ns largest step. The budget of design review R6 is still not met: see the closing note's time.
- Run: `mod` at tt, profiled with `rusage all` on the deck cut to 400 ns.

## bootsw: a cascode over VDD
- Symptom: the gate-discharge cascode of bootsw saw Vds = 1.34 V at ss_cold.
- Cause: at short L its threshold is about 0.7 V, so its source sat at 0.38 V.
- Fix: the cascode at 3/0.5 and the device below it weaker (0.5/0.13): 1.13 V at most.
- Run: the `track` deck at ss_cold run by hand with a per-device stress check.

## bootsw: a helper device broke the boost
- Symptom: with a device pulling the boost capacitor's bottom plate to the input on clk, the gate never rose (gate
  minus input -0.75 V).
- Cause: the boost capacitor's top plate stays held at VDD until the gate rises, so the capacitor discharged.
- Fix: the device removed. Two inner nodes now dip below vss for less than 0.2 ns at the clock edges, where one device
  sees up to 1.32 V at ss_cold and 1.52 V at ff_cold: open, noted in the datasheet.
- Run: the same stress runs.

## Reset ties of the OTA outputs to VCM latched the common-mode loop
- Symptom: the first `int1_step` at tt gave outputs at 0.03 V, a step of 0.008 mV and settle_ns = 198.
- Cause: at power-up ota1 sank up to about 1 mA through the reset gates that tied its outputs to VCM, which pulled VCM
  below the CMFB pairs' range; the common-mode loop latched for VCM source resistances from 20 kOhm down to 500 ohm.
- Fix (a change from the plan's reset, design review R1): during reset each OTA's outputs are shorted to each other
  (a long-L transmission gate, 12/1 in integ1, 6/1 in integ2) and nothing ties them to VCM; the OTA's own CMFB sets
  their common mode. The summing nodes are still tied to VREFN and no switch sits across any Ci.
- Run: `int1_step` at tt, then the same deck run by hand with each VCM source resistance.

## cm: driven decisions walked the states out of range under mismatch
- Symptom: ocm2_err_mv reached 225 mV at ss_cold in one mismatch sample of an early `cm` deck whose decisions came
  from sources.
- Cause: the reset left x1 at about 0.21 V differential in that sample, and with the loop open the driven decisions
  walked x2 to 0.77 V differential, far outside the swing the row is about.
- Fix: `cm` closes the loop through the real quantizer and dacsel, as in the modulator (about 20 s a run, over the
  15 s budgeted; noted in the datasheet).
- Run: `cm` at ss_cold with 20 samples.

## cm: operating point failed under mismatch
- Symptom: `cm` at ss_cold, sample 1, stopped with "timestep too small" at the start.
- Cause: the operating point of both integrators, the quantizer and the logic at once did not converge with mismatch.
- Fix: the supply ramps from 0 in 10 ns under reset.
- Run: `cm` at ss_cold with samples.

## cm: reset released before the OTAs' common mode had settled
- Symptom: summing-node common mode 55-75 mV from 0.3 V at the end of the `cm` run.
- Cause: the OTAs' output common mode rings for about 50 ns after the supply ramp, and the summing nodes follow it
  through Ci once reset is released.
- Fix: reset released at 70 ns in `cm`; `mod` releases it 190 ns after its supply ramp.
- Run: `cm` at tt and ss_cold.

## Reset clocks moved DAC charge onto Ci1
- Symptom: x1 was 0.22 V differential at the release of reset (`int1_step`), and -0.14 V in the first `mod` run
  (about half a count of density).
- Cause: the clocks run during reset, and with q preset to 1 the DAC switched Cs1's bottom plates each phase 2; the
  OTA holds its summing nodes against the 1.2 kOhm reset switches, so the charge landed on Ci1.
- Fix: dacsel holds dp and dn low while reset is on (a third NAND input, rstb).
- Run: `int1_step` at tt; `mod` at tt.

## Release of reset mid phase 2 enabled the DAC mid-phase
- Symptom: with dacsel gated by reset, x1 was already -0.11 V in the first phase 1 after release at ss_cold: an extra,
  partial integration before the first counted clock.
- Cause: the bench releases rst in the middle of phase 2 (as the architecture says), so the DAC switched on in the
  second half of that phase and moved a1 (u - 1) of charge.
- Fix: clkgen's rsto and rstob now follow its flag register (set at the end of the first p1 after release), so the
  integrators leave reset at the end of that p1 and the first charge moves in a whole phase 2 with v = +1 (the preset);
  x1 and x2 after the first clock are -0.1117 and -0.1490 V against -0.1125 and -0.1500 V ideal.
- Run: `mod` at ss_cold cut to 600 ns, waveforms written by hand.

## VCM too slow at power-up at ss_cold, and the OTAs' common mode stuck low
- Symptom: at ss_cold, `mod` printed a summing-node common mode of 524 mV one clock after release (sum_cm_err_mv =
  224); the waveforms showed VCM at only 0.24 V when VDD was up and 0.46 V at the release (290 ns), both OTAs' output
  common mode at 0.03 V through the reset, then at 1.08 V after release.
- Cause: VCM came from a 100 kOhm divider (25 kOhm Thevenin) with 3 pF, and every clock the bottom plates tied to VCM
  (0.75 pF) pulled it toward the OTAs' output common mode, which sat low while VCM was below the CMFB pairs' range:
  the two held each other down.
- Fix: a 10 kOhm divider (2.5 kOhm Thevenin, 60 uA from the references) and 6 pF of decoupling: VCM settles by 170 ns at
  ss_cold, the output common mode is 0.587 V at the release, and the summing nodes are at 0.300 V.
- Run: `mod` at ss_cold, and the same deck cut to 600 ns with the waveforms written by hand.

## mod: every figure failed and the run took twice its time
- Symptom: "no such vector as v(pa_00)" for each `.meas ... par(...)`, then the whole transient ran a second time
  (23 minutes instead of 11).
- Cause: ngspice turns a par() expression into a hidden source whose vector the .save list did not keep; and after an
  error in the control section (there is no function sum()), batch mode ran the deck's analysis again.
- Fix: the figures are computed in the control section from saved vectors (let, meas on vectors), with no par() and no
  sum().
- Run: `mod` at tt and ss_cold.

## int1_ac: a whole integ2 as the load left ota2 open at DC
- Symptom: `int1_ac` at tt stopped with "Transient op failed, timestep too small"; gmin and source stepping failed.
- Cause: integ2 frozen in phase 2 has nothing but off-switch leakage holding its summing nodes at DC, so ota2 is open
  loop at DC.
- Fix: the load is integ2's switched-capacitor network (integ2_sc) plus ota2, with its summing nodes held by the same
  bench-only weak DC servo as the OTA under test. integ1 and integ2 are now written as a network subcircuit
  (integ1_sc, integ2_sc) plus the OTA, so that the AC benches break the loop at the OTA's pins of the real netlists.
- Run: `int1_ac` at tt.

## int2_ac: a dead operating point printed at ss_cold
- Symptom: the reading figures showed ota_mw = 0.016 and an output common mode of 1080 mV at ss_cold, while the rows
  passed on the AC's own operating point.
- Cause: the first `op` failed every stepping method and the transient fallback landed with the copy's ota2 off.
- Fix: .nodeset on every copy's outputs (0.6 V) and summing nodes (0.3 V).
- Run: `int2_ac` at every corner.

## ocm1, ocm2: output common mode under mismatch, met after a fourth attempt
- Symptom: over 20 fixed-seed mismatch samples the `cm` bench reads ota1's output common mode up to 66-68 mV from
  0.6 V (ss_cold, ss_hot) and ota2's up to 87.5 mV (ss_cold), against 40 mV; sigma 5-9 mV (ota1), 11-15 mV (ota2).
- Cause: a DC mismatch analysis of ota1 alone at ss_cold (12 seeds, one device group at a time) puts the spread in the
  current mirrors that the two-pair CMFB steers: first-stage loads and the CMFB diode 8.9 mV, PMOS tail and its
  replica 7.1 mV, the CMFB mirror 4.6 mV, CMFB tails 4.0 mV, the pairs themselves 0.6 mV. The error is a current-ratio
  error of 2-3 % times I/(dI/dVcm) of the loads, about 0.4 V; the CM loop's crossover (about 40 MHz with 0.8 pF of
  Miller capacitance) holds that factor above about 0.25 V, and with degenerated pairs it equals their linear range, so
  more CMFB gain costs swing or CM phase margin. At 1.08 V the sensing pairs' tails also leave saturation at full swing
  (a further 5-18 mV).
- Attempt 1: resistive CM sensing with one NMOS pair in place of the two degenerated pairs: nominal error 5-10 mV, but
  int2_ac's CM phase margin fell to 36-44 degrees and the DC mismatch sigma did not fall (11.3 / 16.6 mV). Dropped.
- Attempt 2: a faster VCM low-pass for the replica device MCR (RF 12 um in ota1, 24 um in ota2, in place of 37 and
  74 um): worst case over the five corners ocm1 68.1 -> 53.2 mV, ocm2 87.5 -> 77.2 mV, but ocm2 worse at tt and the
  fast corners (42-52 mV) and the ff_hot CM phase margin 59 -> 55 degrees. Kept for the lower worst case.
- Attempt 3: mirror devices at four times the area, the tail replica at twice the current: DC mismatch sigma 7.5 / 10.7
  mV, but ota2's CM phase margin 37.6 degrees at ff_hot. Dropped.
- Split, before the fix (`cm`, 20 samples, schematic; nominal from a run without mismatch, `--samples 0`), in mV as
  nominal / mean / sd / worst: ota1 ss_cold 15.4 / 29.5 / 13.0 / 53.2, ss_hot 20.8 / 28.6 / 7.6 / 44.8; ota2 ss_cold
  18.4 / 25.7 / 19.4 / 77.2, tt 11.7 / 19.6 / 10.8 / 42.2. About 20-30 mV of the nominal error at tt and the fast corners
  was the bench's VCM (10 kOhm, 20 pF) pushed up at power-up by the OTAs' vcm pins (mostly the replica MCR's gate
  through RF/CF), decaying with 200 ns; a scratch copy of `cm` with the vcm pins isolated showed it.
- Attempt 4 (the fix, review of the first circuit, F1): the CMFB gets gain of its own. Its load is a mirror (MX a diode
  on the sensing side, MY copying it onto the reference side), so the two sides' currents are compared with each other
  at a high-impedance node y, not against a bias copy of the tail. MY's gate gy is tied to x by RG (56 kOhm) and to y
  by CG (0.49 pF): a mirror below about 5 MHz and a diode on y above, so the CM crossover stays where it was and a PI
  zero sits near 5 MHz. Every error after y (M3 against MN, the tail against the CMFB current) is divided by the gain at
  y. The replica stack (MR1, MR2, MCR, RF, CF), MNC, RPY and RPYM are gone, and so is MCR's start-up kick on VCM.
  Worst over 20 samples: ocm1 53.2 -> 22.0 mV, ocm2 77.2 -> 20.8 mV (ss_hot). What is left: MX/MY and CMFB-tail
  mismatch through RCA (sd 2-3.5 mV) and about -5 mV from y sitting 77 mV below x.
- Dropped on the way: a current source at vcmfb (nominal -23 to +10 mV: its Vds against the tails', and this kit's NMOS
  current moves 1.5-2.5 % per 100 mV even at L = 2-8 um); MN at 3/7 of M3 with 64/1 mirrors (CM margin 42-50 deg at
  ff_hot, operating point failed at ff); a PI corner at 3.5 MHz (start-up not settled at the first read: 32.5 mV
  nominal at ss_hot); a corner at 7 MHz (48.4 deg at ff_hot); degenerated MX/MY (-8 deg of margin); one tail per pair
  with source resistors (off-side tail at 0.08 V at full swing).
- Runs: `signoff sim signoff/reudsm.toml cm --schematic --corner CORNER --samples 0` (nominal) and `--samples 20` at
  each corner; `int1_ac`, `int2_ac`, `int1_step` at each corner; a scratch DC deck of each OTA alone with its mismatch
  switched on by device group.

## ota1 layout: the generator's gate Metal2 strip too close to its own stripes
- Symptom: 376 M2.b errors in the first drawn ota1.
- Cause: with `conn_gates` and gate vias, the kit's MOS generator draws the gate's Metal2 strip 0.15 um from the
  source and drain Metal2 stripes; the rule is 0.21 um.
- Fix: `viasrc 80 viadrn 80`, so the stripe vias cover only the middle 80 % of each finger.
- Run: `signoff run signoff/ota1.toml --only drc`.

## ota1 layout: Magic's ntap type writes nBuLay
- Symptom: NBL.b, NBL.c and NBL.d errors.
- Cause: Magic's `ntap` type writes nBuLay (32/0) under the whole n-well.
- Fix: well ties drawn as nsd/nsc and substrate ties as psd/psc.
- Run: `signoff run signoff/ota1.toml --only drc`.

## ota1 layout: dummies not dropped by LVS
- Symptom: `signoff extract` found 6 NMOS and 4 PMOS more than the schematic; tail and tr unmatched.
- Cause: one source/drain stripe of each dummy was left unconnected, so it was not a shorted dummy.
- Fix: both stripes of every device, dummies too, connect to their net.
- Run: `signoff extract signoff/ota1.toml ota1`.

## ota1 layout: n-wells of different nets too close, EXTBlock notches, metal area at vias
- Symptom: NW.b1 (1.8 um between n-wells on different nets), 11 EXTB.b, and M2.d / M3.d minimum-area errors.
- Cause: gaps of 0.38-1.68 um between well segments and rows; EXTBlock copied from pSD shape by shape left notches,
  with resistors too close together; lone 0.3 um via pads.
- Fix: 3.6 um between well segments and 2.5 um between the resistor row's wells and the input-pair row; one EXTBlock
  box per resistor over its pSD bounding box, 0.9 um between resistors; via pads 0.46 x 0.32 um along each layer's
  direction, drops 0.32 um wide.
- Run: `signoff run signoff/ota1.toml --only drc`.

## mod: longer time steps stopped the slow corner
- Symptom: with `.options klu trtol=40` (and 30, 20) `mod` stopped at ss_cold with "timestep too small ... trouble
  with node vrefp" at 0.46-9.8 us; with trtol=40 alone (no KLU) too, at 9.8 us. reltol 2e-3 ran, but moved a decision
  in 30 clocks.
- Cause: a looser truncation-error bound lets the step grow across the reference-switch edges at the slow corner,
  where Newton then fails to converge; the matrix solver is not the cause (KLU with the default trtol ran through).
- Fix: KLU with trtol=10 (11 % fewer iterations than the default 7, the same decisions over 30 clocks at tt). A
  profile of 30 clocks (ngspice `rusage all`) puts 92 % of the run in device evaluation, so the solver and the saved
  nodes have little left to give: the cut is about 30 % (79 -> 61 s with KLU, 11 % more with trtol=10).
- Run: `signoff sim signoff/reudsm.toml mod --corner ss_cold` with each setting (copies of the deck in build/), and
  the 30-clock cut of the deck run by ngspice with `rusage all`.

## bootsw: C1's bottom plate 0.2 V below vss at turn-on, 1.52 V across M8
- Symptom: M8 saw 1.52 V (clk at 1.32 V, bot at -0.205 V) for about 0.15 ns after each p1d rising edge at ff_cold;
  1.50 V at ff_hot, 1.42 V at tt (review of the first circuit, F2).
- Cause: M3 lets go of bot on the same edge on which M5 connects C1's top to the switch gate. The gate's charge comes
  from the top, which drops about 0.3 V, and C1 carries that drop onto the floating bot until the junctions clamp it
  and M2 turns on.
- Fix: M11 (4/0.13) holds bot at vss until the gate is up; its gate is dm inverted (M12 0.5/0.3, M13 0.3/0.13). A
  clk-gated switch from the input to bot, tried first, lifted bot while M4 was still on and discharged C1 into vdd
  (1.62 V across M4).
- Run: `track` at the five corners; `bootsw_vmax_v` 1.525 -> 1.355 V at ff_cold.

## quant_offset: "timestep too small" at the clock edge, node inp
- Symptom: sample 19 of 20 at ss_hot stopped at 10.46 ns; the search went on with the previous measure's value.
- Cause: the input nodes had only 50 ohm and the StrongARM gates on them, no capacitance.
- Fix: ota2's output capacitance (30 fF a side) on the inputs, as in the modulator; tools/corners.py voids any sample
  whose run reports an aborted analysis, and the deck itself prints no figure when a decision's measure fails (each
  measure starts from an out-of-range value, since a failed measure keeps its old one).
- Run: `make mc`, quant_offset, ss_hot.

## make corners: cm ran 20 mismatch samples at every corner
- Symptom: the first `make corners` was heading for more than an hour.
- Cause: `signoff sim` runs a sampled row's bench with its samples.
- Fix: `--samples 0` for the corner runs; cm runs nominal there, and mismatch stays with `make mc`.
- Run: `make corners`, first attempt, stopped.

## bootsw: 10-40 mV past the rails at the fast corners after M11
- Symptom: bootsw_vmax 1.355 V (ff_cold), 1.362 V (ff_hot) against 1.32 V after the fix above.
- Cause: at turn-off nd fell 35-45 mV below vss, pulled by bot's 0.75 V fall through M11's gate-drain overlap; at
  turn-on clkb's feedthrough and M10's channel charge pulled dm and g 20 mV below vss, and the gate's charging current
  through M11 (4u) took bot 18 mV below vss.
- Fix: M14 (2/0.13 MOS capacitor from clkb to nd), M15 (0.5/0.13 dummy of M10 on clk at dm), M11 8u, M12 1/0.3:
  1.338 V (ff_cold), 1.331 V (ff_hot); track_harm >= 119 dB at all five corners; the boosted gate's peak 4-9 mV lower.
- Still open (the row stays on the pending list): bot -17 mV at turn-off (g's fall through M2 while M3 holds bot), g
  -11 mV at the p2d rising edge (the DAC step on Cs1's bottom plate through M1's overlap, held by M9 and M10 in
  series), bot -10 mV at turn-on (the gate's charging current through M11). Each is current through a device that
  holds a node; wider devices only shrink it. Attempts dropped: M11 8u and M12 1.5u without the cancelling devices
  (1.359 / 1.365 V: nd fell further, showing M11's overlap as the path); M10 1u (1.342-1.353 V: a faster turn-off
  pulled bot to -21 to -32 mV through M2); nd from a NAND of dm and clk with M8 to vss through a series device (its
  inner node floated to -0.16 V, 1.48 V across M12).
- Run: `signoff sim signoff/reudsm.toml track --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.

## ota1 layout: LU.a after the CMFB redraw
- Symptom: DRC LU.a in 11 places (p+ in an n-well more than 20 um from its tie) at MX/MY.
- Cause: a row's taps sat at the depth of its deepest device; RG (rhigh 0.5/20) put that row's taps 21 um from MX/MY.
- Fix: each segment's taps follow that segment's own depth (layout/ota1.tcl, proc row).
- Run: `signoff run signoff/ota1.toml`, first attempt after the redraw.

## ota1 layout: no free column in a routing channel
- Symptom: layout/ota1.tcl stopped with "no free column for vss/sa1/sa2 in K3".
- Cause: the resistors' Metal4 drops (1.4 um pitch) crossed the channel over the single-finger tails' drops of the row
  below.
- Fix: the tails MT* first in their row, under their resistors RT*; RCA/RCB moved past MYM, next to their risers.
- Run: `make build/layout/ota1.gds`.

## ota1 extracted: CM phase margin 39 deg at ff_hot
- Symptom: int1_ac cm_pm_deg on the extracted OTA 39.4 deg at ff_hot (row ota1_cm_pm, at least 50), 54.9 at ff_cold,
  63.1 at tt, against 55.2 / 74.3 / 82.2 on the schematic. With the first CMFB the layout read 43.2 at ff_hot.
- Cause, as first written: wire capacitance spread over the whole common-mode loop. Corrected (review of the second
  landing, G1): the margin followed the CMFB's rhigh resistors (RCA, RCB, RG), 0.61x typical at ff_hot (bcs, -2300
  ppm/K); with the same extracted netlist, the resistors alone at wcs gave 53.9 deg, and over the ten corners and
  crossings the margin tracked the rhigh factor. The wiring is a second, real share (the next entry). The first
  reading, for the record: at ff_hot, the schematic with groups of the
  extracted capacitors added: devices alone -0.4 deg; wires on x, y, gy -7.6; on the pairs' sources sa*/sb* -5.8; on
  the outputs and d1/d2 -6.1; on vcmfb, c1, c2 -4.2. The largest couplings: x-sa1 18.7 fF, y-sa2 19.1 fF, d2-outn
  19.4 fF, vcmfb-outn 13.6 fF, sb1-outn 13.1 fF (Miller capacitor CCB's bottom plate over the rows), gy-z2 10.4 fF.
- Tried: CG 30 x 30 um (ota2 15 x 30 um): 51.8 deg extracted at ff_hot, but cm at ss_hot over 20 samples read ocm1
  48-72 mV and ocm2 43-60 mV (limit 40): the slower common-mode loop leaves more error at the phase ends. Reverted.
  CRA/CRB 11 um or 22 um: worse than 16 um.
- Runs: `signoff sim` of int1_ac with ota1's layout key at ff_hot, ff_cold, tt; cm at ss_hot with 20 samples.
- Tried and not kept: the Miller nulling resistors RZA/RZB 5.25 -> 8 um long (rppd; about 2.1 k in ota1), so the
  Miller zero moves from about 180 to about 110 MHz and adds phase lead at the CM crossover: 44.7 deg extracted at
  ff_hot (the best figure met so far, still short of 50), but it lifts the differential crossover (f_u 219 -> 338 MHz
  at ss_cold) and takes the differential margin at ss_cold from 91.7 to 61.8 deg, 1.8 deg above its row, with int2_ac
  and the settling not rerun on it: not kept, so the design stays at the characterised 39.4 deg.
- Tried: RZ 9 um: the differential pm_deg fell to 51.9 deg at ss_cold (row ota1_pm, at least 60), 55.4 at ff_cold,
  58.3 at tt (the zero lifts the loop's crossover); 8 um read 61.9 at ss_cold. The CMFB mirror MX, MY, MYM at
  L = 0.3 um instead of 0.5 um (40 % less gate capacitance on x, y, gy) with RZ 8 um: cm_pm_deg 50.4 deg at ff_hot
  extracted, every int1_ac row met at all five corners, but cm at ss_cold read ocm1 37-71 mV over 20 samples (18 above
  the 40 mV limit; ss_hot 23.0 mV): the shorter device's higher threshold at 0 C takes x down, and a sensing device
  leaves saturation at full swing. Sample 19 with L back at 0.5 um read 12.2 mV. Reverted to 0.5 um.
  Removing the largest extracted couplings one pair at a time (x-sa1 with y-sa2, d-out with vcmfb-out, sb1-outn with
  gy-z2): about +1 deg each. A decoupling capacitor on vbn: -2.6 deg.
- Runs: `signoff sim signoff/reudsm.toml int1_ac int2_ac` at all five corners on the extracted ota1; cm at ss_hot and
  ss_cold with 20 samples; `signoff run signoff/ota1.toml` (DRC, LVS).
- Where it stands: the row is on the pending list at 39.4 deg (ff_hot) and 38.0 deg at the crossing ff_hot_1v08. Each
  attempt that reached 50 deg cost another row (ocm1 at ss_hot or ss_cold, or ota1_pm): the common-mode loop has
  four poles of similar size after the CMFB pairs (x, y, vcmfb, the first stage's output), the layout adds 2-3 deg of
  loss on each net, and the margin left on the schematic at ff_hot (55 deg) was too small to absorb it. The next step is
  a CMFB with fewer high-impedance nodes in its path (the mirror load's sensing side driving the first-stage loads
  directly) or a layout with the CMFB nets shielded from the Miller capacitors and from each other.

## mod: the extracted ota1 tripled the transistors to evaluate
- Symptom: `mod` took 13.4 minutes at tt (14-15 a corner in CI) once ota1 was simulated from its layout, against about
  10 with the schematic.
- Cause: Magic writes every finger of a drawn multi-finger device as its own instance: 333 MOS instances for the
  schematic's 31 devices, more than the rest of the modulator holds (about 350 with the kit's logic cells), and the
  kit's PSP model is evaluated once per instance.
- Fix: tools/merge_fingers.py merges fingers with the same model, nodes, w, l and junction geometry into one instance
  with m = N (54 instances; every capacitor and resistor kept), and both configurations sign off on that netlist
  (`extracted`, checked by signoff against the schematic and Magic's capacitance). `mod` at tt: 7.8 minutes, with the
  same figures (density 0.625, power 1.3306 against 1.3307 mW, sum_cm_err 12.544 against 12.545 mV). The kit scales a
  device's mismatch by 1/sqrt(m w l), so a sample keeps the spread of N independent fingers.
- Run: `signoff sim signoff/reudsm.toml mod --corner tt`, Magic's netlist against the merged one.

## mod: trapezoidal integration and a looser charge tolerance stopped most corners
- Symptom: on a 40-clock cut of `mod` at ss_cold, `method=trap` ran 30 % faster and `method=trap chgtol=1e-13` 2.1 times
  faster (22 430 Newton iterations against 47 348), but over the 256 clocks the latter stopped at tt, ss_cold, ff_cold
  and ff_hot ("timestep too small ... trouble with node vrefp"); `chgtol=1e-13` alone (gear) stopped ss_hot and ff_hot at
  3.7-3.9 us, chgtol=1e-12 and trtol=7 with chgtol=1e-13 stopped the cut itself.
- Cause: the reference node (5 ohm into 100 pF, the bench's reference buffer) takes the DAC's charge at each phase-2
  edge; with a looser truncation-error bound the step grows across those edges and Newton fails there.
- Fix: none kept; `mod` stays at trtol=10 (with ngspice's own solver since: next note). The cut also showed that any two tolerance settings give different
  decision sequences after about 8 clocks with the same count (25 of 40 in each): the loop is chaotic near x2 = 0, so
  the density, not the sequence, is the figure to compare a setting by.
- Run: copies of the deck in build/ with each option set, `signoff sim` at ss_cold (40 clocks) and at every corner
  (256 clocks).

## mod: KLU stopped about one run in ten
- Symptom: with ota1's merged netlist, 3 of 32 whole `mod` runs with KLU stopped with "timestep too small ... trouble
  with node vrefp" (or vrefn): ss_hot in the first five-corner run, ff_cold with a 0.5 ohm series resistance on the
  reference decoupling and rshunt=1e10 together, tt (u = 0.2501) with the fingers merged as ng = N in place of m = N;
  a 56-clock cut at ss_hot stopped at 2.22 us every time with the same trajectory (gmin=1e-10 and itl4=40 left it
  unchanged and failed at the same point). The old count from CI (10 of 10, Magic's unmerged netlist) had hidden it.
- Cause: Newton stopped converging at a StrongARM regeneration (clkq edge, 5.8 mV on x2, not a metastable decision)
  and the step was cut to 1.25e-21 s; on that trajectory the run had needed 112 518 iterations by 2.22 us, against
  about 63 000 for 2.54 us on others. The same deck with ngspice's own sparse solver ran through.
- Fix: the sparse solver for mod, mod_over and the model's fit decks: 10 of 10 whole runs (five corners, u = 0.2501 and
  0.2503) and the failing cut passed, 6 % slower than KLU under the same load. KLU stays in track and quant_offset,
  which have run clean. An intermittent stop in a CI bench is a failed run, so robustness comes before the 6 %.
- Run: copies of the deck in build/ with each setting, `signoff sim` at every corner with `--at u=...`.

## model: the ideal loop's worst tone bin is 56.5 dB, not 57.3-57.7 dB
- Symptom: a sweep of the ideal loop (the model with no plusargs) over tone bins 5-125 at -6 dBFS, 8192 clocks, gave a
  median of 59.0 dB and a worst of 56.52 dB at bin 85 (plan: 59.5 median, 57.3-57.7 worst).
- Cause: the plan's figures came from 8 and 21 bins; one 8192-clock record judges a bin to about +/-1 dB (0.96 dB rms
  over the sweep with no trend across the band), so a wider sweep finds a lower worst bin.
- Fix: none to the loop (its coefficients are the plan's optimum for a second-order loop at OSR 32). The four judged bins
  (14, 68, 85, 113) are the worst of each quarter of the sweep, so the row is held at the ideal loop's weakest tones;
  the ideal loop's margin there is 0.5 dB, which the design review's 56.5 dB target at the worst bin does not leave.
  The model's own record at a bin is a fresh draw once any term changes, so its figure can read above the ideal
  loop's at the same bins (design review R3 in doc/design_review.rst).
- Run: the sweep with tools/model_sndr.py's settings (Blackman window, band bins 3-128), build/hB_model/ (not kept).

## Model fits: two benches first read the wrong figure
- Symptom: fit_swing gave x2's output limit as 0.45 of full scale at tt, below the 0.65 that fit_loop's states reached;
  fit_quant took 2.5 minutes for 60 decisions.
- Cause: after 10 clocks of the downward drive x2 was still on its way down (x1 leaves its limit about 3 clocks after
  the drive turns); fit_quant ran clkgen from the clock pin, 140 transistors of logic cells, for a quantizer of 37.
- Fix: 16 clocks of downward drive, each limit the mean of the last three clocks of its drive; fit_quant clocked from
  sources with real edges, as fit_loop is.
- Run: `model` at tt and ss_cold (scratch configuration with the command bench).

## int1_noise: the split of the noise by device did not add up to the total
- Symptom: the integrated output noise of the held charge summed over devices (onoise_total_DEVICE) gave 581 uV, the
  run's onoise_total 54.4 uV (int1_noise at tt).
- Cause: ngspice 45 stores a wrong device total for OSDI devices (PSP, r3_cmc): onoise_total_DEVICE holds the
  input-referred figure of one of its generators (checked on one NMOS: the value equals inoise_total_DEVICE_idid).
  The generators' own entries (onoise_total_DEVICE_GENERATOR) are right.
- Fix: benches/noise_split.py sums each device from its generators and exits 1 unless the sum over all generators equals
  onoise_total to 0.5 % (it does to 1e-13 at tt).
- Run: `int1_noise` at tt.

## decim_flow: the first flow run took six minutes
- Symptom: the first run of flow/run.sh took 355 s; pin access took 76 s in each routing step (858 unique instance
  patterns) and detailed routing 230 s.
- Cause: the platform's routing tracks lie off the standard cells' grid, and the speed-oriented mapping gave more and
  larger cells than a 40 ns clock needs.
- Fix: flow/tracks.tcl (tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5), flow/fastroute.tcl (30 % of each
  layer held back in global routing) and ABC_AREA = 1: the flow takes 129-146 s, both routing steps 88 s.
- Run: flow/run.sh in scratch folders under build/ before and after.

## decim_flow: a clean route read as a missing report
- Symptom: flow/run.sh stopped on an empty 5_route_drc.rpt after a run with no violation.
- Cause: the flow writes the violation report (and the antenna report) empty when routing is clean.
- Fix: the script requires the report to exist, and reads the counts from the router's metrics (5_2_route.json), taking
  the report's count where it is larger.
- Run: flow/run.sh on the first clean route.

## decim_reset: Icarus reported known outputs as unknown
- Symptom: `$isunknown` on the decimator's outputs joined into one vector kept returning 1 for outputs that were 0 or 1.
- Cause: Icarus Verilog 13.0's `$isunknown` on that concatenation of port nets (a tool fault, not the design's).
- Fix: the reset test checks the reduction XOR of all output bits against 1'bx (`^{...} === 1'bx`), which is X exactly
  when a bit is X or Z.
- Run: a two-line Icarus test beside the reset bench, in a scratch folder.

## bootsw: 1.3396 V with a full-scale input, dips cut by half, still over the supply
- Symptom: with the input at full scale (0.3 V per side, `track`'s second run) bootsw_vmax read 1.3396 V at ff_cold
  (1.338 V at -6 dBFS); the pairs over 1.32 V: clkb to bot 1.340 V, nd to vdd 1.336 V, g to vdd 1.333 V, clk to bot
  1.330 V, each a node held at vss that dips below it while another terminal sits at vdd.
- Cause: three charge packets through the devices that hold those nodes: at turn-off, the gate's discharge through M5
  and C1 pulls bot 19 mV below vss through M3 (1/0.13), and bot's fall pulls nd 16 mV down through M11's overlap; at the
  p2d edge the DAC steps Cs1's bottom plate by up to 0.6 V, which pulls the off gate 13 mV down through M1's overlap
  against M9 and M10 in series; at turn-on the gate's charging current through C1 and M11 takes bot 9 mV down.
- Fix: M3 4/0.13, M9 6/0.5 with M10 1/0.13 (and M15 1/0.13 to match M10), M14 4/0.13, M5 0.7/0.13 (a gate rise of
  about 0.4 ns draws less current through C1): bot -5 mV, nd -0.3 mV, g -7.6 mV, dm -5.5 mV at ff_cold; bootsw_vmax
  1.3276 V (ff_cold), 1.3285 V (ff_hot), 1.3291 V at the crossing ss_cold_1v32 (1.358 V before), 1.15-1.21 V at tt and
  ss; track_harm 118.4-133.2 dB. Not kept: M11 12-16u (nd -23 to -37 mV through its larger overlap), M3 6u with them.
- Why the row stays open: the remaining 5-8 mV are edge feedthrough of the kind every switching CMOS node shows. A
  plain kit inverter (sg13_lv 1u/2u at 0.13 um, 5 fF load) driven through 50 ohm by the same 150 ps edge at ff, 0 C,
  1.32 V overshoots to 1.338 V and undershoots to -12.7 mV, so 1.333-1.338 V stand across its own devices; clkgen,
  dacsel and the latches do the same in every run. A limit equal to the largest supply leaves no room for that, so
  the row is on the pending list with its best figure, after four recorded attempts (this one and the three above).
- Runs: `signoff sim signoff/reudsm.toml track --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`;
  `signoff sim signoff/crossings/reudsm_x.toml track --corner ss_cold_1v32,ff_hot_1v08,ff_cold_1v08`; device sweeps on
  the ff_cold deck of that run; the inverter in a six-line ngspice deck at mos_ff, 0 C, 1.32 V.

## ota1, ota2: CM loop rebuilt on rppd; rppd alone was not enough
- Symptom: with every resistor of ota1's CM loop in rppd at its old value (RCA, RCB 18 k; RG 59 k), int1_ac's cm_pm_deg
  on the old layout's extraction (its capacitances kept, the resistors substituted) read 47.1 deg at ff_hot against 50
  (39.4 with rhigh), 54.9 at ff_cold; the schematic 64.9 at ff_hot. The layout still took 18 deg.
- Cause: rppd at ff_hot is 0.92x typical, not 1.0x; and the wiring of the CMFB nets costs 2-5 deg a net (x 2.7, y 2.4,
  gy 3.7, vcmfb 3.1, sa* 4.7, sb* 1.8, vbn 3.4 deg at ff_hot, each net's extracted capacitors removed alone); with all
  of them removed, 60.0 deg.
- Tried: RCA/RCB doubled (36 k): 55.7 deg, and with CG 1.5x 60.0 deg, but ocm1 at ss_hot read 36.8 mV mean over 20
  samples, 40.3 worst (limit 40; 16.1 with 18 k): with more drop across RCA the low side's source follows its gate to
  about 50 mV at full swing and its tail leaves saturation at 1.08 V. CG 3x with RG halved: 57.3 deg, but ocm1 63.5
  mV at ss_cold (sample 10). CRA halved or doubled: 43.4 / 37.4 deg. A decoupling capacitor on vbn, 0.34 pF: -1.8 deg.
  MX, MY 1.5x wider: +1.6 deg.
- Fix: RCA, RCB 27 k (4 x rppd 0.5/13.1 um each), CG 1.2 pF (18 x 45 um), RG 20 k (4 x rppd 0.5/9.5 um): the HF
  divider CG / (CG + C_gy) near one, so MY is a diode on y at the crossover, and the lead pair RCA-CRA lower; the PI
  corner moves from 5.5 to 6.5 MHz. On the old layout's extraction: 57.0 deg at ff_hot, 67.3 ff_cold, 71.2 ss_hot,
  72.6 tt, 81.1 ss_cold; every other int1_ac row held. ocm1 28.9 mV, ocm2 30.0 mV worst over 20 samples at the five
  corners. ota2 the same, scaled (RCA, RCB 54 k, RG 40 k, CG 0.61 pF): int2_ac cm_pm_deg 68.6 deg at ff_hot on its
  schematic (64.5 with its old values in rppd); ocm2 24.4 mV worst at ss_cold over 20 samples.
- Runs: `signoff sim signoff/reudsm.toml int1_ac int2_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the stand-in
  extraction; device sweeps on those decks at ff_hot; `signoff sim signoff/reudsm.toml cm --samples 20` at the five
  corners, and at ss_cold and ss_hot after ota2's change.

## Model fits through clkgen: fit_loop four times slower at the configuration's tolerance
- Symptom: with clkgen on its clocks (review of the second landing, G7), fit_loop took 207 s for its first 13 clocks at
  ss_cold and 852 s whole, against 55 s for the same 13 clocks with mod's tolerances.
- Cause: clkgen's 28 logic cells switch four phases a clock; at reltol 1e-4 and the default trtol ngspice took about 600
  time points a clock on their edges.
- Fix: fit_loop and fit_swing take mod's tolerances (reltol 1e-3, trtol 10), those of the transistor run the model is
  held to: fit_loop 277 s whole. The fitted terms moved by at most 3e-5 (a1 0.249611 -> 0.249582, a1d 0.249612 ->
  0.249609, g 0.006384 -> 0.006373, o1 -4.2e-6 -> -3.2e-6; rms residual 9.7e-6 -> 1.2e-5 of full scale).
- Run: fit_loop's deck as the model bench writes it, at ss_cold, both tolerances (scratch folders in /tmp).

## fit_quant: a wrong decision at mod's tolerance
- Symptom: `mod` at tt stopped in its fits: fit_quant found one rising and two falling switching points; -0.101 mV was
  decided +1 after -0.001 mV had been decided -1.
- Cause: at reltol 1e-3 the StrongARM's regeneration carries a numerical error larger than the ramp's 0.1 mV step.
- Fix: fit_quant keeps the configuration's reltol of 1e-4 (230 s at tt with clkgen); fit_loop and fit_swing, whose
  inputs are tens of millivolts, keep mod's.
- Run: `signoff sim signoff/reudsm.toml mod --corner tt`.

## fit_swing: clip levels at the OTAs' rails, above the modulator's overload
- Symptom: fit_swing gave c1 = 1.748 and c2 = 1.750 at ss_cold with the modulator's loads on both integrators (the
  quantizer on x2, the wire loads, clkgen; 1.68 and 1.75 without them); in mod_over at ss_cold x2 sat at 1.52-1.65
  and x1 peaked at 1.685 and then fell to 1.52 while the input was still +1.2.
- Cause: the drive, not the load. +/-0.9 of full scale against the opposite decision moves x1 by 0.475 and x2 by up to
  1.1 a clock, which pins both outputs to the rails; in overload the decision follows the input, x1 creeps by 0.04 a
  clock, and an integrator whose OTA has lost its virtual ground loses charge every clock (Cs1's top plate returns its
  summing-node error to VREFN), so its state sits below the rail.
- Fix: each half of fit_swing runs both states to one side and then holds them with the overload's own drive (u = +/-1.2
  with v = +/-1 for six clocks); the clip levels are the states over the last three clocks of each hold: c1 1.643,
  c2 1.684 at ss_cold on the same netlist. With ota2's rebuilt CM loop the held states wander (1.38-1.74 at ss_cold)
  and the levels read 1.47-1.52. make levels prints the overload's states beside the model's.
- Run: fit_swing at ss_cold through the model bench's functions; mod_over's deck at ss_cold to 3 us, states saved.

## mod: x2 of the driven model 1.15 % of full scale off the transistors
- Symptom: states_x2 = 1.149 % (limit 1) at ss_cold, x1 0.098 %; the difference swung with a period of about 111 clocks,
  the resonator's (2 pi / sqrt(g a2)).
- Cause: the model's one-step residuals on the transistors' own states went with the decision: +2.17e-4 v in x1 and
  +2.09e-4 v in x2, i.e. both DAC steps were 0.085 % smaller in the modulator than in fit_loop. The modulator's bias
  cell draws about 60 uA through the references' 5 ohm (0.3 mV on each, 0.1 % of VREFP - VREFN); fit_loop had a VCM
  source and ideal bias currents.
- Fix: fit_loop and fit_swing take the bias cell, fed as in the modulator, with the supply and references ramped
  together (a supply ramped under references already up stopped at 5.3 ns at ss_cold, timestep too small on vdd).
- Run: `signoff sim signoff/reudsm.toml mod --corner ss_cold`; fit_loop again with the bias cell on that run's
  netlist, the model driven by that run's input and decisions: x1 0.052 %, x2 0.485 % rms (a1d 0.249614 -> 0.249415,
  b2 0.249647 -> 0.249437); then `mod` at tt: 0.050 % and 0.459 %.

## mod: speed-ups that changed the decisions
- Symptom: three option changes to mod, with the circuit and the measures unchanged, gave other decisions at ss_cold:
  chgtol = 1e-13 (default 1e-14) ran the first 3 us in a third of the time with 21 ones in 67 clocks against 42;
  method = trap cut the whole run's iterations by 29 % but decided x2 = +0.030 of full scale (18 mV) as -1 at clock 7
  (count 159 against 160); trtol = 15 cut them by 13 % and moved x2 by up to 0.13 % of full scale before a decision
  changed at clock 56 (count 159).
- Cause: chgtol bounds the truncation error of every capacitor's charge, and 1e-13 C is more than a small node moves in
  a step; the trapezoidal rule has no damping, and the StrongARM's regeneration is the stiffest event of the clock (not
  looked into further); trtol 15 lets the states' error grow to a quarter of the model's own (0.48 % rms in x2).
- Fix: not kept: mod stays on gear, trtol 10, chgtol at its default (itl4 = 30 and maxord = 3 changed nothing).
- Run: copies of mod's deck at ss_cold (the first 3 us, and whole with the states saved) beside
  `signoff sim signoff/reudsm.toml mod --corner ss_cold`.

## ota1, ota2 layout: Metal2 and Metal4 spacing at narrow fingers and shared drops
- Symptom: the first redraw read 6 M2.b (ota1); the first ota2 138 M2.b, 3 M4.b and 2 V3.b.
- Cause: drops of two nets ending at neighbouring tracks from opposite rows in one column (via pads 0.12 um apart:
  the column check allowed 0.35 um of overlap in y, 0.67 are needed); on ota2's 1.25 um fingers the strap vias' Metal2
  pads came within 0.2 um of the gate strip's contact pads, and on ML's 0.5 um finger the generator's Metal2 stripe,
  held to its minimum area, reached the gate strip; two vss drops from the two rows of a channel landed 0.3-0.4 um
  apart on the same track (the check skipped drops of the same net).
- Fix: 0.7 um between drop ends in one column; strap vias at least 0.39 um from the diffusion's edge on the channel
  side; fingers under 0.9 um get no Metal2 stripe and their own via1; drops of one net share a column, or meet at the
  track from opposite sides and are joined there on their own layer; a substrate segment's tap may drop at either end.
- Run: `signoff run signoff/ota1.toml --only drc,lvs`, the same on signoff/ota2.toml.

## Makefile: a Magic script that stopped left the previous GDS in place
- Symptom: `make build/layout/ota2.gds` succeeded after an error in layout/ota1.tcl, and DRC judged the old drawing.
- Cause: Magic exits with 0 when its script stops on a Tcl error, and fixres.py read the GDS of the run before.
- Fix: the rule deletes the Magic GDS first and fails when none was written.
- Run: `make build/layout/ota2.gds` after the error, then `signoff run signoff/ota2.toml --only drc`.

## ota2 extracted: CM phase margin 49-50 deg at ff_hot
- Symptom: with ota2's first rppd CM loop (RC 4 x 0.5/17.5, RG 4 x 0.5/38, CG 9 x 27 um), int2_ac cm_pm_deg on the first
  extracted ota2 read 48.98 deg at ff_hot (row ota2_cm_pm, at least 50), against 65.1 on its schematic without wire
  loads (68.6 with the estimated ones it carried). ota1 from the same drawing: 62.1-62.4 against 65 on its schematic
  (the previous ota1 layout, with the new resistors: 57).
- Cause: ota2 has ota1's finger counts and lengths at half the widths, so its wiring is as long as ota1's at half the
  device capacitance. With every wire capacitor removed the extracted ota2 read 64.9 deg; the loss was spread: the
  wire capacitors of y alone cost 2.8 deg, vcmfb 2.5, x 2.2, sb2 2.0, ib 1.9, sa2 1.5, vbn 1.5, outn 1.5, outp 1.2,
  gy 1.2, vcasn 1.0, the others under 1.
- Tried: CMFB tracks and risers 1.2 um from other nets (0.7 before): 50.3 deg, kept. K3 below K2 with the tall
  resistors at the bottom (vcmfb's riser 40 % shorter, outn 114 -> 88 fF): 49.3 with the 1.2 um spacing, 49.0 with 0.7,
  46.8 with the CMFB tracks packed at 0.26 um (x, sa*, sb* each 10-15 fF more). M5R beside MB1/MB4 (ib local to K4/K5,
  vbn on a riser): 50.1. Not kept.
- Where it stands: ota2's CM loop was rescaled from ota1's in its schematic meanwhile (RC 4 x 0.5/26.2, RG 4 x 0.5/19,
  CG 9 x 45 um); drawn at those sizes the extracted ota2 reads 56.8 deg at ff_hot (69.0 on its schematic), 66.5-80.7 at
  the other corners.
- Runs: `signoff sim signoff/reudsm.toml int2_ac --corner ff_hot` with ota2's layout key after each redraw; the ff_hot
  deck rerun by ngspice with the wire capacitors of one net at a time removed from the extracted ota2; int2_ac at the
  five corners on the final drawing.

## ota2_miller_cap: a layout patch alone stopped the extraction
- Symptom: with the fault moved to ota2's size table in layout/ota1.tcl, `make build/extracted/ota2_merged.spice`
  stopped: signoff extract refused the layout (CCA and CCB area 24.5 against 264.5 um^2) and wrote no netlist, so no row
  could run.
- Cause: the extraction used by both configurations matches the layout against the schematic first.
- Fix: the patch sizes CCA and CCB 3.5 x 7 um in the schematic and in the size table alike; its [[fault]] in
  signoff/ota2.toml redraws and re-extracts ota2, and row ota2_pm_extracted fails (10.5-18.1 deg at the five corners).
- Run: the patch applied to a copy of the tree, `make netlists build/extracted/ota2_merged.spice`, then
  `signoff sim signoff/ota2.toml int2_ac --corner ff_hot` (11.7 deg, first sizes); `signoff run signoff/ota2.toml`
  (faults).

## ota2 extracted: output common mode 43.5 mV from 0.6 V at ss_cold
- Symptom: cm with 20 samples on both extracted OTAs: ocm2 worst 43.5 mV at ss_cold (row ocm2, at most 40; samples 11
  and 7 above it), 12.9-21.2 mV at the other corners; on ota2's schematic 24.2 mV at ss_cold. ocm1 24.0 mV worst.
- Cause: the first read, 29 ns after reset is released: the extracted ota2's output common mode overshoots to 658 mV
  during power-up and reset (618 mV on the schematic) and is still at 632 mV there (607 mV), nominal 32.4 mV against
  9.0. The later reads agree within 2 mV. The wire capacitance on x and gy, either side of RG, slows the recovery: with
  all of ota2's wire capacitors removed the nominal run reads 10.9 mV, without those of x alone 18.4, of gy alone
  21.0, of vcasn alone 24.7, of any other net 29-37 mV.
- Fix: ota2's RG cut from 40 to 30 k (4 x rppd 0.5/14.25 um; tau 24 -> 18 ns), so its CM loop recovers faster from
  power-up and reset: ocm2 14.4 and 20.0 mV on the two worst samples (43.5 and 40.2 before), 34.9 mV worst over 20 samples at ss_cold in the CI run.
  It costs CM margin: 51.8 deg at ff_hot (56.8 before); the next entry.
- Runs: `signoff sim signoff/reudsm.toml cm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20`; cm at ss_cold
  with `--samples 0`, extracted and `--schematic`; that deck rerun by ngspice with the common mode printed every 4 ns
  and with the wire capacitors of one net at a time removed.

## ota2 drawn: CM margin at the crossing ff_hot_1v08
- Symptom: int2_ac cm_pm_deg 49.92 deg on the extracted ota2 at the crossing ff_hot_1v08 (fast, 110 C, 1.08 V) against
  50; 51.8 deg at ff_hot, the lowest of the five corners.
- Cause: ota2's RG was cut from 40 to 30 k (tau 18 ns) so that its CM loop recovers from power-up and reset at ss_cold
  (ocm2 43.5 mV at tau 24 ns, drawn); the lower PI corner's phase at the crossover is what the crossing loses.
- Not mended in the release landing; mended after it by RCA and RCB (the next note).
- Run: `signoff sim signoff/crossings/reudsm_x.toml int1_ac int2_ac --corner ss_cold_1v32,ff_hot_1v08,ff_cold_1v08,ss_cold_pbcs,ff_hot_pwcs`.

## ota2 extracted: CM margin at the crossing ff_hot_1v08, mended by RCA and RCB
- Symptom: int2_ac cm_pm_deg 49.92 deg on the extracted ota2 at the crossing ff_hot_1v08 (ff, 1.08 V, 110 C, bcs),
  against at least 50 (row ota2_cm_pm; design review, H3); 51.76 at ff_hot.
- Cause: the CM loop's phase peaks near its crossover (about 30 MHz), between the PI zero of RG with CG below it and the
  poles at y, vcmfb and the outputs above. RG's cut to 30 k for ocm2's recovery from reset at ss_cold moved that zero up
  and left the peak at 50 deg at ff, 1.08 V, 110 C. A larger CG at the same tau gains little (0.73 pF with 25 k: 50.29
  deg; 0.91 pF with 20 k: 49.89); a longer tau gains but slows the recovery (CG 9.9 x 45 um: 52.06 deg with ocm2 32.2 mV
  worst of 20 at ss_cold; 10.8 x 45 um: 54.00 deg with a nominal first read of 29.7 mV, 5.1 before); CRA 8 x 14 or
  8 x 18 um: 49.29 or 49.88 deg.
- Fix: RCA and RCB raised from 54 to 62 k (4 x rppd 0.5/30 um): the RCA-CRA lead pair widens with 1 + gm RCA/2 and the
  CMFB's gain below the crossover falls, which damps the ring after reset. cm_pm_deg 51.97 deg at ff_hot_1v08 and 53.64
  at ff_hot; every corner and crossing rises 1.0-2.1 deg; pm_deg holds at 81.2-98.7. ocm2 worst of 20 samples: 14.7
  (tt), 27.8 (ss_cold; 34.9 before), 22.4 (ss_hot), 13.2 (ff_cold), 16.2 (ff_hot) mV on the cm deck of the release
  landing. The drawn area is unchanged (12 781 um^2). Tried and not kept: RC 32 um (66 k), 52.86 deg but ocm2 34.8 mV at
  ss_cold; RC 34 um, 53.63 deg with a nominal 16.7 mV; CG 9.45-9.9 x 45 um with RC 30 um, 53.1-54.2 deg with nominal
  17.0-23.9 mV.
- Runs: `signoff sim signoff/reudsm.toml int2_ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and `signoff sim
  signoff/crossings/reudsm_x.toml int2_ac --corner ss_cold_1v32,ff_hot_1v08,ff_cold_1v08,ss_cold_pbcs,ff_hot_pwcs`,
  extracted, before and after; `signoff sim signoff/reudsm.toml cm --corner C --samples 20` at the five corners;
  `signoff run signoff/ota2.toml` (SIGNOFF PASS, the Miller-capacitor fault caught at 10.4-18.0 deg).

## mod: x2 of the model against the transistors at the slow corners
- Symptom: the project's row states_x2 (rms of the driven model's x2 against the transistors' over the 256 clocks of
  `mod`, at most 1 % of full scale) read 1.061 % at ss_cold and 1.084 % at ss_hot in the CI run with ota2 drawn, its
  largest clock 1.93 %; 0.36-0.44 % at tt, ff_cold and ff_hot. With ota2 from its schematic the same bench read
  0.43 % at ss_cold (x1 0.05 %), after the bias cell was put into the fits ("mod: x2 of the driven model 1.15 % of
  full scale off the transistors": 1.149 % before).
- Cause: in the comparison, not the circuit (design review, H1), in two parts. (1) fit_loop's least squares started
  at clock 3, where at the slow corners the bench's own start-up is still in the record: its first x2 step is 7.5 %
  short at ss_cold (the modulator's is whole); that one clock left a residual of -0.0066 of full scale and pulled p2 to
  1.0040, a growing pole, a2 to 0.4972 and r2 to +0.021. That was the x2 fit's large residual (8.8e-4 against 4e-6 from
  clock 9 on). (2) The driven model started from zero states, while the transistors' x1 after reset is 0.0004-0.0015 of
  full scale; with the decisions imposed the resonator is undamped and turns an initial x1 difference d into an x2
  oscillation of about d sqrt(a2/g) = 8.8 d, the 111-clock swing of the symptom.
- Fix: every fit starts after its bench's start-up (fit_loop from clock 9, its record cut to 41 clocks), each loop fit
  prints its rms residual (project rows fit1_residual and fit2_residual, at most 1e-4 of full scale), and the driven
  model starts from the transistors' states at the first counted clock (+x1_0, +x2_0 of the model). On the CI run's own
  ss_cold records: x2 1.061 -> 0.380 % with the fit from clock 9 alone, 0.061 % with both; x1 0.112 -> 0.006 %.
- Runs: the CI run of 075ec41 (`mod` at the five corners); `signoff sim signoff/reudsm.toml mod --corner ss_cold` of
  that tree, its records refitted and the model driven again offline; then `mod` of the mended bench (figures in the
  datasheet, "Agreement with the transistors").

## mod: a printed figure split by a note from ngspice's stderr
- Symptom: `mod` at ss_hot stopped with "int2_noise failed at ss_hot: rc 0, no temp_c"; the run itself had ended
  well, and its log held `temp_c = 1.1000000000e+02Note: Starting dynamic gmin stepping` on one line.
- Cause: the model bench sent ngspice's stdout and stderr into one file; the operating point's gmin-stepping notes go to
  stderr, unbuffered, while the printed figures sit in stdout's buffer, so a note can land inside a printed line. Where
  it lands depends on where the buffer fills, so any run with a note on stderr could meet it; this was the first.
- Fix: tools/model_bench.py writes stderr to a file of its own (LOG.err) and reads both for errors, figures from stdout
  alone.
- Run: `signoff sim signoff/reudsm.toml mod --corner ss_hot,ff_cold`; the same int2_noise deck again with the two
  streams apart (the notes all in stderr).

## mod: timestep too small at ff_hot with vntol 1e-5
- Symptom: in the first CI rehearsal after ota2's RCA and RCB went to 62 k, `mod` stopped at ff_hot: "Timestep too
  small; time = 9.41341e-07, timestep = 1.25e-21: trouble with node vrefp", 16 clocks after release; the other four
  corners ran.
- Cause: a numerical trap of the transient at that point of the trajectory, not the circuit: the same deck cut at
  1100 ns runs through with any of four tighter settings (largest step 0.5 ns, trtol 7, abstol 1e-11, vntol 1e-6) and
  with a looser one (abstol 1e-9); itl4 = 50 and gmin = 1e-11 stop at the same instant. Which device's step the
  solver could not pass was not traced further.
- Fix: mod and mod_over at ngspice's default vntol, 1e-6 (reltol 1e-3, abstol 1e-10, trtol 10 kept). Not kept:
  abstol 1e-9 (ran all five corners but moved the states by up to 1.1e-3 of full scale at tt against the tighter run,
  and changed 72 of 256 decisions at ss_cold with the same count).
- Runs: the CI rehearsal of commit c766d78 (`mod` at ff_hot); its ff_hot deck cut at 1100 ns with each setting; whole
  runs of mod at the five corners with vntol 1e-6, then `mod` in CI.

## cm: common mode read while the OTAs were still starting up
- Symptom: with the references, bias currents and input ramped with the supply (a defined start; design review, H6),
  ocm1 53-68 mV and ocm2 79-383 mV at ss_cold, ocm1 50-61 and ocm2 46-72 mV at ss_hot (limit 40), all 40 samples, all
  at the first read, 29 ns after reset.
- Cause: after a 10 ns supply ramp both OTAs' output common mode rings (ota2's from 66 to 861 mV at ss_cold) and comes
  within 5 mV of its final value only about 170 ns after the ramp. The bench released reset 60 ns after the ramp; its
  earlier start (references up over a dead supply, the operating point from ngspice's transient fallback) hid this.
- Fix: reset held to 190 ns, the clocks, input and reads moved with it (the modulator's own reset also ends about 190
  ns after its ramp); int1_step likewise released at 190 ns. cm at reltol 1e-3 (no figure of 100 samples moves by more
  than 0.41 mV against 1e-4): 10.5 CPU-s a sample (median) against 21.9. ocm2's worst is now 32.64 mV at ss_cold
  (27.75 from the old start), ocm1's 26.46 mV.
- Run: `signoff sim signoff/reudsm.toml cm --corner ss_cold,ss_hot --samples 20` on commit c766d78, the deck with the
  ramp and the 70 ns release; then all five corners with the 190 ns release.

## mod: looser tolerances shift the states at ff_hot
- Symptom: to cut the transistor run's CPU (design review, H2), whole 256-clock runs of mod's deck with looser settings:
  reltol 3e-3 with trtol 20 stopped at ss_cold (5.42 us) and ff_hot (2.80 us), trtol 20 alone stopped at ff_hot and trtol
  30 at ss_cold, each "timestep too small ... trouble with node vrefp". reltol 2e-3 with trtol 20 ran at all five corners
  with 42-52 % fewer Newton iterations and the same densities, but the modulator's clock-by-clock update moved: a linear
  update fitted to the run at mod's tolerances (reltol 1e-3, trtol 10) and driven by each run's own decisions from its
  own first states tracks that run to 0.026 % of full scale rms in x2 at ff_hot, the run at reltol 2e-3 with trtol 20
  to 0.64 %, reltol 2e-3 alone to 0.36 %, reltol 1.5e-3 with trtol 15 to 0.74 % (0.045, 0.110, 0.065 and 0.147 % at
  ss_cold); the residual of each run's own linear fit rose from 2.9e-6 to 1.6e-4 of full scale at ff_hot.
- Cause: the states carry the integrators' charge clock after clock; a looser Newton or truncation bound leaves an error
  of 1e-4 of full scale in each update at the fast hot corner, where the edges are sharpest, and the resonator carries
  it on. That is a third to two thirds of states_x2's 1 % limit, which holds the model, not the solver.
- Fix: none kept; mod, mod_over and the fits keep reltol 1e-3 and trtol 10 (fit_loop at reltol 2e-3 with trtol 20 also
  moved g by 0.09 %). The CPU was cut elsewhere: fit_swing out of mod (mod_over alone needs the swing), fit_quant's
  coarse run only when the fine one misses, cm at trtol 20, and the largest step of int1_step (0.02 -> 0.1 ns), track
  (0.1 -> 0.5 ns) and quant (0.1 -> 0.5 ns), each with its figures unchanged (datasheet, Benches).
- Runs: mod's deck as `signoff sim signoff/reudsm.toml mod_deck --corner tt` wrote it, set to each corner and setting
  (scratch folders in /tmp, ngspice `rusage all`); `signoff sim signoff/reudsm.toml mod --corner ss_cold` for the
  reference at ss_cold; the first 20 clocks against reltol 1e-4 at tt.

## integ1: a1d below a1 (gain error of the monitor mode)
- Symptom: the fits read a1/a1d = 1.0016 at tt and 1.0026 at ff_hot (review of the monitor-mode plan, A4); with Cg
  open the monitor mode's DC gain is a1/a1d, so its gain error would be 0.16-0.26 % against 0.1 %.
- Cause: two parts, found with fit_loop at tt and ff_hot (extracted OTAs). (1) Cs1's phase-2 top-plate switch (8/0.13)
  opens with about 5 fC in its channel, and the share that reaches the summing node follows the impedance behind Cs1:
  the DAC's PMOS switch to VREFP on one side, its NMOS switch to VREFN on the other, swapped with the decision, so the
  summing node takes a charge in step with v: +0.064 % at tt and +0.149 % at ff_hot with ideal references. (2) The VCM
  divider in the bias cell draws 60 uA from VREFP into VREFN; through the bench's 5 ohm a reference that lowers the
  DAC's 0.6 V by 0.6 mV, 0.1 %, which the input does not see.
- Fix: (1) the switch is 3/0.13: +0.025 % left at ff_hot with ideal references (2/0.13: +0.007 / +0.012 %, but
  integ1's settling at ss_cold 12.37 ns against 11.11 at 3/0.13 and 10.26 at 8/0.13). (2) Not mended: the divider four
  times longer (15 uA) cut the whole error to 0.040 % at ff_hot, but at tt the loop stayed near zero for the first
  clocks after reset and the fit failed (residual 6.7e-2); with the divider ten times longer the same at tt; twice as
  long (30 uA) gave +0.069 % at tt and +0.100 % at ff_cold (with the 3/0.13 switch), but at ss_cold x1 read 0 at every
  clock of fit_loop's 41 while x2 moved: integ1 did not start with VCM rising behind 5 kOhm and 6 pF (not traced
  further; a start-up hazard of the slower VCM, so the divider stays at 10 k). The
  monitor mode's gain error is 0.068-0.091 % at tt and the slow corners and 0.113 / 0.126 % at ff_hot / ff_cold
  (pending list).
- Run: fit_loop's deck as the model bench wrote it (`signoff sim signoff/reudsm.toml model` at tt and ff_hot), copied
  with the references through 1 mOhm, the switch at 2/0.13 and 3/0.13, and the divider's rppd units with b = 1, 3 and
  9; `signoff sim signoff/reudsm.toml model` at the five corners with b = 1 in the bias cell;
  `signoff sim signoff/reudsm.toml int1_ac int1_step --corner ss_cold,ss_hot,ff_hot` at each width; tools/mon_dc.py
  on the fits of `signoff sim signoff/reudsm.toml model` at the five corners.

## fit_quant: a fine level at exactly 0 mV read a negative hysteresis
- Symptom: with the fine ramp run first around 0 mV in 0.1 mV steps (-0.4 .. +0.4), the fits read hyst = -1.67e-4 of
  full scale (-0.1 mV) at tt and ff_hot, where the coarse-then-fine order (levels at odd multiples of 0.05 mV) had read
  2e-12 to 3e-11; ff_hot's SNDR moved from 56.1 to 58.6 dB with it.
- Cause: a grid artefact, not the comparator: at a level of exactly 0 mV the balanced StrongARM decides by its last
  decision (the schematic comparator has no offset), so the rising point reads -0.05 mV and the falling +0.05 mV.
- Fix: the fine window holds no level at 0 mV (+/-0.05 .. +/-0.35 mV); hyst and cmp_off read 1e-13 to 3e-11 again at
  every corner; the coarse run stays as the fallback when a point lies outside the window.
- Run: `signoff sim signoff/reudsm.toml model --corner ff_hot,tt`, then again at ff_hot, tt and ss_cold after the fix.

## ota2: output common mode leaves 0.6 V with a DC input held near full scale
- Symptom: with the input held at +0.9 of full scale from reset (cm_dc: 40 clocks, then -0.9 for 40, 5 mismatch
  samples a corner, ota1 and ota2 extracted), ocm2 read 21.7-144.4 mV, 23 of 25 samples over 40 mV (93.5-123.5 mV at
  tt, 144.4 mV at ss_cold), and ocm1 44.8 mV at ss_cold (sample 5); without mismatch at tt ocm2 read 109.6 mV. `cm`,
  which swings each level for one clock, read 32.6 mV at most.
- Cause: with a2 = 1/2 and b2 = 1/4 the loop asks x2 for up to 1.19 V differential after reset at +0.9 (0.75 V in
  the steady state). ota2's outputs rise no higher than about 0.97-0.99 V, so past about 0.78 V differential the low
  side carries the rest and the common mode falls (x2's sides 0.02-1.04 V at tt). With x2 clipped the loop leaves the
  ideal loop's path and x1 swings further, which is ocm1's miss at ss_cold.
- Fix: x2 scaled by 1/3 with cleaner resets (the next note): cm_dc reads ocm1 at most 32.4 mV and ocm2 at most 22.5 mV
  over the five corners, 5 samples each.
- Run: `signoff sim signoff/reudsm.toml cm_dc` at the five corners, 5 samples, on the circuit of commit 4b12601 and
  on each trial below.

## integ2 scaled by 1/2: met without mismatch, not with it
- Symptom: Cs2 and Cd2 halved and Cg doubled (a2 = 1/4, b2 = 1/8, g = 0.0128) read ocm2 8.0 mV and ocm1 11.2 mV at tt
  without mismatch, but up to 127.3 and 109.2 mV under mismatch (sample 4 at ss_cold; 111.7 and 84.6 mV at tt), and
  ocm2 108.7 mV in sample 5 at ss_cold.
- Cause: the reset leaves each OTA's offset on its state, amplified open loop against the transmission gate that
  shorts the OTA's outputs: x2 -116 mV (-0.19 of full scale) in sample 4 at tt with integ2's 6/1 gate, x1 +88 mV
  (+0.15) in sample 5 at ss_cold with integ1's 12/1. At +0.9 the ideal loop from zero states holds x2 just below zero
  after its second clock (-0.013 of full scale at the plan's scale); from such a start the loop takes a third -1 decision in a row, x1 reaches 1.38 of full scale and x2
  passes ota2's swing even at half scale. The ideal loop with starts within +/-0.05 of full scale and comparator offsets
  within +/-30 mV keeps x1 within 0.96 and x2 within 0.75 of full scale at one third scale (1.11 at one half).
- Fix: x2 scaled by 1/3 (Ci2 0.75 pF, Cs2 0.125 pF, Cd2 62.5 fF, Cg 38.4 fF) and the gates across the outputs 48/1
  (integ1) and 24/1 (integ2): the residues read at most 43.7 mV on x1 and 68.0 mV on x2 (ss_cold), and every sample
  holds. At half scale with the 24/1 gate alone, sample 4 held (ocm2 4.1 mV at tt) and sample 5 at ss_cold did not
  (118.8 mV; its x1 residue 88 mV).
- Run: `signoff sim signoff/reudsm.toml cm_dc` at the five corners, 5 samples, on scratch copies of the tree, the
  residues printed by a scratch copy of the deck; the failing samples rerun with their states written; the loop
  equations from perturbed starts (a scratch script).

## cm_dc: released in phase 2, the bench started off the loop's path
- Symptom: at +0.9 without mismatch x1 read -0.25 of full scale at the first clock and 1.16 at the fourth, where the
  ideal loop reads -0.025 and 0.93.
- Cause: cm's reset timing (release at 190 ns, in phase 2 of clock 0) lets the first transfer run without an input
  sample; in the modulator clkgen releases the integrators at the end of the first p1 after release.
- Fix: the deck releases reset at the end of p1 of clock 1; the states then follow the ideal loop to about 0.002 of
  full scale over the first clocks.
- Run: cm_dc's deck at tt, nominal, with the states written.

## cm_dc: timestep too small at a p1 edge
- Symptom: one or two runs in 25 stopped at a p1 edge ("timestep too small", node vdd or vrefp) at ff_cold or ff_hot:
  with cm's tolerances (reltol 1e-3, trtol 20) whether the supply came through 0.5 ohm, through 0.5 ohm with 100 pF,
  or straight from its source; at reltol 2e-3 and trtol 10 (two runs in the first CI run of the fix); with
  trapezoidal integration (one in 25); with abstol 1e-10 (one of three stopped decks). The figures of every run that
  went through agreed between settings to 0.3 mV. Early checks read only stdout and missed the message, which
  ngspice writes to stderr: a run counts here only with both read.
- Cause: not traced to a device; every stop lies within 1 ns after a p1 edge, where the StrongARM's clock and the
  top-plate switches move together, and a node without capacitance is the usual cause of such a stop.
- Fix: cshunt = 1e-17 (0.01 fF from every node to ground) at reltol 2e-3 and trtol 10: 75 runs (seeds 1, 2 and 3,
  five corners, five samples each) with none stopped; the figures at ss_cold match reltol 1e-3 and trtol 20 to 0.01 mV.
  With the shunt, KLU or trtol 20 each still stopped one run in 25.
- Run: the stopped samples' decks rerun by ngspice at each setting with stdout and stderr in one log; `signoff sim
  signoff/reudsm.toml cm_dc` (25 runs) at each candidate setting, and with `--seed 2` and `--seed 3`.

## clkgen: reset drivers slow with the wider reset gates
- Symptom: with the output reset gates at 48/1 and 24/1, rstob reached 90 % of the supply 0.07 ns after p2 rose at
  ss_cold (0.84 ns before it with the old gates): the PMOS reset gates were still closing as the first charge moved.
- Cause: inv_4 and buf_4 were sized for about 90 fF of reset gates; the gates are now about 285 fF a polarity (a 48/1
  NMOS takes 190 fF from 0 to 1.2 V with its channel at 0.6 V).
- Fix: inv_8 and buf_8: rsto below 10 % 0.43-1.14 ns and rstob above 90 % 0.48-0.62 ns before p2 rises at tt,
  ss_cold, ss_hot and ff_cold; `quant` loads rsto and rstob with 300 fF each.
- Run: a scratch deck of clkgen driving integ1, integ2, the quantizer and dacsel, ramped and reset as fit_loop, at
  those corners, with each driver size.

## mod: the loop fit could not resolve the input's cubic term
- Symptom: in the first CI run of the rescaled loop, mon_dc_linearity read 38.5 uV at ss_hot against 30 (24.9 before),
  with the fitted h3 at -4.4e-4. Refitted on fit_loop records made with other input sequences at ss_hot, h3 read
  -4.4e-4, -1.5e-4 (levels within +/-0.75), -2.1e-4 (80 clocks) and +4.3e-4 (another seed): the sign of the term
  followed the sequence. h3 alone sets the deviation from the best line (38.5 uV with it, 12.5 without); `track`
  reads the sampled input's harmonics 121-130 dB down, h3 about 1e-5.
- Cause: in fit_loop the input's u^3 moves x1 by a1 h3 u^3, at most 2e-5 of full scale, against a residual of 6e-6 a
  clock over 32 clocks that is not white (it did not shrink with added regressors: the previous step, d1^2, u v, x1
  d1): the least squares put noise into h3, and into the monitor mode's linearity figure with it.
- Fix: h2 and h3 come from their own deck, benches/fit_input.sp: integ1's network without its OTA (as `track`), 26
  DC levels over +/-0.9 of full scale in a fixed shuffled order, each after either DAC level, the charge on Cs1 read
  with the top plate open; a cubic through them gives h2, h3 (1e-7 to 1e-5 at the five corners, residual 2-6e-6).
  fit_loop then fits a1 on the sampled input u + h2 u^2 + h3 u^3. 13 CPU-seconds a corner.
- Run: `signoff sim signoff/reudsm.toml loopfit --corner ss_hot` on tree copies with fit_loop's input sequence changed;
  the fits redone on their records with added regressors (a scratch script); tools/mon_dc.py on the CI run's ss_hot
  parameters with h3 and with the x2 cubic terms set to 0; `signoff sim signoff/reudsm.toml loopfit` at the five
  corners with fit_input.

## mod: integrator 2's cubic terms unresolved at one third scale
- Symptom: after the rescaling, the fits read s2 -0.045 to +0.032 and r2 -0.0084 to +0.014 with the sign changing from
  corner to corner, and p2 1.0001 at tt (a pole outside the unit circle). In `make words` on those fits the model at
  ss_hot read a word noise of 1364 uV at +0.9 of full scale (ideal loop 510) and a deviation from the best line of
  6.7 mV over +/-0.9 (ideal loop 2.6 mV): r2 = -0.0077 adds 0.0077 x2^3 a clock, positive feedback once x2 leaves the
  fit's range.
- Cause: x2 spans only +/-0.11 of full scale in fit_loop at one third of the plan's scale, so x2^3 and d2^3 reach
  1e-3 and 5e-3 and their coefficients are noise: refitted without them the residual changed by under 6 % at every
  corner (tt 2.09e-5 -> 2.22e-5, ss_cold unchanged) and p2 read 0.99982-0.99997.
- Fix: s2 and r2 are no longer fitted (0): x2 moves within +/-0.07 V differential in fit_loop and `mod`, where no
  cubic term of ota2 shows above the residual.
- Run: the CI run of dd348dd's fit_loop records refitted without the two columns (a scratch script); `make words` on
  that run's parameter files.
