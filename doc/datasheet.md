# reudsm datasheet

Second-order, 1-bit switched-capacitor delta-sigma modulator on IHP SG13G2, sg13_lv devices only.
The figures by corner are from the CI run of commit dce9c4e (`bash .ci/run` on a fresh clone with an empty HOME and
a read-only copy of shared/ beside it, 2026-12-27, 8 cores, nothing else running: `make test` 1805 s of wall time, 203.4
CPU-minutes; the verdicts: ota1 and ota2 SIGNOFF PASS, reudsm SIGNOFF OPEN with 38 of 40 rows met, the open ones
bootsw_vmax and mon_gain_error on the pending list, every fault caught): `signoff run` of signoff/reudsm.toml,
signoff/ota1.toml and signoff/ota2.toml; the commits after it change documents only. ota1
and ota2 are drawn (layout/ota1.tcl at each one's sizes), so every bench that holds them simulates their extracted
netlists (capacitance only; Magic's netlist with its parallel fingers merged into m = N instances, the same devices);
the other blocks are schematics (leaf cells netlisted from xschem, levels above as SPICE) with junction areas and
estimated wire loads. Figures marked model come from the SystemVerilog model with its parameters fitted in that run at
the same corner. Each table says which. The crossings, mismatch and input-level tables marked "commit 83c91f1" are
from `make corners`, `make mc` and `make levels` on that earlier commit, before the release landing rebuilt both OTAs'
common-mode loops on rppd and resized bootsw (commit 824f903) and redrew ota1 and drew ota2 (commit f8581da): they
describe that circuit, not this one, except
where a table says it was rerun; the rows of this circuit at the five corners are in "Figures by corner".

## Operating conditions and pins

| item | value |
|---|---|
| supply | 1.2 V (1.08-1.32 V), 0-110 C; corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 110 C), ff_cold (1.32 V, 0 C), ff_hot (1.32 V, 110 C); slow corners with the kit's worst-case resistors and capacitors, fast ones with best-case |
| clock `clk` | 25 MHz, 50 % duty; high = phase 1 |
| input `vinp`, `vinn` | differential, 0.6 V common mode, full scale +/-0.6 V differential; sampled through bootstrapped switches onto 0.5 pF per side |
| references `vrefp`, `vrefn` | 0.9 V and 0.3 V from the bench; each feeds the DAC and a 10 kOhm VCM divider (60 uA) (the figures hold with 5 ohm and 100 pF on each) |
| bias `iref` | 10 uA pushed in by the bench |
| reset `rst` | high resets; release it in phase 2; the integrators leave reset at the end of the first p1 after release, the first decision is +1 |
| output `dout` | v[n] (1 = +1), valid from just after p1 rises to the next p1; drives a decimator input |
| ports of the top | `modulator vdd vss clk rst vinp vinn vrefp vrefn iref dout` (netlists/modulator.spice) |

## Loop

x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n];  x2[n+1] = x2[n] + a2 x1[n] - b2 v[n];  v[n] = sign(x2[n]).
a1 = Cs1/Ci1 = 0.5 pF / 2 pF, a2 = Cs2/Ci2 = 0.125 pF / 0.75 pF = 1/6, b2 = Cd2/Ci2 = 62.5 fF / 0.75 pF = 1/12,
g = Cg/Ci1 = 38.4 fF / 2 pF = 0.0192: the architecture's loop (section 1: a2 = 1/2, b2 = 1/4, g = 0.0064) with x2
scaled by 1/3, which leaves the decisions unchanged and keeps x2 within ota2's swing with the input held at +/-0.9 of
full scale (Design failures, "ota2: output common mode leaves 0.6 V with a DC input held near full scale"). The kit's
cap_cmim (1.5 fF/um^2 and 0.04 fF/um of perimeter at cap_typ) gives 1999.8, 499.8, 38.45, 750.2, 125.1 and 62.5 fF
(Ci1, Cs1, Cg, Ci2, Cs2, Cd2), and the first clocks after reset reproduce the loop equations to under 1 mV (x1 =
-0.1120 V and x2 = -0.0497 V after the first clock at ss_cold in `mod`, CI run of dce9c4e, against -0.1125 V and
-0.0500 V).

## Figures by corner

Printed by doc/tables.py (`make tables`) from the values of that run; a row with mismatch samples shows its worst
sample; a dash is a corner where the row is not judged. "ota1 extracted, the rest schematic": the bench held ota1 from
its extracted layout (capacitance only) and every other block from its schematic; "model, fitted on ...": the model's
figure with the parameters fitted from those netlists at that corner; the decimator's rows come from its RTL (Icarus)
and its routed block (OpenROAD). The failing rows are on the pending list: bootsw_vmax at ff_cold and ff_hot, out of
reach, and mon_gain_error at ff_cold and ff_hot ("The monitor mode's DC transfer").

