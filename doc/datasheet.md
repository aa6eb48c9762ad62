# reudsm datasheet

Second-order, 1-bit switched-capacitor delta-sigma modulator on IHP SG13G2, sg13_lv devices only.
The figures by corner are from the CI run of commit 61b5595 (`bash .ci/run` on a fresh clone with an empty HOME,
2026-12-25, 8 cores: `make test` 1762 s of wall time, 160.4 CPU-minutes): `signoff run` of signoff/reudsm.toml and
signoff/ota1.toml. ota1 is drawn (layout/ota1.tcl), so every bench that holds it simulates its extracted netlist
(capacitance only; Magic's netlist with its parallel fingers merged into m = N instances, the same devices); the other
blocks are schematics (leaf cells netlisted from xschem, levels above as SPICE) with junction areas and estimated wire
loads. Figures marked model come from the SystemVerilog model with its parameters fitted in that run at the same
corner. Each table says which. The crossings, mismatch and input-level tables are from `make corners`, `make mc` and
`make levels` on commit 83c91f1, whose circuit and layout are those of the CI run; its ota1 netlist was Magic's with
every finger an instance (the same devices, so the nominal figures agree to the digits shown, as the by-corner table
shows; a mismatch sample draws differently, since a merged device takes one draw scaled by 1/sqrt(m)).

## Operating conditions and pins

| item | value |
|---|---|
| supply | 1.2 V (1.08-1.32 V), 0-110 C; corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 110 C), ff_cold (1.32 V, 0 C), ff_hot (1.32 V, 110 C); slow corners with the kit's worst-case resistors and capacitors, fast ones with best-case |
| clock `clk` | 25 MHz, 50 % duty; high = phase 1 |
| input `vinp`, `vinn` | differential, 0.6 V common mode, full scale +/-0.6 V differential; sampled through bootstrapped switches onto 0.5 pF per side |
| references `vrefp`, `vrefn` | 0.9 V and 0.3 V from the bench; each feeds the DAC and a 10 kOhm VCM divider (60 uA) |
| bias `iref` | 10 uA pushed in by the bench |
| reset `rst` | high resets; release it in phase 2; the integrators leave reset at the end of the first p1 after release, the first decision is +1 |
| output `dout` | v[n] (1 = +1), valid from just after p1 rises to the next p1; drives a decimator input |
| ports of the top | `modulator vdd vss clk rst vinp vinn vrefp vrefn iref dout` (netlists/modulator.spice) |

## Loop

x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n];  x2[n+1] = x2[n] + a2 x1[n] - b2 v[n];  v[n] = sign(x2[n]).
a1 = Cs1/Ci1 = 0.5 pF / 2 pF, a2 = Cs2/Ci2 = 0.25 pF / 0.5 pF, b2 = Cd2/Ci2 = 0.125 pF / 0.5 pF, g = Cg/Ci1 = 12.8 fF / 2 pF.
The capacitors simulate at 1999.5, 499.7, 12.81, 499.7, 250.1 and 125.1 fF at typical (Ci1, Cs1, Cg, Ci2, Cs2, Cd2), and the
first clocks after reset reproduce the loop equations to about 1 mV (x1 = -0.1117 V and x2 = -0.1490 V after the first
clock at ss_cold, against -0.1125 V and -0.1500 V).

## Figures by corner

Printed by doc/tables.py (`make tables`) from the values of that run; a row with mismatch samples shows its worst
sample; a dash is a corner where the row is not judged. "ota1 extracted, the rest schematic": the bench held ota1 from
its extracted layout (capacitance only) and every other block from its schematic; "model, fitted on ...": the model's
figure with the parameters fitted from those netlists at that corner; the decimator's rows come from its RTL (Icarus)
and its routed block (OpenROAD). The two failing rows are on the pending list (ota1_cm_pm at ff_hot, bootsw_vmax at
ff_cold and ff_hot).