Configuration reudsm (build/signoff/reudsm/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | int1_ac.gain_db | >= 60 dB | ota1, ota2 extracted, the rest schematic | 69.62 | 67.16 | 65.05 | 71.22 | 67.65 |
| ota1_ugf | int1_ac.ugf_mhz | >= 80 MHz | ota1, ota2 extracted, the rest schematic | - | 213.5 | 136.9 | - | - |
| ota1_ugf_stretch (stretch) | int1_ac.ugf_mhz | >= 110 MHz | ota1, ota2 extracted, the rest schematic | - | 213.5 | 136.9 | - | - |
| int1_settle | int1_step.settle_ns | <= 18 ns | ota1, ota2 extracted, the rest schematic | 8.539 | 11.19 | 11.31 | 6.548 | 4.068 |
| ota1_pm | int1_ac.pm_deg | >= 60 deg | ota1, ota2 extracted, the rest schematic | 88.2 | 96.36 | 90.77 | 82.78 | 78.17 |
| ota1_cm_pm | int1_ac.cm_pm_deg | >= 50 deg | ota1, ota2 extracted, the rest schematic | 77.78 | 85.32 | 74.65 | 73.53 | 62.13 |
| ota2_pm | int2_ac.pm_deg | >= 60 deg | ota1, ota2 extracted, the rest schematic | 82.07 | 88.64 | 84.72 | 77.06 | 73.57 |
| ota2_cm_pm | int2_ac.cm_pm_deg | >= 50 deg | ota1, ota2 extracted, the rest schematic | 68.91 | 77.47 | 67.31 | 63.48 | 52.82 |
| quant_resolve | quant.resolve_ns | <= 3 ns | schematic | 0.6494 | 1.223 | 1.068 | 0.4335 | 0.4642 |
| ocm1 | cm.ocm1_err_mv | <= 40 mV | ota1, ota2 extracted, the rest schematic | 10.79 (20 samples, worst) | 22.21 (20 samples, worst) | 17.49 (20 samples, worst) | 9.339 (20 samples, worst) | 7.134 (20 samples, worst) |
| ocm2 | cm.ocm2_err_mv | <= 40 mV | ota1, ota2 extracted, the rest schematic | 14.23 (20 samples, worst) | 18.52 (20 samples, worst) | 20.31 (20 samples, worst) | 10.82 (20 samples, worst) | 12.74 (20 samples, worst) |
| density_typ | mod.density | >= 0.615 <= 0.635  | ota1, ota2 extracted, the rest schematic | 0.625 | - | - | - | - |
| density | mod.density | >= 0.615 <= 0.635  | ota1, ota2 extracted, the rest schematic | 0.625 | 0.6211 | 0.6211 | 0.625 | 0.625 |
| power | mod.power_mw | <= 3.2 mW | ota1, ota2 extracted, the rest schematic | 1.333 | - | - | - | - |
| sndr | mod.sndr_db | >= 56 dB | ota1, ota2 extracted, the rest schematic | - | 58.29 | 56.98 | - | - |
| sndr_stretch (stretch) | mod.sndr_db | >= 62 dB | ota1, ota2 extracted, the rest schematic | - | 58.29 | 56.98 | - | - |
| agree | mod.agree_pct_fs | <= 2 % | model against transistors (ota1, ota2 extracted, the rest schematic) | 0 | 0 | 0.7812 | 0 | 0.7812 |
| decim_bench | decim.failures | <= 0  | RTL (Icarus) | 0 | - | - | - | - |
| decim_reset | decim_reset.x_outputs | <= 0  | RTL (Icarus) | 0 | - | - | - | - |
| decim_route | decim_flow.route_violations | <= 0  | routed block (OpenROAD) | 0 | - | - | - | - |
| decim_setup_slow | decim_flow.setup_slack_slow_ns | >= 0 ns | routed block (OpenROAD) | 22.74 | - | - | - | - |
| decim_hold_slow | decim_flow.hold_slack_slow_ns | >= 0 ns | routed block (OpenROAD) | 0.465 | - | - | - | - |
| decim_setup_fast | decim_flow.setup_slack_fast_ns | >= 0 ns | routed block (OpenROAD) | 26.84 | - | - | - | - |
| decim_hold_fast | decim_flow.hold_slack_fast_ns | >= 0 ns | routed block (OpenROAD) | 0.078 | - | - | - | - |
| track_harm | track.harm_db | >= 70 dB | schematic | - | 121.7 | - | - | 121.2 |
| bootsw_vmax | track.bootsw_vmax_v | <= 1.32 V | schematic | 1.208 | 1.154 | 1.158 | 1.331 | 1.332 |
| clk_nonoverlap | quant.nonov_ns | >= 0.5 ns | schematic | 0.7769 | 1.156 | 1.23 | 0.5392 | 0.6222 |
| clk_p2_window | quant.p2w_ns | >= 18 ns | schematic | 18.79 | 18.24 | 18.09 | 19.15 | 19 |
| quant_tie | quant.tie_ok | >= 1  | schematic | 1 | 1 | 1 | 1 | 1 |
| clkq_held | quant.held_ok | >= 1  | schematic | 1 | 1 | 1 | 1 | 1 |
| sum_cm | mod.sum_cm_err_mv | <= 50 mV | ota1, ota2 extracted, the rest schematic | 18.28 | 15.67 | 16.57 | 21.82 | 22.72 |
| states_x1 | mod.x1_rms_pct_fs | <= 1 % | model against transistors (ota1, ota2 extracted, the rest schematic) | 0.01156 | 0.004879 | 0.004898 | 0.00331 | 0.01233 |
| states_x2 | mod.x2_rms_pct_fs | <= 1 % | model against transistors (ota1, ota2 extracted, the rest schematic) | 0.03177 | 0.01181 | 0.01424 | 0.009328 | 0.0385 |
| fit1_residual | mod.fit1_rms | <= 0.0001  | ota1, ota2 extracted, the rest schematic | 3.405e-06 | 3.864e-06 | 7.335e-06 | 2.282e-06 | 7.431e-06 |
| fit2_residual | mod.fit2_rms | <= 0.0001  | ota1, ota2 extracted, the rest schematic | 2.218e-05 | 1.152e-05 | 1.557e-05 | 6.61e-06 | 1.96e-05 |
| resonator_g | loopfit.fit_g | >= 0.01728 <= 0.02112  | ota1, ota2 extracted, the rest schematic | 0.01921 | - | - | - | - |
| sum2_cm_mismatch | cm.sum2_cm_mv | <= 50 mV | ota1, ota2 extracted, the rest schematic | 16.91 (20 samples, worst) | 15.42 (20 samples, worst) | 17.82 (20 samples, worst) | 20.81 (20 samples, worst) | 22.09 (20 samples, worst) |
| ocm1_dc | cm_dc.ocm1_err_mv | <= 40 mV | ota1, ota2 extracted, the rest schematic | 16.95 (5 samples, worst) | 32.44 (5 samples, worst) | 21.17 (5 samples, worst) | 11.36 (5 samples, worst) | 8.432 (5 samples, worst) |
| ocm2_dc | cm_dc.ocm2_err_mv | <= 40 mV | ota1, ota2 extracted, the rest schematic | 16.01 (5 samples, worst) | 20.5 (5 samples, worst) | 22.48 (5 samples, worst) | 11.92 (5 samples, worst) | 14.16 (5 samples, worst) |
| mon_gain_error | mod.mon_gain_err_pct | <= 0.1 % | ota1, ota2 extracted, the rest schematic | 0.09294 | 0.07552 | 0.07463 | 0.1266 | 0.1157 |
| mon_dc_linearity | mod.mon_inl_uv | <= 30 uV | ota1, ota2 extracted, the rest schematic | 4.504 | 6.187 | 8.732 | 5.751 | 9.268 |
| mon_word_noise | mod.mon_noise_uv | <= 25 uV | ota1, ota2 extracted, the rest schematic | 13.66 | 12.18 | 13.89 | 13.65 | 15.55 |

Configuration ota1 (build/signoff/ota1/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota1_gain_extracted | int1_ac.gain_db | >= 60 dB | ota1 extracted, the rest schematic | 69.62 | 67.16 | 65.04 | 71.22 | 67.65 |

Configuration ota2 (build/signoff/ota2/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota2_pm_extracted | int2_ac.pm_deg | >= 60 deg | ota2 extracted, the rest schematic | 82.07 | 88.64 | 84.72 | 77.06 | 73.57 |

Reading figures that no row judges, from the same run: ota1 draws 0.79 mW and ota2 0.40 mW at tt (int1_ac, int2_ac
operating points).

With the input held at +0.9 and -0.9 of full scale from reset (rows ocm1_dc and ocm2_dc, `cm_dc`, 40 clocks each, 5
fixed-seed samples a corner), ota1's output common mode is the closer to its limit: 32.44 mV at ss_cold, where x1
swings to about 0.93 of full scale (+/-0.28 V a side) against the +/-0.25 V a side that its CMFB pairs are sized for.
Two further sets of draws on the same circuit (`signoff sim signoff/reudsm.toml cm_dc --seed 2`, `--seed 3`, 25 runs
each) read ocm1 35.7 and 37.6 mV at ss_cold and ocm2 at most 17.2 mV.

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

`make mc` on commit 83c91f1 (before the release landing's changes, commits 824f903 to f8581da): 20 fixed-seed mismatch samples at each corner; signed, input-referred, mV. Nominal offsets
are zero (below 1e-9 mV). ota1 extracted, ota2 and the comparator schematic.

| block (bench) | tt mean / sd / worst | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ota1 (ota_offset: resistive DC loop, inputs at 0.3 V) | 0.08 / 1.28 / 3.25 | 0.08 / 1.29 / 3.30 | 0.07 / 1.25 / 3.17 | 0.08 / 1.28 / 3.26 | 0.07 / 1.23 / 3.13 |
| ota2 (ota_offset) | -0.18 / 1.43 / 2.26 | -0.17 / 1.44 / 2.25 | -0.19 / 1.40 / 2.25 | -0.18 / 1.43 / 2.26 | -0.19 / 1.38 / 2.23 |
| comparator, StrongARM + SR latch (quant_offset: 12-step binary search, 0.02 mV) | -0.69 / 8.21 / -15.4 | -0.54 / 8.40 / 16.2 | -0.62 / 10.0 / -18.0 | -0.75 / 7.63 / -15.0 | -0.91 / 8.31 / -16.9 |

What they do to the modulator, from the loop equations (an estimate, not a transistor run): ota1's offset adds
(a1 + g) Vos1 to x1 every clock and reaches the bitstream unshaped, as -(1 + g/a1) Vos1 = -1.077 Vos1; the
comparator's moves the mean of x2 and reaches the input only through the resonator, -(g/a1) Vc = -0.077 Vc (x2 is at
one third of the plan's scale, so the comparator's offset weighs three times as much against it); ota2's shifts the
mean of x1 and reaches the input only through integrator 1's leak (about 6e-4 Vos2). The input-referred DC offset of
the bitstream is then about 0.1 mV mean and 1.4 mV sd from ota1 (worst sample 3.5 mV) and 0.6-0.8 mV sd from the
comparator, about 1.6 mV sd together (about 5 mV, 0.8 % of the 0.6 V full scale, at three sd). In the monitor mode Cg is open and the comparator's offset
does not reach the input. No trim is provided; the power manager sees the offset as a fixed error of the reading.

## Crossings of the ranges

`make corners` on commit 83c91f1 (before the release landing's changes, commits 824f903 to f8581da): every bench but the whole-modulator ones, nominal (no mismatch), at the five corners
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

Rerun on the release landing's circuit (commit f8581da; ota1 and ota2 extracted; `signoff sim signoff/crossings/reudsm_x.toml int1_ac
int2_ac track` at the five crossings, the corners from the CI run), the rows that the CM-loop and bootsw changes move:

| row | ss_cold_1v32 | ff_hot_1v08 | ff_cold_1v08 | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|---|
| ota1_cm_pm (deg) | 88.58 | 60.0 | 71.18 | 68.42 | 80.03 |
| ota1_pm (deg) | 92.31 | 77.93 | 82.74 | 83.77 | 88.56 |
| ota1_gain (dB) | 70.84 | 63.77 | 67.75 | 67.45 | 67.75 |
| ota2_cm_pm (deg), RCA/RCB 54 k | 78.94 | **49.92 missed** | 61.12 | 58.88 | 70.73 |
| ota2_cm_pm (deg), RCA/RCB 62 k | 79.93 | 51.97 | 62.81 | 60.59 | 72.32 |
| ota2_pm (deg), RCA/RCB 62 k | 95.56 | 82.09 | 86.46 | 88.29 | 89.98 |
| bootsw_vmax (V) | **1.3291 missed** | 1.0873 | 1.0989 | - | - |

ota1's CM margin is met at every crossing (60.0 deg at ff_hot_1v08, 38.0 before). ota2's missed by 0.08 deg at
ff_hot_1v08 (fast transistors at 110 C and 1.08 V) with RCA and RCB at 54 k; at 62 k (commit c766d78; `signoff sim
signoff/crossings/reudsm_x.toml int2_ac` at the five crossings, ota2 extracted) it reads 51.97 deg, and its row is met
at the five corners (53.64 deg worst, ff_hot, CI runs of 32effe5 and ff9950d). Design failures, "ota2 extracted: CM margin at the
crossing ff_hot_1v08, mended by RCA and RCB".
bootsw_vmax: see the pending list. track at ss_cold_pbcs and ff_hot_pwcs was not rerun.

The table above this one, from commit 83c91f1: every row but two is met at all ten. ota1_cm_pm misses on the extracted layout at ff_hot and at the crossing ff_hot_1v08
(38.0 deg), and bootsw_vmax at the fast corners and ss_cold_1v32 (1.358 V): both are on the pending list, whose reasons
cover the crossings too. Figures no row judges there: ota1's output common mode in `cm` (nominal) reads 38.9 mV at
ss_cold_1v32 against 8.6 mV at ss_cold, close to the 40 mV that the specification holds under mismatch at the five
corners; the crossings are run without mismatch, so that row is not judged there. int2_ac's swung copy, used only for
its gain_sw_db reading, has settled to its full swing at every crossing in this run (vod_sw_mv 497.5-498.6 mV).

## Input levels and overload

`make levels` on commit 83c91f1 (before the release landing's changes, commits 824f903 to f8581da), tt, the whole modulator as transistors (ota1 extracted), 256 counted clocks from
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
| h2, h3 | benches/fit_input.sp: integ1's network without its OTA (as track), 26 DC levels over +/-0.9 of full scale, each after either DAC level | a cubic through the charge on Cs1 against the level, read with the top plate open |
| a1, a1d, g, p1, o1, s1, r1; a2, b2, p2, o2 (s2, r2 not fitted: 0) | benches/fit_loop.sp: integ1, integ2, the quantizer and dacsel clocked in their own loop for 41 clocks of a fixed pseudo-random input within +/-0.6 | least squares of each state's step on its regressors over clocks 9-40, after the bench's start-up (states read at the end of phase 1); each fit's rms residual printed and held (fit1_residual, fit2_residual); g keeps its sign, so a reversed or missing Cg shows in the fitted g (second review, case 2; row resonator_g) |
| c1, c2 | benches/fit_swing.sp, in mod_over only (make levels): both integrators driven into their OTAs' output limits (decision forced through dacsel) | the states held at each limit |
| cmp_off, hyst | benches/fit_quant.sp: the quantizer stepped over +/-0.35 mV up and down at 0.1 mV a clock (first over +/-1.5 mV at 0.5 mV a clock only if a switching point lies outside) | the rising and falling switching points |
| amp1, amp2 | benches/int1_noise.sp, int2_noise.sp: `.noise` of each OTA in its integrator frozen in phase 2 | the noise of the charge held on Ci, referred to u and to x1 (an **estimate**: ngspice has no periodic noise analysis and its devices are silent in transient) |
| ktc1, ktc2 | the corner's Cs1 (read by int1_noise) and temperature | 4kT/Cs1 with Cg's share (both phases, both sides), referred to u; 4kT/Cs2 with Cd2's share, referred to x1 |

Fitted in the CI run of commit dce9c4e (the `mod` bench at every corner; `make sndr` runs the same fits), ota1 and
ota2 extracted, the rest schematic; the fit decks are clocked through clkgen with the
modulator's loads and bias cell (review G7):

| parameter (full-scale units) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 (Cs1/Ci1; ideal 0.25) | 0.2497 | 0.2496 | 0.2496 | 0.2498 | 0.2498 |
| a1d (DAC into integrator 1) | 0.2495 | 0.2494 | 0.2494 | 0.2495 | 0.2494 |
| g (Cg/Ci1; ideal 0.0192) | 0.019210 | 0.019190 | 0.019200 | 0.019257 | 0.019252 |
| p1 (leak) | 0.999925 | 0.999908 | 0.999897 | 0.999939 | 0.999904 |
| o1 (offset a clock) | -5.919e-07 | -1.388e-06 | -2.638e-06 | -9.556e-07 | -2.058e-06 |
| s1 (step compression) | 0.0003787 | 0.0001688 | 0.0002312 | 0.0002085 | -3.025e-05 |
| r1 (gain drop over swing) | 1.802e-05 | -0.0001158 | -0.0001397 | -8.027e-05 | -0.0002289 |
| h2 (sampling, 2nd order; fit_input) | -4.055e-06 | -9.311e-07 | -1.23e-06 | -3.986e-06 | -5.776e-06 |
| h3 (sampling, 3rd order; fit_input) | -4.7e-06 | 1.657e-06 | 1.366e-06 | -9.366e-06 | -6.202e-06 |
| a2 (Cs2/Ci2; ideal 1/6 = 0.16667) | 0.16660 | 0.16653 | 0.16652 | 0.16675 | 0.16679 |
| b2 (Cd2/Ci2; ideal 1/12 = 0.08333) | 0.08297 | 0.08301 | 0.08300 | 0.08291 | 0.08299 |
| p2 | 0.999929 | 0.999821 | 0.999822 | 0.999945 | 0.999966 |
| o2 | -1.064e-05 | -7.715e-06 | -9.716e-06 | -4.36e-06 | -7.854e-06 |
| cmp_off | 1.379e-13 | 4.873e-12 | 5.191e-12 | 2.818e-09 | -1.462e-11 |
| hyst | 3.516e-12 | 2.156e-12 | 1.268e-11 | -1.782e-08 | 3.029e-11 |
| ktc1 (rms a clock) | 0.000315 | 0.0002866 | 0.0003393 | 0.0003166 | 0.0003749 |
| amp1 (rms a clock, estimate from .noise) | 0.000327 | 0.0002743 | 0.0003348 | 0.0003332 | 0.0003848 |
| ktc2 | 0.0007435 | 0.0006765 | 0.000801 | 0.0007474 | 0.000885 |
| amp2 (estimate from .noise) | 0.0006096 | 0.000513 | 0.0006022 | 0.0006195 | 0.0006953 |
| residual of the x1 fit (rms; row fit1_residual) | 3.405e-06 | 3.864e-06 | 7.335e-06 | 2.282e-06 | 7.431e-06 |
| residual of the x2 fit (rms; row fit2_residual) | 2.218e-05 | 1.152e-05 | 1.557e-05 | 6.61e-06 | 1.96e-05 |
| residual of the input fit (rms) | 3.892e-06 | 1.982e-06 | 2.162e-06 | 5.715e-06 | 5.825e-06 |
| s2, r2 | not fitted: 0 | 0 | 0 | 0 | 0 |

The fits, from clock 9 on, leave residuals of 2e-6 to 2e-5 of full scale a clock at every corner (rows
fit1_residual and fit2_residual, at most 1e-4; from clock 3, as before, the x2 fit at ss_cold read 8.8e-4 and p2 1.004,
Design failures, "mod: x2 of the model against the transistors at the slow corners"). a1, a1d and g are within 0.4 %
of the capacitor ratios, a2 within 0.2 % and b2 0.3-0.4 % below its ratio, and the leak of integrator 1 is 6e-5 to 1e-4 a
clock, that of integrator 2 2e-5 to 2e-4 (p2 0.99982-0.99997). At one third of the plan's scale x2 spans only
+/-0.11 of full scale in fit_loop, too little to resolve integrator 2's cubic terms, which are not fitted (Benches,
"The model's fits"); the states rows hold at 0.003-0.012 % (x1) and 0.009-0.039 % (x2) of full scale. The input's terms
h2, h3 come from fit_input (at most 1e-5; the loop record alone read h3 anywhere from -4.4e-4 to +4.3e-4, Design
failures, "mod: the loop fit could not resolve the input's cubic term"). The swing limits c1, c2 are fitted only in mod_over; the states of every
row's run stay far inside the OTAs' swing (at most 0.53 and 0.13 of full scale in `mod`, 0.68 and 0.17 for the ideal
loop at -6 dBFS); without them the model does not clip. The comparator's offset and hysteresis read zero to the fine
step's resolution (0.1 mV) at these corners without mismatch.

SNDR at -6 dBFS over 8192 clocks (Blackman window, band 390.6 kHz = bins 3-128, seed 1 for the noise), at the four
fixed tone bins of design review R3, beside the ideal loop (the same model with no parameters) at the same bins:

| bin (tone) | model, tt | model, ss_cold | model, ss_hot | model, ff_cold | model, ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| 14 (42.7 kHz) | 58.23 | 58.29 | 59.24 | 61.52 | 58.19 | 56.93 |
| 68 (207.5 kHz) | 59.22 | 59.93 | 59.45 | 58.49 | 59.18 | 57.09 |
| 85 (259.4 kHz) | 58.43 | 60.88 | 56.98 | 59.89 | 58.59 | 56.52 |
| 113 (344.8 kHz) | 58.16 | 60.00 | 59.33 | 59.57 | 59.88 | 57.38 |
| sndr_db (worst of four) | 58.16 | 58.29 | 56.98 | 58.49 | 58.19 | 56.52 |

dB, from the CI run of commit dce9c4e (model, fitted at each corner in the same `mod` run as the transistors). Row
sndr: at least 56 dB at ss_cold and ss_hot: met, 58.29 and 56.98 dB (the row reads the slow corners; the other three are
printed). Row sndr_stretch (62 dB): missed, printed, gates nothing. One 8192-clock record judges a bin to about +/-1 dB,
so the worst bin moves between runs with any small change of the fits (58.51 / 58.84 dB at ss_cold / ss_hot in the
CI run of 0d5a335, at the plan's scale of x2; 57.86 / 56.42 dB in the first CI run of the rescaled loop, commit
fcbf708, with h3 fitted from the loop record; 57.86 / 58.25 dB in that of dd348dd, with s2 and r2 still fitted); the ideal loop's own worst bin is 56.52 dB, and its figures
are the same at the plan's scale and at one third of it.

The sweep below is from the previous landing (commit 61b5595, its fitted parameters), not rerun on this circuit:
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

The model's bitstream at ss_cold at its worst judged bin, beside the ideal loop's (the SNDR records of `mod` in the CI
run of dce9c4e; `make plots`).

## Agreement with the transistors

One command bench a corner, `mod` (tools/model_bench.py mod): the fits, then the transistor modulator once
(benches/mod.sp: supply ramp, reset, 256 counted clocks at u = +0.25: density, power, summing-node common mode, and
the input, x1, x2 and dout saved), then the model, noiseless as the transistor run is, over the same 256 clocks from
reset, twice: in its own loop at the same DC input, `agree_pct_fs = 100 |u_model - u_transistors|` with u = 2 density
- 1 (so 2 % of full scale is 2.56 counts); and driven by the transistors' own input and decisions (read at the end of
each phase 1 and at mid phase 2) from the transistors' states at the first counted clock, so that one differing
decision cannot throw the comparison apart:
`x1_rms_pct_fs`, `x2_rms_pct_fs`, the rms of the state differences clock by clock in % of full scale (review of the
second landing, G5). The whole modulator is simulated once a corner.

| corner | transistors: density (count) | model: density (count) | agree_pct_fs | x1_rms_pct_fs | x2_rms_pct_fs | x1 / x2 largest difference (% of full scale) | power_mw | sum_cm_err_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0.6250 (160) | 0.6250 (160) | 0 | 0.01156 | 0.03177 | 0.02025 / 0.06396 | 1.333 | 18.28 |
| ss_cold | 0.6211 (159) | 0.6211 (159) | 0 | 0.004879 | 0.01181 | 0.009104 / 0.02796 | 1.158 | 15.67 |
| ss_hot | 0.6211 (159) | 0.6250 (160) | 0.7812 | 0.004898 | 0.01424 | 0.009319 / 0.03094 | 1.168 | 16.57 |
| ff_cold | 0.6250 (160) | 0.6250 (160) | 0 | 0.00331 | 0.009328 | 0.005501 / 0.02474 | 1.515 | 21.82 |
| ff_hot | 0.6250 (160) | 0.6211 (159) | 0.7812 | 0.01233 | 0.0385 | 0.02523 / 0.08427 | 1.519 | 22.72 |

From the CI run of commit dce9c4e (model against transistors, ota1 and ota2 extracted, the rest schematic). Row agree
(locked): at most 2 % of full scale at every corner: met, worst 0.78 % (one count) at ss_hot and ff_hot. Rows states_x1
and states_x2 (the project's, at most 1 %): met at every corner, x1 0.003-0.012 %, x2 0.009-0.039 % (x2 is at one
third of the plan's scale, and its differences with it: 0.025-0.17 % in the CI run of 0d5a335; the fit's residual and
the driven model's start were mended after the release landing, which read 1.06-1.08 % at the slow corners; design
review, H1). The summing-node common mode (sum_cm_err_mv, at most 50 mV) reads 15.7-22.7 mV, 5-6 mV more than at the
plan's scale with the wider reset gates. The ideal loop gives 160 at every corner.

## In-band error budget at -6 dBFS

Signal 0.045 V^2 (a sine of 0.3 V amplitude, differential). Each line is a power in the 390.6 kHz band referred to the
input, in V^2 and in dB below the signal. The amplifier lines are an **estimate from .noise** (int1_noise,
int2_noise: each OTA in its integrator frozen in phase 2, the noise of the charge kept on Ci; "Benches" gives the
derivation); kT/C is 4kT/(Cs1 OSR) at the corner's Cs1 and temperature; quantization is the ideal loop at the judged
bins. Against it, the SNDR that the model prints at the same corner.

From the CI run of commit dce9c4e: the noise lines are the model bench's own .noise runs at each corner (ota1 and ota2
extracted); the quantization line is the ideal loop (model, no parameters).

| corner | kT/C | amplifier 1 (estimate) | amplifier 2 (estimate) | thermal total | quantization, ideal loop: worst judged bin / median of 121 bins | sum | SNDR from the sum | SNDR the model prints (worst of four bins) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 8.58e-10 V^2, 77.2 dB | 8.46e-10 V^2, 77.3 dB | 1.64e-10 V^2, 84.4 dB | 1.87e-09 V^2, 73.8 dB | 1.00e-07 / 5.65e-08 V^2 (56.5 / 59.0 dB) | 1.02e-07 / 5.84e-08 V^2 | 56.45 / 58.87 dB | 58.29 dB |
| ss_hot | 1.2e-09 V^2, 75.7 dB | 1.26e-09 V^2, 75.5 dB | 2.28e-10 V^2, 83.0 dB | 2.69e-09 V^2, 72.2 dB | 1.00e-07 / 5.65e-08 V^2 (56.5 / 59.0 dB) | 1.03e-07 / 5.92e-08 V^2 | 56.42 / 58.81 dB | 56.98 dB |

Thermal noise (kT/C and both amplifiers) is 72-74 dB below the signal, 13-17 dB under quantization, and costs 0.1-0.2
dB. Quantization of the ideal loop dominates, and its spread from tone to tone (56.5-61.5 dB) is larger than every
other term together: the model's figures sit on the median line, not on the worst-bin line, because each judged bin is
a fresh draw once any term changes (see "The model"). The non-thermal terms that the fits carry (leaks, settling and
slew, swing, offsets, sampling-switch terms) cost about 0.06 dB on the mean of the 121-bin sweep at ss_cold (commit
61b5595's fits), inside the plan's allowance of 1 dB. ota2's share is 3-4 dB larger than at the plan's scale of x2
(87.1 and 85.5 dB in the CI run of 075ec41): its noise is referred to x1 through Cs2, now half as large.

The kit's poly resistors (rppd, rhigh; r3_cmc) make their 4kTR noise in `.noise` (a single rppd gave 1.000001 x 4kTR),
so the amplifier estimate includes ota1's nulling and CMFB resistors (about 17 % of ota1's held noise). Left out of
the estimate: ota1's noise in phase 1 as integ2 samples it, Cs2's and Cd2's kT/C beyond the model's ktc2 (first- and
second-order shaped), the references' noise, mismatch, flicker below 1 kHz.

## What the power manager reads

For the IP's user, who reads slowly varying voltages (a supply through a divider, a thermal diode) from the
decimate-by-32 words of the tone mode. Each figure names its run and view. The model figures come from `make words`
(tools/dc_words.py) on the parameter files that the CI run's `mod` bench fitted at each corner (dce9c4e; the noise
terms as fitted, seed 1): the bitstream from model/reudsm_model.sv, every word from
rtl/reudsm_decim.sv in Icarus; the ideal loop (the same model with no parameters, noiseless) beside it.

DC transfer of the tone mode, model, 41 DC levels over +/-0.9 of full scale, 256 valid words each (16-bit words,
LSB = 1.2 V / 65536 = 18.3 uV of differential input); gain error and offset of the best straight line through all
41, deviation from that line; word noise: the rms of the words about their mean, the worst level's beside:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| gain error over +/-0.9 (%) | -0.7380 | -0.7470 | -0.7735 | -0.6927 | -0.7136 | -0.8132 |
| gain error over +/-0.5 (%) | -0.4549 | -0.4675 | -0.4674 | -0.4243 | -0.4355 | -0.5478 |
| offset (uV) | -40.1 | -40.8 | -91.3 | 3.1 | -39.3 | 1.6 |
| largest deviation from the best line, +/-0.5 (uV) | 81.1 | 76.5 | 70.2 | 79.5 | 80.6 | 61.5 |
| largest deviation from the best line, +/-0.9 (uV) | 4444.9 | 4262.9 | 5517.5 | 3273.7 | 3794.9 | 2645.4 |
| word noise, rms over the 41 levels (uV) | 462.4 | 463.0 | 446.6 | 403.0 | 450.9 | 330.3 |
| word noise, worst level (uV) | 2271.2 | 2157.8 | 2008.1 | 1590.7 | 1937.7 | 927.2 |

The gain error is the resonator's: at DC the mean of x1's step is zero, so mean(v) = u - (g/a1) mean(x2) (review of
the second landing, G2). In the ideal loop it is -0.55 % within +/-0.5 of full scale and grows with the input as
mean(x2) grows (-0.81 % over +/-0.9 as one straight line; -0.74 % of reading at +/-0.75, -1.31 % at +/-0.9); a longer
decimation does not remove it. The fitted loops read 0.04-0.14 % less (-0.69 to -0.77 % over +/-0.9), mostly through
their a1d and g. The deviation from the best line, 2.6 mV over +/-0.9 in the ideal loop, is that growth of the gain
error; within +/-0.5 it is 70-81 uV (ideal loop 62). The fitted models read 3.3-5.5 mV over +/-0.9, with their words
at +0.9 far noisier than elsewhere (0.5-2.1 mV rms in the long records below, the noiseless ideal loop 0.5 mV): near
the edge of the loop's stable range, where its noise terms act; the records were not examined further. The word noise
of a decimate-by-32 word elsewhere (300-460 uV rms, about 20 LSB) is the second-order loop's shaped quantization noise left in a 390 kHz band: the tone mode reads a DC
level to about 20 uV only by averaging some 300 words (a 2.6 kHz reading rate). The monitor mode (Cg
open, decimation by 256; architecture, section 8), not built yet, is the mode for DC readings.

The offsets in the table (-91 to +3 uV) are the fits' nominal ones, without mismatch; the untrimmed offset under
mismatch, set by ota1 and the comparator (about 1.6 mV sd, "Offsets"), is an order larger and is the reading's main
fixed error in the tone mode.

Long DC records (2048 valid words, model, `make words`; the `make levels` inputs):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| +0.75: mean word | 24414.19 | 24405.69 | 24406.60 | 24421.96 | 24420.87 | 24394.27 |
| +0.75: error, % of reading | -0.6584 | -0.6930 | -0.6893 | -0.6268 | -0.6312 | -0.7395 |
| +0.75: word noise (uV rms) | 314.5 | 310.8 | 327.6 | 316.6 | 304.5 | 283.3 |
| -0.75: mean word | -24415.16 | -24407.07 | -24405.68 | -24422.60 | -24422.69 | -24395.30 |
| -0.75: error, % of reading | -0.6545 | -0.6874 | -0.6930 | -0.6242 | -0.6238 | -0.7353 |
| -0.75: word noise (uV rms) | 328.4 | 314.6 | 313.4 | 322.7 | 308.1 | 270.5 |
| +0.9: mean word | 29103.94 | 29058.50 | 29132.51 | 29144.42 | 29131.07 | 29106.56 |
| +0.9: error, % of reading | -1.3131 | -1.4672 | -1.2163 | -1.1759 | -1.2211 | -1.3043 |
| +0.9: word noise (uV rms) | 1678.5 | 2146.6 | 804.9 | 494.6 | 1096.9 | 509.6 |
| -0.9: mean word | -29144.67 | -29141.04 | -29138.92 | -29129.23 | -29143.55 | -29105.11 |
| -0.9: error, % of reading | -1.1750 | -1.1873 | -1.1945 | -1.2274 | -1.1788 | -1.3092 |
| -0.9: word noise (uV rms) | 540.8 | 531.9 | 584.8 | 1109.0 | 544.0 | 497.3 |

Idle tones at DC (1024 valid words, model): the largest spur of the words' spectrum in dB of full scale, and its
height above the local floor:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| u = 0: largest spur, dBFS / above the floor, dB | -82.0 / 2.7 | -81.0 / 4.3 | -80.1 / 4.4 | -82.9 / 3.1 | -79.3 / 5.4 | -80.8 / 7.4 |
| u = +0.001: largest spur, dBFS / above the floor, dB | -70.1 / 12.1 | -69.6 / 16.1 | -69.3 / 16.2 | -69.0 / 16.5 | -70.3 / 11.7 | -69.7 / 15.8 |
| u = +0.003: largest spur, dBFS / above the floor, dB | -70.3 / 16.0 | -71.0 / 15.5 | -70.7 / 15.3 | -71.2 / 14.6 | -70.9 / 13.9 | -70.6 / 13.9 |
| u = +0.01: largest spur, dBFS / above the floor, dB | -80.1 / 3.4 | -79.5 / 4.1 | -80.2 / 3.8 | -79.2 / 5.9 | -79.8 / 4.8 | -79.9 / 5.2 |
| u = -0.01: largest spur, dBFS / above the floor, dB | -78.9 / 5.9 | -79.4 / 4.6 | -80.2 / 5.4 | -81.4 / 2.5 | -79.7 / 3.8 | -78.1 / 4.5 |

Only small inputs (+0.001 and +0.003 of full scale) show a distinct tone, about -70 dBFS and 12-17 dB above the floor,
as the ideal loop does; elsewhere the largest spur is the noise hump, 2-6 dB above the floor.

Usable band of the words (review G3): SNDR of the decimate-by-32 words against tone frequency at -6 dBFS (coherent
tones, 390.6 kHz band), beside the bitstream's SNDR in the same band; the words' Nyquist frequency is the band edge,
noise from 0.39-1.17 MHz folds in and the sinc3 droops:

| tone | tt: words / bitstream | ss_cold: words / bitstream | ss_hot: words / bitstream | ff_cold: words / bitstream | ff_hot: words / bitstream | ideal loop: words / bitstream | tone's level in the words (dBFS) |
|---|---|---|---|---|---|---|---|
| 051.9 kHz | 60.88 / 58.30 | 61.29 / 58.88 | 59.31 / 56.95 | 60.63 / 57.58 | 60.29 / 58.64 | 61.29 / 58.25 | -6.25 |
| 100.7 kHz | 59.15 / 57.75 | 59.60 / 57.83 | 59.59 / 58.40 | 60.74 / 59.43 | 60.10 / 57.84 | 58.90 / 57.79 | -6.77 |
| 149.5 kHz | 59.12 / 58.99 | 58.74 / 59.26 | 59.60 / 59.07 | 59.55 / 59.37 | 58.82 / 59.26 | 59.38 / 59.02 | -7.64 |
| 198.4 kHz | 57.48 / 57.79 | 58.44 / 58.00 | 56.54 / 58.12 | 57.91 / 57.80 | 59.25 / 60.56 | 58.63 / 58.00 | -8.87 |
| 247.2 kHz | 56.30 / 58.29 | 56.77 / 57.95 | 56.94 / 59.31 | 56.15 / 58.76 | 55.76 / 57.11 | 55.94 / 57.07 | -10.47 |
| 296.0 kHz | 54.91 / 59.33 | 55.44 / 57.40 | 54.58 / 58.15 | 53.73 / 58.54 | 54.98 / 58.33 | 54.98 / 59.34 | -12.49 |
| 344.8 kHz | 51.97 / 59.00 | 52.34 / 59.25 | 53.39 / 58.26 | 53.21 / 59.65 | 51.37 / 59.51 | 51.93 / 57.45 | -14.97 |
| 381.5 kHz | 49.94 / 59.20 | 50.60 / 60.01 | 49.92 / 60.09 | 49.57 / 60.07 | 50.07 / 59.58 | 49.80 / 60.19 | -17.16 |

The specification's SNDR (56 dB) is the bitstream's (57.0-60.6 dB here at every corner and tone). The words hold 56 dB
to about 250 kHz; above that the sinc3's droop (the tone's level in the words: -10.5 dBFS at 247 kHz, -17.2 dBFS at
381 kHz for a -6 dBFS input) and the noise folded from 0.39-1.17 MHz take them to 54-55 dB at 296 kHz and 50-51 dB at
the band edge. The words' usable band at 56 dB is therefore about 250 kHz; a user who needs the whole 390 kHz band reads the
bitstream or decimates with a flatter filter.

Start-up latency: `valid` rises with the third word after reset, the first whose whole 94-clock window follows it
(edge 96, 3.84 us after the first sample; G4); an input step settles fully in three words (the sinc3's window). The
modulator itself leaves reset at the end of the first p1 after release, with the first decision +1 (design review R4).

DC supply rejection: ota_offset (each OTA in a resistive DC loop) at 1.08 and 1.32 V, tt, 10 fixed-seed mismatch
samples, ota1 and ota2 extracted (`signoff sim signoff/reudsm.toml ota_offset --corner tt --at vdd=1.08,1.32
--samples 10`, the release landing's tree): the untrimmed offsets move by at most 6.7 uV (ota1) and 10.4 uV (ota2) over the
0.24 V of supply, 91 and 87 dB. ota1's reaches the bitstream as -(1 + g/a1) Vos1 ("Offsets"), ota2's only through the
first integrator's leak: the supply moves the reading by well under one 16-bit LSB. The references come from the
user's bench and set full scale directly: the reading follows VREFP - VREFN one for one.

References: the DAC draws from VREFP (and returns to VREFN), per clock, Cs1 x 0.3 V (1 - u) or (1 + u) on each side,
on average 3.75 uA x (1 - u^2) at 25 MHz, plus 0.47 uA for Cd2 (62.5 fF through 0.3 V each clock), on top of the
VCM divider's 60 uA (loop equations; an estimate). Each clock moves up to 0.3 pC a side in steps at the p2d edge.
Every bench in this tree, and every figure in this datasheet, feeds each reference through 5 ohm with 100 pF of
decoupling: the step is then 3 mV and settles with a 0.5 ns time constant, 36 time constants in the 18 ns window.
A source of about 3 kOhm without decoupling fails: the VCM divider's 60 uA flows through each reference's source
resistance and lowers VREFP - VREFN at the pins, and full scale with it. Every figure here holds with 5 ohm and 100 pF
on each reference.

Input: each side samples 0.5 pF (Cs1) in phase 1 through a bootstrapped switch, from the bottom-plate level left by
the previous phase 2 (the DAC reference). The switched load is 0.5 pF a clock, 80 kOhm a side at 25 MHz for a
changing input; at DC its mean current is zero, since the mean DAC level equals the input (loop equations). Every
bench drives the input through 100 ohm. As an estimate from settling alone (the charge moved each clock must settle
within phase 1, 19 ns, to better than the 16-bit LSB), a source of R ohm without decoupling must keep R x 0.5 pF
under 2 ns, about 4 kOhm; a higher-impedance source (a divider) wants a decoupling capacitor at the input of at least
several hundred times Cs1 (the kick 0.5 pF x 0.6 V is then under 1 mV before the source restores it). Not simulated
in this tree.

## The monitor mode's DC transfer

The monitor mode (architecture, section 8) is not built as a circuit yet: the `mode` pin, ota1's choppers and Cg's
switches held open are on the pending list (`monitor_mode`). What is built: the decimator's ratio 256 ("Decimator") and
the DC figures that the plan takes from the model (review of the monitor-mode plan, A4). `mod` runs tools/mon_dc.py at
every corner on the model it has just fitted: Cg open (g = 0), the noise on (kT/C and the amplifier estimate from
`.noise`), from reset at 13 DC levels over +/-0.75 of full scale, each 51 words of ratio 256 long, every word from
rtl/reudsm_decim.sv in Icarus with `mode` high; the first three words after reset are dropped (two never valid, one
while the loop leaves its reset state), 48 counted. Figures: the best line through the 13 mean words (its slope against
1 is the gain error, `mon_gain_err_pct`, its magnitude; its intercept `mon_offset_uv`), the largest distance of a mean
word from that line (`mon_inl_uv`), and the rms of the words about their level's mean, pooled (`mon_noise_uv`); the
same for the ideal loop with the same noise (`mon_ideal_*`: 0.0003-0.0005 % and 3.3-4.2 uV, the method's own floor: the
mean of 48 words carries about 2 uV of word noise). With g = 0 the loop's DC gain is a1/a1d exactly, so the gain error
is the fitted a1 against a1d, with the input's cubic term h3 bending the line.

The cause of a1d below a1 (A4), found with fit_loop at tt and ff_hot on the extracted OTAs:

| fit_loop at | a1/a1d - 1, tt | a1/a1d - 1, ff_hot |
|---|---|---|
| as landed (references 5 ohm, Cs1's phase-2 top-plate switch 8/0.13) | +0.163 % | +0.257 % |
| references through 1 mOhm | +0.064 % | +0.149 % |
| references through 1 mOhm, top-plate switch 2/0.13 | +0.007 % | +0.012 % |
| references through 1 mOhm, top-plate switch 3/0.13 | - | +0.025 % |
| references 5 ohm, top-plate switch 2/0.13 | +0.105 % | +0.120 % |
| references 5 ohm, top-plate switch 2/0.13, the VCM divider 4 times longer (15 uA) | loop stalled after reset | +0.040 % |
| references 5 ohm, top-plate switch 3/0.13, the VCM divider twice as long (30 uA) | +0.069 % (ss_cold: integ1 did not start) | +0.076 % (ff_cold +0.100 %) |

Two causes. (1) The phase-2 top-plate switch's channel charge: when it opens, its charge splits between the summing
node and Cs1's top plate, and the split follows the impedance behind Cs1, which is the DAC's PMOS switch to VREFP on one
side and its NMOS switch to VREFN on the other, swapped with the decision; so the summing node gets a charge in step
with v, a DAC gain error. It grows with the switch's width and the edges' speed (the fast corners). Mended: the switch
is 3/0.13 (8/0.13 before; 800 ohm at ss_cold, its time constant with Cs1 0.4 ns): +0.025 % left at ff_hot; ota1's
margins held (pm 78.8-96.8 deg, CM 62.4-85.5), integ1's settling 11.11 ns at ss_cold and 11.31 at ss_hot (10.26 and
10.63 before; slew 2.6-2.8 ns against 1.5). (2) The references' droop: the VCM divider in the bias cell draws 60 uA
from VREFP into VREFN; through the bench's 5 ohm per reference that is 0.3 mV on each, 0.6 mV of the 0.6 V
differential reference, 0.1 %, seen by the DAC (a1d) and not by the input (a1). Not mended: a divider four times longer
cut it to 0.03 % at ff_hot but the loop stalled for the first clocks after reset at tt in fit_loop (VCM behind 10 kOhm
with 6 pF, not looked into further), and one twice as long (30 uA, 0.05 %) left integ1 unstarted through fit_loop's 41
clocks at ss_cold (x1 read 0 at every clock): a slower VCM is a start-up hazard, so the divider stays. A power manager whose reference has a lower output impedance sees less: the error
is 2 R_ref x 60 uA / 0.6 V.

Figures at each corner (model, fitted in the same run as the transistors; the CI run of commit dce9c4e, `mod`):

| figure | limit (project rows) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain error (mon_gain_error) | <= 0.1 % | 0.093 | 0.076 | 0.075 | 0.127 | 0.116 |
| deviation from the best line (mon_dc_linearity) | <= 30 uV | 4.5 | 6.2 | 8.7 | 5.8 | 9.3 |
| word noise, rms (mon_word_noise) | <= 25 uV | 13.7 | 12.2 | 13.9 | 13.7 | 15.6 |
| offset | - | -1.9 | -3.6 | -6.4 | -2.9 | -5.9 |

uV unless marked. The gain error is missed at the fast corners by the references' droop (pending list); the deviation
from the line, 4.5-9.3 uV, stands against the ideal loop's 3.8-4.6 uV with the same noise (the method's floor): the
rest is integrator 1's leak and gain drop over the swing (p1, r1); the input's own terms (h2, h3 from fit_input) are
under 1e-5. The word noise is kT/C and the amplifiers' estimate, the ideal loop's with the same noise within 0.6 uV. ota1's offset is not in these figures: the model's o1 is
the fit's, with no mismatch; the chopped offset is a transistor bench not built yet.

## Decimator (make decim)

rtl/reudsm_decim.sv, synthesisable SystemVerilog: sinc3 (differential delay 1) with one 26-bit adder chain, three
integrators at the input rate and three combs evaluated at the word strobe. Its input `mode` sets the ratio R: low, the
tone mode, R = 32 (H(z) = ((1 - z^-32) / (1 - z^-1))^3, 94 taps, gain 2^15, words at 781.25 kHz); high, the monitor
mode (architecture, section 8), R = 256 (766 taps, gain 2^24, words at 97.66 kHz). At R = 32 the sum is the word; at
R = 256 the word is the sum over 2^9, rounded to nearest with halves up (2^8 added before an arithmetic shift). Full
scale maps to +/-32768 at both ratios, so the 16-bit word's code is 1.2 V / 65536 = 18.31 uV of the +/-0.6 V full scale;
the word saturates at +32767 and -32768. Registers wrap modulo 2^26 (2 + 3 log2 256 bits for a +/-1 input; 25 bits wrap
+2^24, a constant +1 stream, to -2^24), so every comb result comes out exact.

| port | direction | width | function |
|---|---|---|---|
| `clk` | in | 1 | 25 MHz, the modulator's clock; every register on its rising edge |
| `rst` | in | 1 | synchronous, active high; a restart (below) |
| `mode` | in | 1 | low: ratio 32 (tone mode); high: ratio 256 (monitor mode); a change seen at an edge is a restart |
| `din` | in | 1 | the bitstream, the modulator's `dout`: 1 = +1, 0 = -1; read at each rising edge outside a restart |
| `dout_word` | out | 16 | two's complement word, held between strobes; 0 after a restart and through the two start-up words; saturates at +32767 and -32768 (second review, case 3) |
| `valid` | out | 1 | high for the one clock after a new word is registered, from the third word after a restart on (the first whose whole window follows it; review of the second landing, G4; review of the monitor-mode plan, A5) |

A restart is a reset, or a change of `mode` seen at a clock edge: the phase counter, the integrators, the comb delays,
the start-up count, the word and `valid` are cleared as by reset, and the sample at that edge is dropped. The word in
progress when `mode` changes is never given, and the two words after the restart, whose windows reach back before it,
are held low: three words in all (A5), after which every word is a whole window of one loop at one ratio.

| timing | value |
|---|---|
| word k | y[k] = sum_j h[j] x[Rk + R - 1 - j], h = three R-sample boxcars convolved, x[n] = +/-1 and 0 before the first sample after a restart; registered at rising edge Rk + R (edge 0, the first after the restart, reads x[0]); `valid` high from that edge to the next |
| start-up words | k = 0 and 1: their windows reach back before the restart (partial sums); not flagged, `dout_word` stays 0 |
| first valid word | k = 2, at edge 3R after the restart: edge 96 (3.84 us) at R = 32, edge 768 (30.72 us) at R = 256 |
| word period | R input clocks: 1.28 us at R = 32, 10.24 us at R = 256 |
| delay from a window's centre to its word | 47.5 input clocks at R = 32, 383.5 at R = 256 |
| codes | constant 1 -> +32768, read as +32767; constant 0 -> -32768; a stream of mean m -> 32768 m (1101 repeated: +16384) at both ratios |
| `din` | sampled at the rising edge; the modulator's `dout` changes just after that edge, so each edge reads the decision of the previous clock |

Checks, each a command bench of signoff/reudsm.toml run once (no corner bears on them):
- `decim` (benches/decim_tb.sv, Icarus): the decimator beside the behavioural model. The bench builds h for R = 32 and
  256 (and checks that its sum is R^3), restarts its own count on a reset or a change of `mode`, and checks `valid` at
  every clock (high exactly at the strobes from the third word after each restart, low elsewhere); every valid word
  against a direct convolution of the recorded bitstream with h, rounded and saturated as above. Cases: the streams of
  tests/cases/ at each ratio (constant +1 and -1, 1101 and 0100: +/-32767, -32768, +/-16384, written as numbers), a
  reset in mid-block at each ratio (the words after it written as numbers; the RTL before G4 gave 17 failures on the
  ratio-32 case), changes 32 -> 256 and 256 -> 32 off a block boundary (written as numbers), an alternating stream
  whose ratio-256 words land exactly half way (128, 129, -128, -127; truncation gives 127, 128, -129, -128), the model
  at DC +0.25 and with a -6 dBFS tone at each ratio, and a model run with three changes of `mode`, one of them a
  one-clock pulse. Prints `failures`. Scratch copies of the RTL with a restart only on a rise of `mode`, none on a
  change, truncation, 25-bit registers, `valid` one word early or the phase counter not cleared each gave failures.
- `decim_reset` (benches/decim_reset_tb.sv, Icarus): two decimators from an unknown state, one reset in the tone mode
  and then switched to the monitor mode, the other the other way; every output bit checked for X or Z at each of 1504
  clocks. Prints `x_outputs`.
- `decim_flow` (flow/run.sh): the stock OpenROAD-flow-scripts on ihp-sg13g2, sg13g2_stdcell (flow/config.mk,
  flow/constraint.sdc: 40 ns clock, 0.2 ns uncertainty, inputs `rst`, `mode` and `din` and the outputs 0-10 ns about the
  clock), repaired at the slow and fast corners (CORNERS = slow fast); then the worst slack in one OpenROAD session per
  corner (slow 1.08 V 125 C, fast 1.32 V -40 C Liberty) with `set_timing_derate -early 0.95 -late 1.05` on the flow's
  extracted parasitics (the platform has one set of RC rules). Prints `route_violations` and the four slacks.
- The planted logic fault tests/faults/decim_sat_bound.patch (the positive bound written one above the largest 16-bit
  code) must make `decim` fail; signoff runs it in CI.

Before CI, on this RTL (make decim-bench, decim-reset and decim-flow, scratch folders): failures = 0 (ratio 32: 268 words
checked, 24 held low; ratio 256: 119 checked, 22 held low), x_outputs = 0 (1504 clocks), 1131 generic cells after
synthesis (675 at ratio 32 alone), 185 flip-flops; route_violations = 0, setup / hold slack 22.736 / 0.465 ns at the
slow corner and 26.845 / 0.078 ns at the fast corner (5 % derate), the paths from `mode` 26.4 / 0.537 ns at the slow
corner; die 300.77 x 300.77 um, 2309 cells placed (fill excluded), 42 % of the core; the planted fault gave 40
failures. The CI figures are in "Figures by corner".

## Area

`make area` (tools/area.py): ota1 and ota2 as drawn; every other block an **estimate** from its devices: transistor and
resistor footprints (source/drain contacts, poly end caps) times the overhead that the drawn OTAs needed for their own
devices (their drawn area less their capacitors, over their devices' footprints: 6.54 since the redraw, 3.55 before),
capacitors at their own footprint (MIM with its bottom-plate margin), kit logic cells at a 70 % row utilisation.

From `make area` on the release landing's circuit (commit f8581da):

| block | devices um^2 | capacitors um^2 | logic cells um^2 | estimate um^2 |
|---|---|---|---|---|
| bias | 248 | 4122 | 0 | 5743 |
| clkgen | 0 | 0 | 517 | 739 |
| integ1 (ota1 drawn inside, 14 468) | 2257 | 6734 | 0 | 20094 |
| integ2 (ota2 drawn inside, 12 781) | 1805 | 3224 | 0 | 16442 |
| quantizer | 54 | 0 | 24 | 389 |
| dacsel | 0 | 0 | 74 | 106 |

Whole modulator: about 43 500 um^2 (0.044 mm^2), of which ota1 and ota2 are 27 249 um^2 as drawn and the rest an
estimate (27 700 um^2 at the last landing). Most of the growth is the drawn OTAs' own (their capacitor columns and the
spacing of the CMFB nets) and the overhead factor that the estimate takes from them, which inflates the undrawn blocks'
share too; the estimate is pessimistic for blocks without a CMFB. The decimator is not in this figure: its routed
block is 245.8 x 245.8 um (decim_flow; see "Decimator").

## Layout of ota1 and ota2

![ota1 layout](ota1_layout.png) ![ota2 layout](ota2_layout.png)

Both OTAs are drawn by layout/ota1.tcl (Magic Tcl with the kit's device generators; `OTA=ota1` or `OTA=ota2`, one size
table per OTA; `make layout`): rows of devices around routing channels, one Metal3 track a net in a channel. The input
pair is a two-dimensional common centroid of 2 x 10 two-finger units (ABBAABBAAB over BAABBAABBA) with dummies; the
first-stage loads M3A/M3B are interleaved finger by finger with dummies; the second stages sit side by side in one
orientation; the CMFB pairs are each ABBAABBAABBA; MX, MY and MYM share one n-well (XYYXXYYX with dummies); the Miller
capacitors are the same size and orientation. Redrawn in the release landing (commit f8581da) for the CM loop (review G1): the capacitors stand
in a column of their own beside the rows, over no wiring (the Miller capacitor CCB's bottom plate lay over the CMFB rows
and coupled 13 fF from outn into sb1); the series rppd units of RC and RG are meanders whose inner nodes never reach a
channel, the RG chain ends next to MX/MY (gy 33 fF of wire, 46 before); CMFB tracks and risers keep 1.2 um from other
nets, and a vss riser stands between the signal risers and the CMFB's. The largest couplings left on the CMFB nets are
x-y 14.1 fF and sa1-x 8.2 fF (18.7 before); d2-outn, vcmfb-outn and gy-z2 are below 1 fF (19.4, 13.6, 10.4 before).
Channels, bottom to top: K2 the CMFB pairs; K3 their tails, MYM, the CMFB's resistor chains and MX/MY; K1 the second stages and first-stage loads; K4 the input pair; K5 the output sources; each device's drains and sources are strapped on Metal3 across its fingers, its gate strip (Metal2) and straps (Metal4) drop straight into its channel, and a net in several channels or on a capacitor has one Metal4 riser in the right margin. Substrate and well ties run along every row. ota2 has ota1's finger counts and lengths at half the widths, with its own
resistor and capacitor sizes.

Area (bounding box, signoff's area_um2): ota1 107.1 x 135.0 = 14 468 um^2 (8647 before the redraw: the capacitor
column and the wider spacing of the CMFB nets cost the difference), ota2 94.6 x 135.0 = 12 781 um^2. DRC is the kit's
KLayout deck through signoff (zero errors), LVS Magic and netgen through signoff (match), for each.

Extracted beside schematic (int1_ac, int1_step, int2_ac, each OTA in its integrator; schematic without wire loads):

| figure | view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| int1_ac.gain_db (dB) | schematic | 69.62 | 67.14 | 65.02 | 71.27 | 67.73 |
| | extracted | 69.62 | 67.14 | 65.02 | 71.27 | 67.72 |
| int1_ac.ugf_mhz (MHz) | schematic | 219.2 | 238.4 | 148.1 | 258.1 | 171.1 |
| | extracted | - | 222.3 | 141.7 | - | - |
| int1_ac.pm_deg (deg) | schematic | 95.81 | 103.7 | 96.53 | 91.36 | 85.72 |
| | extracted | 87.31 | 94.37 | 89.23 | 82.35 | 77.9 |
| int1_ac.cm_pm_deg (deg) | schematic | 83.58 | 89.77 | 78.89 | 80.77 | 68.87 |
| | extracted | 77.98 | 85.49 | 74.84 | 73.74 | 62.36 |
| int1_step.settle_ns (ns) | schematic | 9.268 | 10.75 | 11.69 | 7.548 | 8.138 |
| | extracted | 8.598 | 10.32 | 10.82 | 6.788 | 6.318 |
| int2_ac.pm_deg (deg) | schematic | 98.24 | 107.5 | 100 | 94.41 | 89.86 |
| | extracted | 89.82 | 98.71 | 92.24 | 85.36 | 81.24 |
| int2_ac.cm_pm_deg (deg) | schematic | 78.25 | 85.46 | 73.81 | 74.96 | 62.56 |
| | extracted | 68.3 | 77.26 | 66.49 | 62.87 | 51.76 |

Extracted: the CI run of commit 075ec41 (ota1_ugf is judged at the slow corners only there). Schematic: `signoff sim
signoff/reudsm.toml int1_ac int1_step int2_ac --schematic` at the five corners on the same circuit. Both describe ota2
with RCA and RCB at 54 k; with 62 k (commit c766d78) the CI run of 32effe5 reads ota2 extracted pm_deg 89.77, 98.66,
92.19, 85.32, 81.21 and cm_pm_deg 69.81, 78.6, 68.32, 64.32, 53.64 deg at the five corners, and int1_step (its start
moved, design review H6) 8.528, 10.26, 10.64, 6.758, 6.258 ns. The layout now costs
ota1 6.5 deg of CM margin at ff_hot (68.9 -> 62.4; 16 deg before the redraw) and ota2 about 11 deg (62.6 -> 51.8): ota2's
wiring is as long as ota1's at half the device capacitance (Design failures, "ota2 extracted: CM phase margin").

## Plots

![loop gain](int1_ac_loop.png)

Differential loop gain of ota1 in its integrator, frozen in phase 2 with its feedback network and next stage attached
(int1_ac, tt, ota1 and ota2 extracted; `make plots` after the CI run of dce9c4e, int1_ac's deck from that run rerun
with its loop gain written).

![states](mod_states.png)

The two integrator states and the decision over the first 40 counted clocks at u = +0.25 (mod, tt, ota1 and ota2
extracted, the states that mod's deck wrote in the CI run of dce9c4e); x2 is at one third of the plan's scale. The
model's output spectrum at ss_cold is in "The model" above.

## Power

Average power over the 256 counted clocks of `mod` (u = +0.25, 25 MHz), delivered by each source, from the CI run of
commit dce9c4e (ota1 and ota2 extracted, the rest schematic; the same to 1 uW in that of dd348dd):

| source | tt | note |
|---|---|---|
| supply vdd | 1.250 mW | ota1 0.79 mW and ota2 0.40 mW of it (int1_ac, int2_ac operating points); clocks, DAC controls, quantizer and bias the rest |
| vrefp | 0.057 mW | the VCM divider (60 uA at 0.9 V) and the DAC's charge |
| vrefn | -0.019 mW | absorbs the divider's current at 0.3 V; counted by its magnitude |
| iref | 0.007 mW | 10 uA at the bias diode |
| total (row power) | 1.333 mW | limit 3.2 mW; 1.158 mW at ss_cold, 1.519 mW at ff_hot (the same run, not judged there) |

## Benches

What each of these decks drives and loads, its analysis, and what it prints. Every deck runs at the corner's supply and
temperature with the configuration's `method=gear reltol=1e-4` unless it says otherwise; sources have a real impedance,
and the parts that only a bench holds (named below) stand outside the IP's blocks. `decim`, `decim_reset` and
`decim_flow` are under "Decimator".

**int1_ac.** ota1 in integ1's own switched-capacitor network (integ1_sc), frozen in phase 2: p2, p2d, dp, p1b, p1db, dnb
and rstb tied to the supply through 100 ohm, p1, p1d, dn, p2b, p2db, dpb and rst at 0. References through 20 ohm, input
and x2 at 0.6 V through 100 ohm, the bias cell on 10 uA. Load: integ2 frozen in the same phase (its x1 bootsw off) and
the modulator's 15 fF x1 wire. Four copies, each with its own supply, references and bias cell so that they cannot
couple: A1 and A2 break the differential loop at the OTA's input pins (between summing node and gate) with a series test
voltage (1 V) and a shunt test current (1 A), and give the loop gain by Tian's double injection, exact for a bilateral
break point, T = -1 / (1 - 1 / (2 (A D - B C) + B + C)) (A, C the series sources' currents, B, D the gate voltages of A1
and A2); copy B holds the outputs at +/-0.25 V a side (0.85 / 0.35 V); copy C drives the OTA's vcm pin, which the
two-pair CMFB compares exactly where it compares the output common mode, so the output CM response is H = T/(1 + T) and
the CM loop gain T = H/(1 - H), with every load of the loop in place (the bias replica MCR sees VCM only through its 10
MHz RF-CF low-pass, so near the 30-50 MHz CM crossover mostly the pairs do; the nearer that pole, the less exact T).
Bench only: 1 TH inductors hold the floating summing nodes (of the OTA under test and of the loading integrator) at
their DC point and are open above 1 Hz; through them a weak servo (10 Meg / 90 Meg: gates = 0.9 Vsv + 0.1 x the opposite
output) sets summing nodes at 0.3 V and outputs at 0.6 V (+/-0.25 V in copy B) whatever the OTA's offset; the test
sources. A frozen integ2 whose summing nodes were left to off-switch leakage failed the operating point. One operating
point (nodesets at the balanced point), then one AC analysis, 1 Hz - 10 GHz at 20 points a decade. Prints gain_bal_db
(A1 at 1 Hz), gain_sw_db (copy B), gain_db (the lower), ugf_mhz (A1's OTA gain crossing 1), loop_ugf_mhz, pm_deg (180 -
|phase T| at |T| = 1), cm_ugf_mhz, cm_pm_deg, and from the operating point ota_mw (copy A1's OTA alone), vod_sw_mv,
ocm_mv, ocm_sw_mv, vcm_mv.

**int2_ac.** The same for ota2 in integ2_sc. Load: the quantizer (clkq low, the StrongARM in reset with its input pair
as the load; rst low), integ1 frozen in phase 2 with its Cg branch's x2 gates off and its summing nodes held as above,
and the 15 fF x2 wire. Prints pm_deg and cm_pm_deg, and for reading the gains, ugf_mhz, loop_ugf_mhz, cm_ugf_mhz and the
operating point.

**int1_noise.** An estimate: ngspice has no periodic noise analysis and its devices are silent in transient. integ1
frozen in phase 2 as in int1_ac, with ota1 closing its loop (not broken), loaded by integ2 frozen in the same phase and
the 15 fF x1 wire, at the balanced point; the summing nodes held as in int1_ac with noiseless servo resistors, every E
source noiseless. What the integrator keeps: when phase 2 ends, the top-plate switches of Cs1 and Cg open, and the
charge Q of the island they leave (summing node, Ci1 plate, OTA gate, wires) is carried on, x1 = -Q/Ci1 + constant. The
island conducts only through those switches, so its charge noise is minus that of the top plates on their far side; node
`held` forms e1p - e1n, e1p = [Cs1 (v(tp1p) - v(bp1p)) + Ctp v(tp1p) + Cg (v(tgn) - v(bgn))] / Ci1, with Ci1 1999.5 fF,
Cs1 499.8 fF, the 3 fF top-plate wire Ctp and Cg 38.45 fF at cap_typ (the ratios move by under 0.1 % at cap_wcs and
cap_bcs). With the OTA's input noise vn alone e1 = -vn (Cs1 + Ctp + Cg)/Ci1: the part of the output noise that the
summing node carries itself does not stay, so the output noise over a1 would overstate it. Phase 2 (18 ns) is several
closed-loop time constants, so the held variance is the `.noise` spectrum of `held` integrated over 1 kHz - 10 GHz.
Referral: in phase 2 the input is present only as the charge it left on Cs1, a source in series with Cs1's bottom plate,
where the DAC reference sits; VSIG drives integ1's DAC references differentially (VREFP + vsig/2, VREFN - vsig/2), so
the gain from VSIG to `held` is a1 = Cs1/Ci1 (a1_gain, at 1 kHz) and e1/a1 is the noise added to u each clock
(amp1_all_vn_uv, V rms differential; amp1_all_vn_fs, over 0.6 V). In band: white sampled noise keeps 1/OSR of itself in
the 390.6 kHz band; the low-frequency part (ota1's flicker, its corner near 0.5 MHz at tt) is not aliased and is added
as the input-referred density integrated over 1 kHz - 390.6 kHz (amp1_all_lf_v2): amp1_all_inband_v2 = (e1/a1)^2 / OSR +
amp1_all_lf_v2 (the white floor inside the band counted twice: a few %), amp1_all_inband_db below the -6 dBFS sine's
0.045 V^2, amp1_all_vn_eq_fs = sqrt(OSR amp1_all_inband_v2) / 0.6, the white noise a clock that puts the same power in
band. For comparison, ktc_inband_v2 = 4kT/(Cs1 OSR) (and _db) at the run's temperature and Cs1 (cs1_pf, read from the
capacitor). Not counted: ota1's phase-1 noise, which integ2 samples and which is first-order shaped. One operating point
and three `.noise` runs (the differential output for comparison, out1_all_uv; `held` over 1 kHz - 10 GHz, held1_all_uv;
`held` over the band). The *_all figures hold every device of the frozen circuit (the kit's rppd and rhigh make 4kTR
noise in `.noise`); benches/noise_split.py splits the deck's summaries by device (int1_held.raw, int1_lf.raw) by
top-level instance and prints ota1's own share (instance xota): amp1_vn_uv, amp1_vn_fs, amp1_lf_v2, amp1_inband_v2,
amp1_inband_db, amp1_vn_eq_fs, amp1_share_pct, and sw1_vn_uv (integ1's switches in phase 2, referred to u: near the
phase-2 half of the kT/C). ngspice 45 stores a wrong device total for OSDI devices (PSP, r3_cmc), so each device is
summed from its generators, and the sum must equal the run's total to 0.5 % or the script exits 1. Also printed: ota_mw,
ocm_mv, vod_mv, temp_c.

**int2_noise.** The same construction for ota2 in integ2 frozen in phase 2, loaded by the quantizer (clkq low), integ1
frozen in phase 2 (its x2 gates off, summing nodes held) and the 15 fF x2 wire. `held` forms e2p - e2n, e2p = [Cs2
(v(tp2p) - v(bp2p)) + Ctp v(tp2p) + Cd2 (v(tdp) - v(bdp)) + Ctd v(tdp)] / Ci2, with Ci2 750.2 fF, Cs2 125.1 fF, Cd2
62.5 fF and the 2 fF top-plate wires Ctp, Ctd at cap_typ. Referral to x1: Cs2's bottom plate is tied to VCM in phase 2
through the network's single vcm port, shared by both sides, so no differential source can stand there; Cd2's bottom
plate, on the DAC references in phase 2, is the same construction one capacitor over: VSIG drives integ2's DAC
references differentially, the gain to `held` is b2 = Cd2/Ci2 (b2_gain), and a2 = b2 Cs2/Cd2 (a2_gain; 125.12/62.46, the
same at every capacitor corner to 0.1 %). e2/a2 is the noise added to x1 each clock (amp2_all_vn_uv, amp2_all_vn_fs),
the figure the model adds to x1. In band at u it is first-order shaped by integ1: a white sequence keeps pi^2/(3 OSR^3)
of itself after |1 - z^-1|^2, so amp2_all_inband_v2 = (e2/a2)^2 pi^2/(3 OSR^3)/a1^2 + amp2_all_lf_v2 with a1 = 0.25. The
low-frequency part is shaped the same way, by |1 - z^-1|^2, within 0.1 % of (2 pi f/fs)^2 in band: node `lfo` is (1/fs)
d(held)/dt (1 nF into a 0 V source, read through a noiseless 40 ohm transresistance: j w 40 ns v(held)), and its noise
over 1 kHz - 390.6 kHz over (a2 a1)^2 is amp2_all_lf_v2. Prints b2_gain, a2_gain, out2_all_uv, held2_all_uv,
amp2_all_vn_uv, amp2_all_vn_fs, amp2_all_lf_v2, amp2_all_inband_v2, amp2_all_inband_db and the operating point;
noise_split.py int2 prints amp2_vn_uv, amp2_vn_fs, amp2_lf_v2, amp2_inband_v2, amp2_inband_db, amp2_share_pct.

**quant.** clkgen, the quantizer and dacsel from a 25 MHz clock (150 ps edges, 100 ohm), the supply ramped from 0 in 50
ns, reset released at 130 ns (phase 2; the first p1 after it is held off clkq). The quantizer sees -1, +1, -1, +1, -1,
+1 mV from 50 ohm a side at 0.6 V common mode, set mid phase 2 with 200 ps edges (decisions at 180-380 ns, each flipping
dout; the preset q = 1 makes the first -1 mV a change), then 0 V (decisions at 420 and 460 ns). Loads: p1, p2 and their
complements 100 fF (about 16 NMOS switch gates of 2-4 um and wire), the late phases and their complements 175 fF
(transmission gates and the four bootsw clock inputs), rsto and rstob 40 fF, dacsel's dp, dn 40 fF and dpb, dnb 60 fF
(both integrators' reference switches), dout 10 fF (a decimator input). One transient, 482 ns at 0.5 ns largest step
(at 0.1 ns, 16 % more CPU, the delays were the same to 0.6 ps at ss_cold). Prints
resolve_ns (the longest of the six 1 mV delays, p1 rising to dout crossing, 50 % to 50 %), tie_ok (q and qb more than
0.8 VDD apart at the end of each phase 1 at 0 V), nonov_ns (p2d fall to p1 rise and p1d fall to p2 rise, the smaller),
late_ns (p1 to p1d), p2w_ns and p1w_ns (phase widths, 50 % to 50 %; phase 2 is the integrators' settling window) and
held_ok (clkq low through the first p1 after release and high in the next; design review R4).

**quant_offset.** The comparator's untrimmed input-referred offset, by a binary search over 12 single decisions that
starts over +/-40 mV and ends 0.02 mV wide. Each decision is one 35 ns transient from the same start (mismatch is kept
across alterparam and reset; KLU): a DC differential input vid about 0.6 V from 50 ohm a side, with 30 fF a side for
ota2's output node (Ci2's bottom plate and wire); rst presets q = 1 and is released at 5 ns, clkq (150 ps edges, 50 ohm)
rises at 10 ns, and q is read at 35 ns: q = 1 means the comparator took vid as above its threshold. q is loaded by
dacsel (idle: p2d low, rstb high), dout by 10 fF. Prints comp_vos_mv, signed, the input difference inp - inn at which
the decision turns; a decision run that gives no value prints nothing, which voids the run.

**ota_offset.** The untrimmed input-referred DC offset of ota1 and ota2. Each OTA's outputs feed its inputs crosswise
(outp to inn, outn to inp, the integrators' sign) through 1 MOhm, and each input has 1 MOhm to ground: the inputs sit at
half the output level, 0.3 V, the summing nodes' operating point. The loop holds the differential output at 2 Vos, and
the OTA then has Vos + 2 Vos/A across its input pins (A >= 60 dB: error <= 0.2 %). Both OTAs run from one bias cell on
10 uA, which sinks their 20 and 10 uA and makes VCM, with the references through 5 ohm and 100 pF; each output carries
the next stage's sampling capacitor and wire (0.3 pF for ota1, 0.1 pF for ota2; at DC the integrators' capacitors and
open switches load nothing). Bench only: the four 1 MOhm resistors per OTA, ideal (no mismatch of their own). One
operating point. Prints ota1_vos_mv and ota2_vos_mv (signed, inp - inn at which the differential output is zero) and
each OTA's output common mode; under mismatch (`signoff sim --samples N`) each sample is one draw.

**mod_over.** Recovery from overload (`make levels`), the whole modulator on transistors as `mod` drives it (supply and
references ramped together, bias current, clock, reset for 4 clocks, dout load; benches/mod_drive.inc). The input is u =
+1.2 of full scale (0.96 / 0.24 V, beyond the references) from the release for 32 clocks, then +0.25 from 1570 ns (mid
phase 2), 100 ohm a side, 200 ps step. One transient, sampled every 40 ns from the release at 290 ns (mid phase 2), at
reltol 1e-3, abstol 1e-10, vntol 1e-6 and trtol 10, as `mod`. Prints density and ones_count over samples 33-288, the 256
clocks after the step (the ideal loop, unbounded, gives 160/256 after the same sequence), and writes the input, both
states and dout (mod_over_states.txt) for the model bench (tools/model_bench.py over), which sets the model's states
beside these clock by clock.

**cm.** integ1 feeds integ2, with Cg from integ2's output back into integ1, and the loop is closed through the
quantizer (StrongARM, SR latch) and dacsel as in the modulator, so that offsets and mismatch cannot walk the states out
of range; dout carries 10 fF. The supply has 0.5 ohm, each reference 5 ohm with 100 pF, VCM 0.6 V through 10 kOhm with
20 pF (a decoupled divider); 20 and 10 uA are sunk from the OTAs' ib pins through 10 MOhm; the input is fed through
100 ohm a side and the clocks have 150 ps edges through 50 ohm. Start: supply, references, bias currents and input ramp
together from 0 in 10 ns, so the first operating point converges directly (with the references up over a dead supply,
gmin and source stepping failed at ss_cold; design review, H6). VCM's source is at 0.6 V from the start, because its
200 ns time constant would not settle within the reset. Reset follows the supply and is released at 190 ns, in phase 2
of clock 0 (clock k from 160 + 40k ns): the OTAs' output common mode rings after the ramp and settles to 5 mV about
170 ns later at the slow corners. q is preset to 1, and the StrongARM clock is held low through the first p1 after
release. The input by clock 0-6 is u = 0.5, -0.9, 0.5, 0.9, 0.5, -0.5, -0.5 of full scale, set mid phase 2; the ideal
loop takes x1 over -0.6..+0.76 and x2 over +/-0.20. One transient to 440 ns at 1 ns largest step, reltol 1e-3 and
trtol 20: against ngspice's trtol 7 no figure of the 100 samples moved by more than 0.42 mV, for 12 % less CPU (23.9
against 27.1 CPU-minutes, both runs alone on 8 cores); against reltol 1e-4 the worst ocm1 sample (ss_cold, 10) reads
26.03 mV against 26.86, and reltol 1e-3 alone had saved half the CPU with every figure within 0.41 mV. It prints ocm1_err_mv and ocm2_err_mv, the largest
|output CM - 600 mV| of each OTA over the 12 phase ends of clocks 1-6 (19.3 ns into each phase), and sum1_cm_mv and
sum2_cm_mv, |summing-node CM - 300 mV| at the last phase end. 20 mismatch samples at each of the five corners.

**cm_dc.** cm's circuit, sources and loads, with the input held at one level from the ramp: +0.9 of full scale (0.87
and 0.33 V), then, after `alterparam` and `reset` in the same run (the same mismatch draw), -0.9; each pass ramps and
resets anew. The supply comes straight from its source, as in the whole-modulator decks. Reset is released at the end
of p1 of clock 1 (219.7 ns), where clkgen releases the integrators in the modulator, so the first transfer carries an
input sample and the first decision is the preset +1; the StrongARM clock's first pulse is p1 of clock 2. Each pass is
one transient to 1820 ns at 1 ns largest step, reltol 2e-3, trtol 10 and cshunt 1e-17 (0.01 fF from every node to
ground): without the shunt one or two runs in 25 stopped at a p1 edge at every setting tried, with it none of 75
(seeds 1-3); at ss_cold the figures of the five samples are those of reltol 1e-3 and trtol 20 to 0.01 mV. It
prints ocm1_err_mv and ocm2_err_mv, the largest |output CM - 600 mV| of each OTA over the 80 phase ends of clocks 1-40
of both passes (19.3 ns into each phase). From zero states the ideal loop takes x1 to 0.93 and x2 to 0.66 of full
scale at +0.9 (0.82 and 0.45 at -0.9); in the steady state at +/-0.9, 0.78 and 0.36. 5 mismatch samples at each of
the five corners (project rows ocm1_dc and ocm2_dc, at most 40 mV: the specification's common-mode limit with the
input held near either end of full scale).

**int1_step.** integ1 (ota1) loaded by integ2 (ota2) as in operation, Cs2 sampling x1 through bootsw in phase 1 and
20 fF on each of integ2's outputs; x2 held at VCM through 1 kOhm; sources as in cm. Start: supply, references, bias
currents and input ramp together from 0 in 20 ns, VCM's source at 0.6 V; reset runs through clocks 0 and 1 (clock k
from 120 + 40k ns) and is released in phase 2 of clock 1, at 190 ns, after the OTAs' common mode has settled. Clock 2
takes the largest step: u = +1 and v = -1, so x1 moves by a1 (u - v) = 0.5 of full scale, +0.3 V differential; that
phase 2 is stretched to 200 ns to find the final value. One transient to 421 ns at 0.1 ns largest step, at the
configuration's tolerances, linearized to 0.01 ns (at 0.02 ns, 3.5 times the CPU, settle_ns was the same to 0.01 ps at
ss_cold and step_mv to 3 uV). It prints settle_ns (from the 50 % point of p2's rise to the last exit of the differential
output from +/-0.4 % of the step around its final value, the mean over 410-419 ns), step_mv and slew_ns (10 % to 90 %).

**track.** integ1's switched-capacitor network (integ1_sc) without its OTA: bootsw on p1d, the top plate to VREFN on
p1 and to the summing node on p2, DAC switches on the bottom plate driven by a decision that alternates each clock. The
OTA is replaced by what it shows the network in phase 2: summing nodes held at 0.3 V and outputs at 0.6 V, each through
100 ohm (its closed-loop output impedance); VCM and x2 at 0.6 V through 1 kOhm. The supply is at the corner's vdd from
the start, the references have 5 ohm with 100 pF, the input 100 ohm a side. Start: the run opens in phase 2 with dn on
(clock k from 10 + 40k ns, the sine from 10 ns), where every plate has a path to a source, so the operating point
converges (opened between the phases, it failed at four corners; design review, H6). The input is -6 dBFS at
390.625 kHz (fs/64, coherent), 0.15 V a side around 0.6 V. The voltage across Cs1 is read 19.7 ns into each of clocks
4-67 (one input period), after the top plate has opened; a 64-point DFT gives hd2_db, hd3_db and harm_db, the smaller
of the two. A second run at full scale (0.3 V a side, the whole input range; review of the second landing, G6) is added
for bootsw_vmax_v, the largest voltage across any terminal pair of any device of both bootsw over both runs (M1-M15 and
C1; NMOS bulk at vss, PMOS bulk at top); bootsw_vgsub_v, the gate's peak against the substrate, is printed apart. Two
transients of 2730 ns at 0.5 ns largest step (the clock edges take far shorter steps of themselves), with KLU and the
configuration's tolerances; at 0.1 ns, 1.5 times the CPU, bootsw_vmax_v was the same to 0.03 mV at ss_cold and
harm_db 116.0 dB against 116.5 (HD2 near 125-134 dB, the run's numerical floor).

**mod.** The whole modulator on transistors (netlists/modulator.spice, ota1 and ota2 extracted), driven as
benches/mod_drive.inc drives every whole-modulator deck: supply and both references ramped together from 0 in 100 ns
(a failed operating point would leave the latches metastable), each reference through 5 ohm with 100 pF, 10 uA into
`iref` from a 10 MOhm source, a 25 MHz clock with 100 ps edges through 50 ohm (phase 1 from 100 ns + 40k ns), reset high
through four clocks and released at 290 ns in phase 2, `dout` loaded by 10 fF. The input, u of full scale (+0.25 for
the rows), is ramped with the supply and fed through 100 ohm a side. One transient to 10 540 ns with 1 ns largest step,
reltol 1e-3, abstol 1e-10, vntol 1e-6 (ngspice's default), trtol 10, gear, ngspice's own sparse solver. Figures: `density` (share of +1
among the 256 decisions sampled in the middle of each counted clock's phase 2), `power_mw` (average over the 256
counted clocks of the power from the supply, each reference, counted by its magnitude, and the bias current),
`sum_cm_err_mv` (largest distance from 300 mV of either integrator's summing-node common mode one clock after release
and at the last clock). The deck writes the input, both states and `dout` at every time point for the model bench,
which reads clock k's input and states 19.3 ns after its clk edge (300 + 40k ns, the end of its phase 1, where both
integrators hold) and its decision 30 ns after. Why these tolerances: the density is a count, robust to reltol 1e-3
(0.6 mV at the integrator outputs against 150 mV steps); a 2 ns largest step stopped ff_cold at a clock edge, and
vntol 1e-5 stopped ff_hot at 941 ns once ota2's RCA and RCB had grown (Design failures, "mod: timestep too small at
ff_hot with vntol 1e-5"); trtol 15,
trapezoidal integration and chgtol 1e-13 each changed decisions, trtol 20-40 stopped ss_cold, and KLU stopped about one
run in ten at a clock edge (Design failures, "mod: speed-ups that changed the decisions", "mod: KLU stopped about one run
in ten"); reltol 2e-3 or trtol 15-20 moved the states' update by 0.36-0.74 % of full scale rms at ff_hot, and trtol 20
stopped ff_hot (Design failures, "mod: looser tolerances shift the states at ff_hot"). Run by the command bench `mod` (tools/model_bench.py mod), which fits the model first (below), runs this deck
once, then the model over the same 256 clocks from reset in its own loop at the same input (`density_model`,
`agree_pct_fs` = 100 |(2 density_model - 1) - (2 density - 1)|) and driven by the transistors' input and decisions from
the transistors' states at the first counted clock (`x1_rms_pct_fs`, `x2_rms_pct_fs`: rms over the 256 clocks of the
model's state minus the transistors', % of full scale; `x1_max_err_pct_fs`, `x2_max_err_pct_fs`), and last the model with
the same fits and its noise on at -6 dBFS, 8192 clocks, at four tone bins (`sndr_db`, the worst; tools/model_sndr.py,
under "The model"), then the monitor mode's DC figures from the same fits with Cg open (`mon_*`, tools/mon_dc.py,
under "The monitor mode's DC transfer"). `mod_deck` is the same deck alone (make typ, make levels).

**The model's fits (mod, model, loopfit, mod_over).** Every fit deck is clocked through clkgen from a 25 MHz source
(clock k from 40 + 40k ns, reset released at 70 ns), with the modulator's loads on the cells it holds, the bias cell on
10 uA, and supply and references ramped together from 0 in 10 ns (a supply ramped under references already up stopped at
5.3 ns at ss_cold); states are read 19.3 ns after clk rises, decisions 30 ns after. Signals in units of full scale.
- benches/fit_loop.sp: integ1 feeding integ2, Cg back into integ1, closed through the quantizer and dacsel with the
  modulator's wire loads; the input a new level each clock, a fixed pseudo-random sequence within +/-0.6 (31-bit LCG,
  seed 12345) set in the middle of the phase 2 before its clock (200 ps edges, 100 ohm a side); 41 clocks, tolerances as
  `mod`. Least squares over clocks 9 to 40, each with its successor (clocks 1-8 still hold the bench's own start-up: at
  ss_cold its first x2 step is 7.5 % short, and fitting from clock 3 pulled p2 to 1.004, a pole outside the unit
  circle; design review, H1):
  x1[k+1] - x1[k] = (p1 - 1) x1 + a1 (u + h2 u^2 + h3 u^3) - a1d v - g x2 + o1 - s1 d1^3 - r1 x1^3,
  x2[k+1] - x2[k] = (p2 - 1) x2 + a2 x1 - b2 v + o2,
  with h2, h3 from fit_input, and d1 the ideal step 0.25 (u - v) - 0.0192 x2 (s1: compression of a large step). x2
  spans about +/-0.11 of full scale in this record, too little to resolve integrator 2's cubic terms (s2 on its step,
  r2 on its state): fitted, they changed the residual by under 6 % and flipped sign from corner to corner, so they stay
  0 (Design failures, "mod: integrator 2's cubic terms unresolved at one third scale"). Each fit prints its rms residual (`fit1_rms`, `fit2_rms`, project rows at most 1e-4 of full scale).
  40 clocks are enough for the loop's coefficients: on the 64-clock record of the CI run of 075ec41 at ss_cold, clocks
  9-40 and 9-64 gave the same coefficients to 0.02 % and the same residual (3.9e-6 and 4.0e-6). They are not enough for
  the input's cubic term, which moves x1 by at most 2e-5 of full scale a clock: fitted here, h3 followed the input
  sequence (-4.4e-4 to +4.3e-4 at ss_hot; Design failures, "mod: the loop fit could not resolve the input's cubic
  term"), hence fit_input.
- benches/fit_input.sp: integ1_sc without its OTA, driven and loaded as in track (summing nodes and outputs held
  through 100 ohm, the decision alternating each clock), supply at the corner's vdd; after three clocks at 0, 26 DC
  levels, -0.9 to +0.9 of full scale in steps of 0.15, each twice (after dp and after dn), in a fixed shuffled order
  (31-bit LCG, seed 777), each set in the middle of the phase 2 before its clock, 100 ohm a side. The voltage across
  both Cs1 is read 19.7 ns into each clock, after the top plate has opened and while the bottom plate still tracks the
  input; a cubic fit of that charge against the input gives h2 and h3 (its residual printed as `fit_in_rms`).
- benches/fit_swing.sp (mod_over only: no row's run reaches the swing; without it the model does not clip, and at
  -6 dBFS the ideal loop's states peak at 0.68 and 0.17 of full scale,
  well inside the OTAs' output swing): both integrators as in fit_loop with the decision forced from a source through dacsel, the input
  at +1.2 of full scale for clocks 1-9 and -1.2 after: v = -1 for clocks 1-3 drives both states up fast, v = +1 for
  clocks 4-9 holds them where the modulator's overload holds them; then the same downwards (v = +1 for clocks 10-19,
  -1 for 20-25). c1, c2: the mean of the last three phase-1 ends of each hold, the lower side.
- benches/fit_quant.sp: the quantizer loaded by dacsel and the switches' gates, clocked through clkgen, at the
  configuration's reltol 1e-4 (at 1e-3 a 0.1 mV step was decided wrongly); one input level a clock from a 50 ohm source
  a side. A fine run steps by 0.1 mV a clock over +/-0.35 mV (no level at 0 mV, where the balanced StrongARM decides by
  its last decision), up after two levels 0.6 mV below the window and down after one 0.6 mV above it. Only if a
  switching point lies outside the window: a coarse run from -1.5 to +1.5 mV and back by 0.5 mV a clock, then the fine
  run over +/-0.4 mV around each coarse point. Each switching point is the mean of the two inputs, read at the StrongARM
  clock's edge, between which the decision changed; cmp_off = -(rising + falling)/2, hyst = rising - falling.
- int1_noise, int2_noise: the amplifier noise a clock, an estimate from `.noise` (above); kT/C: 4kT/Cs1 with Cg's share
  referred to u, 4kT/Cs2 with Cd2's share referred to x1, Cs1 read from the capacitor at the corner.
`loopfit` (tools/model_bench.py loop) runs fit_loop and its least squares alone and prints the coefficients (`fit_g` for
the project's row resonator_g at typical, which the planted Cg fault must break).

## What is not yet shown or is estimated

- bootsw: the largest voltage across a device reaches 1.3306 V at ff_cold and 1.3317 V at ff_hot in the CI runs of 0d5a335
  and dce9c4e (1.3276 and 1.3285 V with Cs1's top-plate switch at 8/0.13; 1.3291 V at the
  crossing ss_cold_1v32), above the 1.32 V largest supply by 5-8 mV dips at the clock edges (pending list, after four
  recorded attempts; a plain kit inverter driven by the same edges shows 1.338 V). The boosted gate against the
  substrate (gate-bulk of M1, M2, M7 and M9's drain junction) reaches 1.74-1.93 V; those devices are inverted whenever
  it is high, so their oxide sees Vgs and Vgd, which the row covers; `track` prints it apart as bootsw_vgsub_v.
- The crossings: ota2's CM margin at ff_hot_1v08 reads 50.93 deg with integ2 at one third of the plan's scale (51.97
  at the plan's scale, 49.92 with RCA and RCB at 54 k; `signoff sim signoff/crossings/reudsm_x.toml int1_ac int2_ac` at
  the five crossings on the circuit of commit fcbf708: ota2 50.9-79.2 deg CM and 73.7-86.6 deg differential, ota1
  59.8-88.4 deg CM, 78.7-93.4 deg differential, 63.8-70.8 dB); the other crossings' tables are from the runs each
  names.
- Common mode with the input held near full scale: ota1's reads up to 32.4 mV at ss_cold in CI's five samples and
  37.6 mV in another draw of five (limit 40): at +/-0.9 of full scale x1 swings to about +/-0.28 V a side, past the
  +/-0.25 V a side that ota1's CMFB pairs are sized for. A step of the input across the range (-0.9 to +0.9 of full
  scale) drives the ideal loop's x1 to 1.5 and x2 to 2.3 of full scale for some clocks, past both OTAs' swing; the
  common mode through such a step is not simulated.
- Noise: ngspice has no periodic noise analysis and its devices are silent in transient; the amplifier noise in the
  model and the error budget is an estimate from .noise on each OTA in its integrator frozen in phase 2. Not counted:
  ota1's noise in phase 1, the references' noise, mismatch.
- The SNDR is the model's, with parameters fitted from transistor runs; no transistor run is long enough for a
  spectrum. The stretch row (62 dB) is above the ideal loop at this OSR: printed, unmet.
- The area of every block but ota1 and ota2 is an estimate from device footprints ("Area").
- The offsets' effect on the bitstream is an estimate from the loop equations, not a transistor run; the offsets,
  output common-mode split, crossings and input levels of commit 83c91f1 were not all rerun on this circuit (each
  table says what was).
- Start-up with slow references: with the VCM divider's resistance doubled (VCM rising behind 5 kOhm and 6 pF),
  integ1 did not start at ss_cold in fit_loop (x1 0 at every clock over 41 clocks; Design failures, "integ1: a1d below
  a1"). With the divider as built every bench starts at every corner, but a start with the references rising well
  after the supply, or after reset is released, is not simulated.
- The reference current and decoupling, and the input's tolerated source impedance, are estimates from the loop
  equations and settling ("What the power manager reads"); every bench uses 5 ohm and 100 pF per reference and 100 ohm
  at the input.
- CPU: `make test` took 203.4 CPU-minutes in the CI run of dce9c4e and 171.1 in that of dd348dd 35 minutes before, on
  the same benches (the later fits differ only in two least-squares columns): most benches took 10-34 % longer (`mod`
  and `cm_dc` 19 %), the machine's speed moving as it did between three earlier runs of one tree (133.4, 144.0, 146.8);
  the CI run of b4a0adc (documents only after dce9c4e, every figure the same) took 220.3 50 minutes later. Against the budgets
  (design review, H2): reudsm's configuration 194.5 (dce9c4e) and 163.3 (dd348dd) against 90, not met, on the pending
  list (`ci_cpu_budget`); `make test` against its 180 met in one run and missed in the other. `mod` is 104.6 of
  dce9c4e's (87.1 of dd348dd's): its transistor run takes 916-985 s a corner there (789-828 s), its fits 275-304 s
  (210-228 s: fit_input 12-16 s, fit_loop 41 clocks, fit_quant's fine run, the two .noise estimates; fit_swing only in
  mod_over) and the model runs 16-18 s (SNDR, the monitor mode's DC figures). `cm_dc` is 46.4 (39.0): 25 runs of two
  1820 ns passes, 111 s each on average (94 s). A profile of the
  transistor run (ngspice `rusage all`, 20 clocks at tt): 83 % device evaluation (the kit's PSP model on 425
  transistors, 2.3 ms a Newton iteration), 12 % factoring, 5.4 Newton iterations a time point, 24 % of time points
  rejected, about 180 accepted points a clock, three quarters of them in the 3 ns after each clock edge. No solver
  setting tried kept the record: trtol 15 and trapezoidal integration changed decisions, chgtol 1e-13 broke the
  count, trtol 20-40 and reltol 3e-3 stopped corners, reltol 2e-3 with or without trtol 20 ran but moved the states'
  update by 0.36-0.74 % of full scale at ff_hot, itl4, maxord, the largest step and vntol 1e-5 changed under 3 % of the
  iterations (Design failures). KLU is not used in `mod`, since it stopped about one run in ten.