Configuration reudsm (build/signoff/reudsm/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | int1_ac.gain_db | >= 60 dB | ota1 extracted, the rest schematic | 69.71 | 67.33 | 65.37 | 71.26 | 67.51 |
| ota1_ugf | int1_ac.ugf_mhz | >= 80 MHz | ota1 extracted, the rest schematic | - | 218.6 | 140.6 | - | - |
| ota1_ugf_stretch (stretch) | int1_ac.ugf_mhz | >= 110 MHz | ota1 extracted, the rest schematic | - | 218.6 | 140.6 | - | - |
| int1_settle | int1_step.settle_ns | <= 18 ns | ota1 extracted, the rest schematic | 8.938 | 10.73 | 11 | 7.148 | 6.568 |
| ota1_pm | int1_ac.pm_deg | >= 60 deg | ota1 extracted, the rest schematic | 85.31 | 91.74 | 87.72 | 80.3 | 76.58 |
| ota1_cm_pm | int1_ac.cm_pm_deg | >= 50 deg | ota1 extracted, the rest schematic | 63.06 | 73.92 | 62.89 | 54.92 | 39.37 |
| ota2_pm | int2_ac.pm_deg | >= 60 deg | ota1 extracted, the rest schematic | 98 | 107.2 | 99.79 | 94.17 | 89.64 |
| ota2_cm_pm | int2_ac.cm_pm_deg | >= 50 deg | ota1 extracted, the rest schematic | 81.64 | 93.31 | 78.25 | 73.52 | 54.67 |
| quant_resolve | quant.resolve_ns | <= 3 ns | schematic | 0.6493 | 1.223 | 1.068 | 0.4336 | 0.464 |
| ocm1 | cm.ocm1_err_mv | <= 40 mV | ota1 extracted, the rest schematic | 13.13 (20 samples, worst) | 20.33 (20 samples, worst) | 20.98 (20 samples, worst) | 12.49 (20 samples, worst) | 15.26 (20 samples, worst) |
| ocm2 | cm.ocm2_err_mv | <= 40 mV | ota1 extracted, the rest schematic | 15.4 (20 samples, worst) | 22.23 (20 samples, worst) | 25.76 (20 samples, worst) | 13.7 (20 samples, worst) | 18.36 (20 samples, worst) |
| density_typ | mod.density | >= 0.615 <= 0.635  | ota1 extracted, the rest schematic | 0.625 | - | - | - | - |
| density | mod.density | >= 0.615 <= 0.635  | ota1 extracted, the rest schematic | 0.625 | 0.6211 | 0.625 | 0.625 | 0.625 |
| power | mod.power_mw | <= 3.2 mW | ota1 extracted, the rest schematic | 1.331 | - | - | - | - |
| sndr | model.sndr_db | >= 56 dB | model, fitted on ota1 extracted, the rest schematic | - | 58.86 | 57.58 | - | - |
| sndr_stretch (stretch) | model.sndr_db | >= 62 dB | model, fitted on ota1 extracted, the rest schematic | - | 58.86 | 57.58 | - | - |
| agree | agree.agree_pct_fs | <= 2 % | model against transistors (ota1 extracted, the rest schematic) | 0 | 0 | 0.7812 | 0 | 0 |
| decim_bench | decim.failures | <= 0  | RTL (Icarus) | 0 | - | - | - | - |
| decim_reset | decim_reset.x_outputs | <= 0  | RTL (Icarus) | 0 | - | - | - | - |
| decim_route | decim_flow.route_violations | <= 0  | routed block (OpenROAD) | 0 | - | - | - | - |
| decim_setup_slow | decim_flow.setup_slack_slow_ns | >= 0 ns | routed block (OpenROAD) | 24.88 | - | - | - | - |
| decim_hold_slow | decim_flow.hold_slack_slow_ns | >= 0 ns | routed block (OpenROAD) | 0.442 | - | - | - | - |
| decim_setup_fast | decim_flow.setup_slack_fast_ns | >= 0 ns | routed block (OpenROAD) | 27.75 | - | - | - | - |
| decim_hold_fast | decim_flow.hold_slack_fast_ns | >= 0 ns | routed block (OpenROAD) | 0.058 | - | - | - | - |
| track_harm | track.harm_db | >= 70 dB | schematic | - | 119.5 | - | - | 137 |
| bootsw_vmax | track.bootsw_vmax_v | <= 1.32 V | schematic | 1.23 | 1.154 | 1.125 | 1.338 | 1.331 |
| clk_nonoverlap | quant.nonov_ns | >= 0.5 ns | schematic | 0.777 | 1.156 | 1.231 | 0.5389 | 0.6222 |
| clk_p2_window | quant.p2w_ns | >= 18 ns | schematic | 18.79 | 18.24 | 18.09 | 19.15 | 19 |
| quant_tie | quant.tie_ok | >= 1  | schematic | 1 | 1 | 1 | 1 | 1 |
| clkq_held | quant.held_ok | >= 1  | schematic | 1 | 1 | 1 | 1 | 1 |
| sum_cm | mod.sum_cm_err_mv | <= 50 mV | ota1 extracted, the rest schematic | 12.54 | 9.737 | 10.99 | 16.7 | 17.17 |
| sum2_cm_mismatch | cm.sum2_cm_mv | <= 50 mV | ota1 extracted, the rest schematic | 13.38 (20 samples, worst) | 14.75 (20 samples, worst) | 15.99 (20 samples, worst) | 15.76 (20 samples, worst) | 18.59 (20 samples, worst) |

Configuration ota1 (build/signoff/ota1/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota1_gain_extracted | int1_ac.gain_db | >= 60 dB | ota1 extracted, the rest schematic | 69.71 | 67.33 | 65.37 | 71.26 | 67.51 |

Reading figures that no row judges, from the same run: ota1 draws 0.79 mW and ota2 0.40 mW at tt (int1_ac, int2_ac
operating points); the first integrator's step is 301 mV with a slew of 1.37 ns at tt (int1_step).

## Output common mode: nominal part and spread

`cm` (both integrators clocked 6 cycles at full-scale swing, closed through the quantizer; the largest |CM - 600 mV|
over the 12 phase ends) with ota1 extracted and ota2 schematic. Nominal: one run without mismatch (`make corners`,
`--samples 0`); spread: 20 fixed-seed samples (`make mc`), on commit 83c91f1. mV:

| corner | ocm1 nominal | ocm1 mean / sd / worst | ocm2 nominal | ocm2 mean / sd / worst |
|---|---|---|---|---|
| tt | 4.2 | 7.2 / 2.9 / 14.2 | 2.1 | 5.8 / 2.9 / 12.5 |
| ss_cold | 8.6 | 10.1 / 2.4 / 14.5 | 8.3 | 11.4 / 3.7 / 17.4 |
| ss_hot | 15.4 | 16.7 / 2.5 / 22.1 | 15.0 | 14.8 / 3.5 / 21.7 |
| ff_cold | 5.1 | 6.9 / 2.5 / 13.4 | 4.0 | 6.1 / 2.9 / 13.8 |
| ff_hot | 9.3 | 10.1 / 3.7 / 17.3 | 6.6 | 6.9 / 3.8 / 17.0 |

The CI run of 61b5595 draws other samples (ota1's merged fingers each take one draw): worst ocm1 20.98 mV and ocm2
25.76 mV, both at ss_hot ("Figures by corner"), against 22.1 and 21.7 mV in this table.

Before the CMFB was given gain of its own (the first cut, schematic, CI run of 185cbbe), the same split read
ota1 15.4 / 29.5 / 13.0 / 53.2 at ss_cold and ota2 18.4 / 25.7 / 19.4 / 77.2 (Design failures, "ocm1, ocm2"). The
CMFB is two degenerated NMOS pairs with a mirror load (MX, MY) whose second device's gate is AC-coupled (RG, CG): the
sensing and reference currents are compared at the high-impedance node y below a PI corner near 5 MHz, and every
current-ratio error after y is divided by the gain there. What remains is MX/MY and CMFB-tail mismatch through the
degeneration (sd 2.4-3.8 mV) and a nominal part that grows at ss_hot (15 mV), where the sensing pairs have the least
headroom.

## Offsets (untrimmed)

`make mc` on commit 83c91f1: 20 fixed-seed mismatch samples at each corner; signed, input-referred, mV. Nominal offsets
are zero (below 1e-9 mV). ota1 extracted, ota2 and the comparator schematic.

| block (bench) | tt mean / sd / worst | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota1 (ota_offset: resistive DC loop, inputs at 0.3 V) | 0.08 / 1.28 / 3.25 | 0.08 / 1.29 / 3.30 | 0.07 / 1.25 / 3.17 | 0.08 / 1.28 / 3.26 | 0.07 / 1.23 / 3.13 |
| ota2 (ota_offset) | -0.18 / 1.43 / 2.26 | -0.17 / 1.44 / 2.25 | -0.19 / 1.40 / 2.25 | -0.18 / 1.43 / 2.26 | -0.19 / 1.38 / 2.23 |
| comparator, StrongARM + SR latch (quant_offset: 12-step binary search, 0.02 mV) | -0.69 / 8.21 / -15.4 | -0.54 / 8.40 / 16.2 | -0.62 / 10.0 / -18.0 | -0.75 / 7.63 / -15.0 | -0.91 / 8.31 / -16.9 |

What they do to the modulator, from the loop equations (an estimate, not a transistor run): ota1's offset adds
(a1 + g) Vos1 to x1 every clock and reaches the bitstream unshaped, as -(1 + g/a1) Vos1 = -1.026 Vos1; the
comparator's moves the mean of x2 and reaches the input only through the resonator, -(g/a1) Vc = -0.026 Vc; ota2's
shifts the mean of x1 and reaches the input only through integrator 1's leak (about 6e-4 Vos2). The input-referred DC
offset of the bitstream is then about 0.1 mV mean and 1.3 mV sd (worst sample about 3.8 mV, 0.6 % of the 0.6 V full
scale), set by ota1; the comparator's 8-10 mV sd is shaped to about 0.25 mV. No trim is provided; the power manager sees
the offset as a fixed error of the reading.

## Crossings of the ranges

`make corners` on commit 83c91f1: every bench but the whole-modulator ones, nominal (no mismatch), at the five corners
and five crossings (signoff/crossings/reudsm_x.toml): ss_cold_1v32 (slow, 0 C, 1.32 V), ff_hot_1v08 (fast, 110 C,
1.08 V), ff_cold_1v08 (fast, 0 C, 1.08 V), ss_cold_pbcs (slow transistors, 0 C, 1.08 V, best-case resistors and
capacitors), ff_hot_pwcs (fast transistors, 110 C, 1.32 V, worst-case resistors and capacitors). Rows as signoff judges
them at each:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_1v32 | ff_hot_1v08 | ff_cold_1v08 | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|---|---|---|---|---|---|
| bootsw_vmax (V) | 1.23 | 1.154 | 1.125 | **1.338 missed** | **1.331 missed** | **1.358 missed** | 1.092 | 1.117 | 1.159 | **1.331 missed** |
| clk_nonoverlap (ns) | 0.777 | 1.156 | 1.231 | 0.5389 | 0.6222 | 0.7505 | 0.8263 | 0.7549 | 1.132 | 0.6326 |
| clk_p2_window (ns) | 18.79 | 18.24 | 18.09 | 19.15 | 19 | 18.84 | 18.69 | 18.82 | 18.27 | 18.99 |
| clkq_held | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| int1_settle (ns) | 8.938 | 10.73 | 11 | 7.148 | 6.568 | 10.69 | 4.968 | 6.918 | 7.058 | 11.02 |
| ota1_cm_pm (deg) | 63.06 | 73.92 | 62.89 | 54.92 | **39.37 missed** | 73.05 | **38.05 missed** | 54.18 | 52.82 | 65.07 |
| ota1_gain (dB) | 69.71 | 67.33 | 65.37 | 71.26 | 67.51 | 70.83 | 64.17 | 68.19 | 68.22 | 67.69 |
| ota1_pm (deg) | 85.31 | 91.74 | 87.72 | 80.3 | 76.58 | 89.28 | 76.68 | 80.85 | 82.03 | 86.82 |
| ota1_ugf (MHz) | 203.4 | 218.6 | 140.6 | 236.3 | 159.6 | 243.8 | 153.1 | 220.5 | 203 | 161.3 |
| ota1_ugf_stretch (MHz) | 203.4 | 218.6 | 140.6 | 236.3 | 159.6 | 243.8 | 153.1 | 220.5 | 203 | 161.3 |
| ota2_cm_pm (deg) | 81.64 | 93.31 | 78.25 | 73.52 | 54.67 | 93.59 | 52.5 | 71.73 | 70.22 | 81.74 |
| ota2_pm (deg) | 98 | 107.2 | 99.79 | 94.17 | 89.64 | 103.8 | 90.47 | 95.25 | 97.45 | 97.43 |
| quant_resolve (ns) | 0.6493 | 1.223 | 1.068 | 0.4336 | 0.464 | 0.6857 | 0.6362 | 0.6508 | 1.212 | 0.4697 |
| quant_tie | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| track_harm (dB) | 129.9 | 119.5 | 128.9 | 130.4 | 137 | 133.1 | 130.5 | 126.3 | 118.6 | 134.4 |

Every row but two is met at all ten. ota1_cm_pm misses on the extracted layout at ff_hot and at the crossing ff_hot_1v08
(38.0 deg), and bootsw_vmax at the fast corners and ss_cold_1v32 (1.358 V): both are on the pending list, whose reasons
cover the crossings too. Figures no row judges there: ota1's output common mode in `cm` (nominal) reads 38.9 mV at
ss_cold_1v32 against 8.6 mV at ss_cold, close to the 40 mV that the specification holds under mismatch at the five
corners; the crossings are run without mismatch, so that row is not judged there. int2_ac's swung copy, used only for
its gain_sw_db reading, has settled to its full swing at every crossing in this run (vod_sw_mv 497.5-498.6 mV).

## Input levels and overload

`make levels` on commit 83c91f1, tt, the whole modulator as transistors (ota1 extracted), 256 counted clocks from
reset; beside it the ideal loop (tools/ideal_loop.py, the equations above, unbounded states):

| input | transistors: density (count of 256) | ideal loop | difference in input terms, 100 x 2 x (count difference)/256 |
|---|---|---|---|
| +0.25 of full scale (the rows' level; `mod` in CI) | see "Figures by corner" | 0.6250 (160) | - |
| +0.6 of full scale | 0.7969 (204) | 0.7930 (203) | 0.8 % of full scale |
| -0.5 of full scale | 0.2539 (65) | 0.2539 (65) | 0 |
| +0.25 after 32 clocks at +1.2 (20 % beyond full scale) | 0.6367 (163) | 0.6250 (160) | 2.3 % of full scale |

Both levels agree with the ideal loop within one count. After the overload the transistors' count is 3 above the ideal
loop's: in the ideal loop the states run away without bound during the overload (x1 to 2.9, x2 to 10.8 full-scale
units), while the OTAs clip near their output swing, so the two loops leave the overload from different states; the
transistor loop recovers and counts within 1.2 % of the ideal +0.25 density over the 256 clocks that follow (the count
moves by dx1/(2 a1) for a difference dx1 in the starting state).

## The model (make sndr)

model/reudsm_model.sv is the loop in SystemVerilog reals, one update a clock (Icarus Verilog), every non-ideal term a
parameter whose default is its ideal value; units are full scale (0.6 V differential):

    us[n]   = u[n] + h2 u[n]^2 + h3 u[n]^3 + n1[n]                     sampling through bootsw, kT/C and ota1 noise
    v[n]    = +1 if x2[n] + cmp_off + hyst/2 v[n-1] >= 0, else -1       StrongARM with offset and hysteresis
    d1      = a1 us[n] - a1d v[n] - g x2[n]                             charge of phase 2 into integrator 1
    x1[n+1] = clip(p1 x1[n] - r1 x1[n]^3 + d1 - s1 d1^3 + o1, c1)       leak (finite gain), gain drop over swing,
    d2      = a2 (x1[n] + n2[n]) - b2 v[n]                               settling and slew of the step, offset,
    x2[n+1] = clip(p2 x2[n] - r2 x2[n]^3 + d2 - s2 d2^3 + o2, c2)       output swing

Every parameter comes from block simulations at the same corner, made by the model bench itself
(tools/model_bench.py, a command bench of signoff/reudsm.toml; benches share no results):

| parameters | bench | how |
|---|---|---|
| a1, a1d, g, p1, o1, s1, r1, h2, h3; a2, b2, p2, o2, s2, r2 | benches/fit_loop.sp: integ1, integ2, the quantizer and dacsel clocked in their own loop for 64 clocks of a fixed pseudo-random input within +/-0.6 | least squares of each state's step on its regressors, clock by clock (states read at the end of phase 1); g keeps its sign, so a reversed or missing Cg shows in the fitted g (second review, case 2) |
| c1, c2 | benches/fit_swing.sp: both integrators driven into their OTAs' output limits (decision forced through dacsel) | the states held at each limit |
| cmp_off, hyst | benches/fit_quant.sp: the quantizer on a +/-1.5 mV ramp up and down (0.1 mV a clock) | the rising and falling switching points |
| amp1, amp2 | benches/int1_noise.sp, int2_noise.sp: `.noise` of each OTA in its integrator frozen in phase 2 | the noise of the charge held on Ci, referred to u and to x1 (an **estimate**: ngspice has no periodic noise analysis and its devices are silent in transient) |
| ktc1, ktc2 | the corner's Cs1 (read by int1_noise) and temperature | 4kT/Cs1 with Cg's share (both phases, both sides), referred to u; 4kT/Cs2 with Cd2's share, referred to x1 |

Fitted in the CI run of commit 61b5595 (the model bench at ss_cold and ss_hot, the agreement bench at every corner:
the same fits), ota1 extracted, the rest schematic:

| parameter (full-scale units) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 (Cs1/Ci1; ideal 0.25) | 0.2497 | 0.2496 | 0.2496 | 0.2498 | 0.2498 |
| a1d (DAC into integrator 1) | 0.2495 | 0.2496 | 0.2496 | 0.2492 | 0.2492 |
| g (Cg/Ci1; ideal 0.0064) | 0.006309 | 0.006419 | 0.006378 | 0.006275 | 0.006355 |
| p1 (leak) | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9998 |
| o1 (offset a clock) | -6.413e-06 | 2.38e-06 | -3.653e-06 | -1.118e-05 | -1.288e-05 |
| s1 (step compression) | -0.0002271 | 0.0001027 | -7.696e-07 | -0.0002552 | 2.502e-05 |
| r1 (gain drop over swing) | -1.299e-05 | -1.656e-05 | -0.0001358 | -3.623e-06 | -0.0002732 |
| h2 (sampling, 2nd order) | 9.874e-06 | -4.583e-05 | -2.924e-05 | 5.282e-05 | -2.932e-05 |
| h3 (sampling, 3rd order) | 0.0002199 | 0.0001493 | 0.0001101 | 5.179e-05 | -5.581e-05 |
| a2 (Cs2/Ci2; ideal 0.5) | 0.4998 | 0.4993 | 0.4989 | 0.5 | 0.4999 |
| b2 (Cd2/Ci2; ideal 0.25) | 0.2496 | 0.2497 | 0.2495 | 0.2492 | 0.2492 |
| p2 | 0.9998 | 0.9998 | 0.9997 | 0.9999 | 0.9999 |
| o2 | -9.102e-06 | -2.275e-06 | -4.081e-06 | -1.742e-05 | -1.95e-05 |
| s2 | 0.0002708 | 9.405e-05 | 0.0002713 | 0.0002169 | 6.326e-05 |
| r2 | -0.0002222 | -2.4e-05 | -0.0001089 | -0.0003148 | -0.000146 |
| c1 (x1 swing) | 1.416 | 1.676 | 1.733 | 1.376 | 1.386 |
| c2 (x2 swing) | 1.439 | 1.748 | 1.741 | 1.377 | 1.39 |
| cmp_off | 8.333e-05 | 8.415e-12 | 1.553e-11 | -1.111e-07 | -4.197e-12 |
| hyst | 4.165e-06 | -0.0001625 | 0.0001708 | 0.0001703 | -0.0001608 |
| ktc1 (rms a clock) | 0.0003074 | 0.0002797 | 0.0003312 | 0.000309 | 0.0003659 |
| amp1 (rms a clock, estimate from .noise) | 0.0003405 | 0.0002997 | 0.0003564 | 0.0003407 | 0.0003912 |
| ktc2 | 0.0005257 | 0.0004783 | 0.0005664 | 0.0005285 | 0.0006258 |
| amp2 (estimate from .noise) | 0.0004638 | 0.0003778 | 0.0004473 | 0.0004872 | 0.0005409 |
| residual of the x1 fit (rms) | 1.224e-05 | 7.676e-06 | 6.253e-06 | 1.905e-05 | 2.009e-05 |
| residual of the x2 fit (rms) | 5.053e-06 | 3.12e-06 | 3.27e-06 | 8.756e-06 | 6.741e-06 |

The fits leave residuals of 3e-6 to 2e-5 of full scale (2-12 uV) a clock. Every coefficient is within 0.4 % of the
plan's capacitor ratios (g within 2 %), the leaks (1 - p) are 1e-4 to 3e-4 a clock (finite gain), and the states'
swing limits (1.4-1.7 of full scale) are twice the largest state in use (0.68). The comparator's offset and hysteresis
read within one step of the ramp (0.1 mV, 1.7e-4 of full scale) of zero: below what the fit resolves, at these corners
without mismatch (untrimmed offsets under mismatch: "Offsets"). The sampling switch's terms h2, h3 are 1e-5 to 2e-4.

SNDR at -6 dBFS over 8192 clocks (Blackman window, band 390.6 kHz = bins 3-128, seed 1 for the noise), at the four
fixed tone bins of design review R3, beside the ideal loop (the same model with no parameters) at the same bins:

| bin (tone) | model, ss_cold | model, ss_hot | ideal loop |
|---|---|---|---|
| 14 (42.7 kHz) | 60.10 | 59.33 | 56.93 |
| 68 (207.5 kHz) | 58.98 | **57.58** | 57.09 |
| 85 (259.4 kHz) | **58.86** | 59.66 | **56.52** |
| 113 (344.8 kHz) | 61.38 | 59.45 | 57.38 |
| sndr_db (worst of four) | 58.86 | 57.58 | 56.52 |

dB, from the CI run of commit 61b5595 (model). Row sndr: at least 56 dB at ss_cold and ss_hot: met. Row sndr_stretch
(62 dB): missed, printed, gates nothing.

Over a sweep of bins 5-125 (121 tones, run by hand with the parameter files that the CI run's model bench fitted,
model/reudsm_model.sv and tools/sndr.py; not a make target), mean / median / worst: ideal loop 58.95 / 59.01 /
56.52 dB; fitted at ss_cold 58.84 / 58.78 / 56.73 dB (58.89 / 58.87 / 56.51 without the noise terms); fitted at ss_hot
59.02 / 59.13 / 56.46 dB. The fitted terms and the noise cost about 0.1 dB on the mean, inside the record's own scatter
(0.96 dB rms a bin, 0.09 dB on a mean of 121), and no tone of the sweep falls below 56 dB.

The row is judged at the worst of the four (sndr_db). The bins are the worst bin of each quarter of a 121-bin sweep of
the ideal loop (median 59.0 dB, worst 56.52 dB at bin 85; Design failures, "model: the ideal loop's worst tone bin").
One 8192-clock record judges a bin to about +/-1 dB, and the ideal loop's figures at these bins are its worst by
choice: with any term changed, the noise pattern at a bin is a new draw, so the fitted model can read above the ideal
loop's figure at the same bin. The stretch row (62 dB) is above this loop's ideal: a second-order loop at OSR 32 with
its zeros at the in-band optimum estimates 61.6 dB with a unit quantizer gain and 58.0 dB with the 0.62-0.64 gain that
the 1-bit quantizer shows here; the simulated ideal loop has a median of 59.0 dB over 121 bins and peaks at 60.2 dB
(median) at -4 dBFS. 62 dB would need an OSR near 37-41, a multi-bit quantizer or a third-order loop (model/README.md
has the analysis). It is printed and gates nothing.

![model spectrum](model_spectrum.png)

The model's bitstream at ss_cold at its worst judged bin, beside the ideal loop's (from the CI run's model bench;
`make plots`).

## Agreement with the transistors

`agree_pct_fs = 100 |u_model - u_transistors|`, with u = 2 density - 1 over the 256 clocks of `mod` from reset at
u = +0.25 (so 2 % of full scale is 2.56 counts). The agreement bench fits the model as the model bench does, runs the
transistor modulator (benches/mod.sp) itself, and runs the model from reset over the same 256 clocks without its noise
terms (the transistor run is noiseless):

| corner | transistors: density (count) | model: density (count) | agree_pct_fs |
|---|---|---|---|
| tt | 0.6250 (160) | 0.6250 (160) | 0 |
| ss_cold | 0.6211 (159) | 0.6211 (159) | 0 |
| ss_hot | 0.6250 (160) | 0.6211 (159) | 0.78 |
| ff_cold | 0.6250 (160) | 0.6250 (160) | 0 |
| ff_hot | 0.6250 (160) | 0.6250 (160) | 0 |

From the CI run of commit 61b5595 (model against transistors, ota1 extracted, the rest schematic). Row agree: at most
2 % of full scale at every corner: met, worst 0.78 % (one count) at ss_hot. The ideal loop gives 160 at every corner;
at ss_cold the fitted model reproduces the transistors' 159.

## In-band error budget at -6 dBFS

Signal 0.045 V^2 (a sine of 0.3 V amplitude, differential). Each line is a power in the 390.6 kHz band referred to the
input, in V^2 and in dB below the signal. The amplifier lines are an **estimate from .noise** (int1_noise,
int2_noise: each OTA in its integrator frozen in phase 2, the noise of the charge kept on Ci; their comments give the
derivation); kT/C is 4kT/(Cs1 OSR) at the corner's Cs1 and temperature; quantization is the ideal loop at the judged
bins. Against it, the SNDR that the model prints at the same corner.

From the CI run of commit 61b5595: the noise lines are the model bench's own .noise runs at each corner; the
quantization line is the ideal loop (model, no parameters).

| corner | kT/C | amplifier 1 (estimate) | amplifier 2 (estimate) | thermal total | quantization, ideal loop: worst judged bin / median of 121 bins | sum | SNDR from the sum | SNDR the model prints (worst of four bins) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 8.58e-10 V^2, 77.2 dB | 1.01e-09 V^2, 76.5 dB | 9.43e-11 V^2, 86.8 dB | 1.96e-09 V^2, 73.6 dB | 1.00e-07 / 5.65e-08 V^2 (56.5 / 59.0 dB) | 1.02e-07 / 5.85e-08 V^2 | 56.44 / 58.86 dB | 58.86 dB |
| ss_hot | 1.20e-09 V^2, 75.7 dB | 1.43e-09 V^2, 75.0 dB | 1.34e-10 V^2, 85.3 dB | 2.77e-09 V^2, 72.1 dB | 1.00e-07 / 5.65e-08 V^2 (56.5 / 59.0 dB) | 1.03e-07 / 5.93e-08 V^2 | 56.40 / 58.80 dB | 57.58 dB |

Thermal noise (kT/C and both amplifiers) is 72-74 dB below the signal, 13-17 dB under quantization, and costs 0.1-0.2
dB. Quantization of the ideal loop dominates, and its spread from tone to tone (56.5-61.5 dB) is larger than every
other term together: the model's figures sit on the median line, not on the worst-bin line, because each judged bin is
a fresh draw once any term changes (see "The model"). The non-thermal terms that the fits carry (leaks, settling and
slew, swing, offsets, sampling-switch terms) cost about 0.06 dB on the mean of the 121-bin sweep at ss_cold, inside
the plan's allowance of 1 dB.

The kit's poly resistors (rppd, rhigh; r3_cmc) make their 4kTR noise in `.noise` (a single rppd gave 1.000001 x 4kTR),
so the amplifier estimate includes ota1's nulling and CMFB resistors (about 17 % of ota1's held noise). Left out of
the estimate: ota1's noise in phase 1 as integ2 samples it, Cs2's and Cd2's kT/C beyond the model's ktc2 (first- and
second-order shaped), the references' noise, mismatch, flicker below 1 kHz.

## Decimator (make decim)

rtl/reudsm_decim.sv, synthesisable SystemVerilog: sinc3, decimation 32 (differential delay 1),
H(z) = ((1 - z^-32) / (1 - z^-1))^3, 94 taps, gain 32^3 = 32768; three integrators at the input rate, three combs
once every 32 clocks; 17-bit registers with wrap-around (2 + 3 log2 32 bits: every word lies in [-32768, +32768], so
the combs undo the integrators' wrap exactly). Output rate 781.25 kHz at a 25 MHz clock.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | 25 MHz, the modulator's clock; every register on its rising edge |
| `rst` | in | 1 | synchronous, active high; resets every register (integrators, comb delays, counter, outputs) |
| `din` | in | 1 | the bitstream, the modulator's `dout`: 1 = +1, 0 = -1; read at each rising edge with `rst` low |
| `dout_word` | out | 16 | two's complement word, held between strobes; 0 after reset; saturates at +32767 and -32768 (second review, case 3) |
| `valid` | out | 1 | high for the one clock after a new word is registered; low in reset |

| timing | value |
|---|---|
| word k | y[k] = sum_{j=0..93} h[j] x[32k + 31 - j], x[n] = +/-1 and 0 before the first sample; registered at rising edge 32k + 32 (edge 0, the first with `rst` low, reads x[0]); `valid` high from that edge to the next |
| first word (k = 0) | 32 input clocks after the first sample (1.28 us); covers x[0..31] only |
| start-up words | k = 0 and 1: their windows reach back before the reset (partial sums) |
| first whole-window word | k = 2, at edge 96 (3.84 us after the first sample) |
| word period | 32 input clocks (1.28 us) |
| delay from a window's centre to its word | 47.5 input clocks |
| codes | constant 1 -> +32768, read as +32767; constant 0 -> -32768; a stream of mean m -> 32768 m (1101 repeated: +16384) |
| `din` | sampled at the rising edge; the modulator's `dout` changes just after that edge, so each edge reads the decision of the previous clock |

Checks, each a command bench of signoff/reudsm.toml run once (no corner bears on them):
- `decim` (benches/decim_tb.sv, Icarus): every word, start-up words included, against a direct convolution computed in
  the bench with h built there from three 32-sample boxcars, saturated, and each word's clock against the table above;
  the streams of tests/cases/ (constant 1 -> +32767, constant 0 -> -32768, 1101 -> +16384, 0100 -> -16384, written as
  numbers), then the model's bitstream (model/reudsm_model.sv, ideal parameters) at u = +0.25 and with a -6 dBFS tone.
  Prints `failures`.
- `decim_reset` (benches/decim_reset_tb.sv, Icarus): from the first reset edge on, 404 clocks (4 in reset, 400 after),
  every output bit checked for X or Z. Prints `x_outputs`.
- `decim_flow` (flow/run.sh): the stock OpenROAD-flow-scripts on ihp-sg13g2, sg13g2_stdcell (flow/config.mk,
  flow/constraint.sdc: 40 ns clock, 0.2 ns uncertainty, inputs and outputs 0-10 ns about the clock), repaired at the
  slow and fast corners (CORNERS = slow fast); then the worst slack in one OpenROAD session per corner (slow 1.08 V
  125 C, fast 1.32 V -40 C Liberty) with `set_timing_derate -early 0.95 -late 1.05` on the flow's extracted parasitics
  (the platform has one set of RC rules). Prints `route_violations` and the four slacks.
- The planted logic fault tests/faults/decim_sat_bound.patch (the positive bound written as +32768) must make `decim`
  fail; signoff runs it in CI.

From the CI run of commit 61b5595: failures = 0, x_outputs = 0 (404 clocks), route_violations = 0; setup / hold slack
24.881 / 0.442 ns at the slow corner and 27.752 / 0.058 ns at the fast corner (5 % derate); the flow took 146 s. Die
245.76 x 245.76 um, 1487 cells placed (fill excluded), 19 318 um^2 of cells (44 % of the core). The
planted fault gave failures > 0 (signoff's faults check: 3 of 3 caught in that run). The fast corner's hold slack is
small: the paths from `rst` and `din` (0 ns of input delay) to the first registers, which the flow pads with hold buffers.

## Area

`make area` (tools/area.py): ota1 as drawn; every other block an **estimate** from its devices: transistor and
resistor footprints (source/drain contacts, poly end caps) times the overhead that ota1's drawn layout needed for its
own devices (its drawn area less its capacitors, over its devices' footprints: 3.55), capacitors at their own footprint
(MIM with its bottom-plate margin), kit logic cells at a 70 % row utilisation:

From `make area` on commit 61b5595 (the circuit of the CI run):

| block | devices um^2 | capacitors um^2 | logic cells um^2 | estimate um^2 |
|---|---|---|---|---|
| bias | 248 | 4122 | 0 | 5002 |
| clkgen | 0 | 0 | 517 | 739 |
| integ1 (ota1 drawn inside) | 2049 | 6216 | 0 | 13492 |
| integ2 | 1460 | 2949 | 0 | 8133 |
| quantizer | 54 | 0 | 24 | 227 |
| dacsel | 0 | 0 | 74 | 106 |

Whole modulator: about 27 700 um^2 (0.028 mm^2), of which ota1 is 8647 um^2 as drawn and the rest an estimate. The
capacitors take 13 300 um^2 of footprint (integ1's 2 pF Ci1 pair alone about 2 800 um^2, the bias cell's VCM decoupling 4 100 um^2; ota1's own 2 100 um^2 included); the
plan's capacitor area (5.0 pF in integ1 and 1.75 pF in integ2 at 1.5 fF/um^2) is the same order. The decimator is not
in this figure: its routed block is 245.8 x 245.8 um (decim_flow; see "Decimator").

## Layout of ota1

![ota1 layout](ota1_layout.png)

ota1 as drawn by layout/ota1.tcl (Magic Tcl with the kit's device generators; `make layout`): rows of devices around
routing channels, one Metal3 track a net in a channel. The input pair is a two-dimensional common centroid of 2 x 10
two-finger units (ABBAABBAAB over BAABBAABBA) with dummies; the first-stage loads M3A/M3B are interleaved finger by
finger with dummies; the second stages sit side by side in one orientation, M7A/M7B crossed over two rows; the CMFB
pairs are each ABBAABBAABBA; MX, MY and MYM share one n-well (XYYXXYYX with dummies); the Miller capacitors are the same
size and orientation. Substrate and well ties run along every row. Area 8647.1 um^2 (signoff's ota1.area_um2; the
plan's target was 3600 um^2: the routing channels, up to 25 tracks, and the risers in the margin cost the difference).
Extracted wiring capacitance 1147 fF.

DRC is the kit's KLayout deck through signoff (zero errors), LVS Magic and netgen through signoff (match). The kit's
latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing rules
M1.e/M1.f to M5.e/M5.f and TM2.b/TM2.bR are among the rules that signoff's DRC runs (its log lists each rule as it
runs it), so the project writes no second check of them.

Extracted beside schematic (int1_ac, int1_step, ota1 in its integrator):

| figure | view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| int1_ac.gain_db (dB) | schematic | 69.71 | 67.34 | 65.37 | 71.26 | 67.52 |
| | extracted | 69.71 | 67.33 | 65.37 | 71.26 | 67.51 |
| int1_ac.ugf_mhz (MHz) | schematic | 218.7 | 237.8 | 147.8 | 257.5 | 170.8 |
| | extracted | 203.4 | 218.6 | 140.6 | 236.3 | 159.6 |
| int1_ac.pm_deg (deg) | schematic | 95.62 | 103.5 | 96.35 | 91.18 | 85.57 |
| | extracted | 85.31 | 91.74 | 87.72 | 80.3 | 76.58 |
| int1_ac.cm_pm_deg (deg) | schematic | 82.15 | 93.88 | 78.38 | 74.27 | 55.19 |
| | extracted | 63.06 | 73.92 | 62.89 | 54.92 | **39.37** |
| int1_step.settle_ns (ns) | schematic | 9.198 | 10.61 | 11.56 | 7.528 | 8.068 |
| | extracted | 8.938 | 10.73 | 11.0 | 7.148 | 6.568 |

Extracted: the CI run above. Schematic: `signoff sim signoff/reudsm.toml int1_ac int1_step --schematic` on the same
circuit before ota1's estimated wire loads were taken out of its schematic (eight cparasitic of 2-5 fF on outp, outn,
d1, d2, tail, vcmfb, y, vbn), run while the CMFB was changed (Design failures, "ocm1, ocm2"). The layout costs 7-8 % of
the unity-gain frequency, 8-10 degrees of differential margin and 15-20 degrees of common-mode margin; the last takes
ota1_cm_pm below its row at ff_hot (pending list; Design failures, "ota1 extracted: CM phase margin").

## Plots

![loop gain](int1_ac_loop.png)

Differential loop gain of ota1 in its integrator, frozen in phase 2 with its feedback network and next stage attached
(int1_ac, tt, ota1 extracted; `make plots` after `make test`).

![states](mod_states.png)

The two integrator states and the decision over the first 40 counted clocks at u = +0.25 (mod, tt, ota1 extracted,
the same deck cut to 1.94 us). The model's output spectrum at ss_cold is in "The model" above.

## Power

Average power over the 256 counted clocks of `mod` (u = +0.25, 25 MHz), delivered by each source, from the CI run:

| source | tt | note |
|---|---|---|
| supply vdd | 1.247 mW | ota1 0.79 mW and ota2 0.40 mW of it (int1_ac, int2_ac operating points); clocks, DAC controls, quantizer and bias the rest |
| vrefp | 0.058 mW | the VCM divider (60 uA at 0.9 V) and the DAC's charge |
| vrefn | -0.019 mW | absorbs the divider's current at 0.3 V; counted by its magnitude |
| iref | 0.007 mW | 10 uA at the bias diode |
| total (row power) | 1.330 mW | limit 3.2 mW; 1.158 mW at ss_cold, 1.515 mW at ff_hot (the same run, not judged there) |

## What is not yet shown or is estimated

- ota1's common-mode loop phase margin on the extracted layout misses 50 degrees at ff_hot (39.4 deg; pending list).
- bootsw: the largest voltage across a device reaches 1.338 V at ff_cold and 1.331 V at ff_hot, above the 1.32 V
  largest supply by 10-17 mV dips at the clock edges (pending list). The boosted gate against the substrate (gate-bulk
  of M1, M2, M7 and M9's drain junction) reaches 1.61-1.86 V; those devices are inverted whenever it is high, so their
  oxide sees Vgs and Vgd, which the row covers; `track` prints it apart as bootsw_vgsub_v.
- Noise: ngspice has no periodic noise analysis and its devices are silent in transient; the amplifier noise in the
  model and the error budget is an estimate from .noise on each OTA in its integrator frozen in phase 2. Not counted:
  ota1's noise in phase 1, the references' noise, mismatch.
- The SNDR is the model's, with parameters fitted from transistor runs; no transistor run is long enough for a
  spectrum. The stretch row (62 dB) is above the ideal loop at this OSR: printed, unmet.
- The area of every block but ota1 is an estimate from device footprints ("Area").
- The offsets' effect on the bitstream is an estimate from the loop equations, not a transistor run.
- The benches int1_step, cm and track start from a supply ramp; signoff notes that their first operating point came
  from ngspice's transient fallback, which for a circuit starting at 0 V is the expected state.
- `cm` takes about 20 s a run (closed through the real quantizer), over the 15 s that the design review budgeted.
- The whole-modulator run (mod) took 8.3-8.5 minutes of wall time at each corner in the CI run (one thread each; the
  agreement bench runs it again inside its 11-12 minutes), against the 4 minutes that the design review budgeted (R6): not met. Merging
  ota1's extracted fingers took it from 14.2-14.9 minutes; 92 % of the run is device evaluation; KLU is not used there,
  since it stopped about one run in ten (Design failures, "mod: KLU stopped about one run in ten").
