# reudsm datasheet

Second-order, 1-bit switched-capacitor delta-sigma modulator on IHP SG13G2, sg13_lv devices only.
The figures by corner are from the CI run of commit 075ec41 (`bash .ci/run` on a fresh clone with an empty HOME,
2026-12-26, 8 cores: `make test` 3630 s of wall time, 336.2 CPU-minutes; the verdicts: ota1 and ota2 SIGNOFF PASS, reudsm SIGNOFF FAIL on states_x2, which the next commit, c13582a, puts on the pending list with its figures): `signoff run` of signoff/reudsm.toml, signoff/ota1.toml and signoff/ota2.toml. ota1
and ota2 are drawn (layout/ota1.tcl at each one's sizes), so every bench that holds them simulates their extracted
netlists (capacitance only; Magic's netlist with its parallel fingers merged into m = N instances, the same devices);
the other blocks are schematics (leaf cells netlisted from xschem, levels above as SPICE) with junction areas and
estimated wire loads. Figures marked model come from the SystemVerilog model with its parameters fitted in that run at
the same corner. Each table says which. The crossings, mismatch and input-level tables marked "commit 83c91f1" are
from `make corners`, `make mc` and `make levels` on that earlier commit, before this issue rebuilt both OTAs' common-
mode loops on rppd, resized bootsw and redrew ota1 and drew ota2: they describe that circuit, not this one, except
where a table says it was rerun; the rows of this circuit at the five corners are in "Figures by corner".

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
and its routed block (OpenROAD). The two failing rows are on the pending list (bootsw_vmax at ff_cold and ff_hot,
states_x2 at ss_cold and ss_hot); ota1_cm_pm, open at the last landing, is met.

Configuration reudsm (build/signoff/reudsm/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota1_gain | int1_ac.gain_db | >= 60 dB | ota1, ota2 extracted, the rest schematic | 69.62 | 67.14 | 65.02 | 71.27 | 67.72 |
| ota1_ugf | int1_ac.ugf_mhz | >= 80 MHz | ota1, ota2 extracted, the rest schematic | - | 222.3 | 141.7 | - | - |
| ota1_ugf_stretch (stretch) | int1_ac.ugf_mhz | >= 110 MHz | ota1, ota2 extracted, the rest schematic | - | 222.3 | 141.7 | - | - |
| int1_settle | int1_step.settle_ns | <= 18 ns | ota1, ota2 extracted, the rest schematic | 8.598 | 10.32 | 10.82 | 6.788 | 6.318 |
| ota1_pm | int1_ac.pm_deg | >= 60 deg | ota1, ota2 extracted, the rest schematic | 87.31 | 94.37 | 89.23 | 82.35 | 77.9 |
| ota1_cm_pm | int1_ac.cm_pm_deg | >= 50 deg | ota1, ota2 extracted, the rest schematic | 77.98 | 85.49 | 74.84 | 73.74 | 62.36 |
| ota2_pm | int2_ac.pm_deg | >= 60 deg | ota1, ota2 extracted, the rest schematic | 89.82 | 98.71 | 92.24 | 85.36 | 81.24 |
| ota2_cm_pm | int2_ac.cm_pm_deg | >= 50 deg | ota1, ota2 extracted, the rest schematic | 68.3 | 77.26 | 66.49 | 62.87 | 51.76 |
| quant_resolve | quant.resolve_ns | <= 3 ns | schematic | 0.6493 | 1.223 | 1.068 | 0.4336 | 0.464 |
| ocm1 | cm.ocm1_err_mv | <= 40 mV | ota1, ota2 extracted, the rest schematic | 12.38 (20 samples, worst) | 24.36 (20 samples, worst) | 17.84 (20 samples, worst) | 10.57 (20 samples, worst) | 12.44 (20 samples, worst) |
| ocm2 | cm.ocm2_err_mv | <= 40 mV | ota1, ota2 extracted, the rest schematic | 13.19 (20 samples, worst) | 34.89 (20 samples, worst) | 22.87 (20 samples, worst) | 9.445 (20 samples, worst) | 16.48 (20 samples, worst) |
| density_typ | mod.density | >= 0.615 <= 0.635  | ota1, ota2 extracted, the rest schematic | 0.625 | - | - | - | - |
| density | mod.density | >= 0.615 <= 0.635  | ota1, ota2 extracted, the rest schematic | 0.625 | 0.6211 | 0.625 | 0.625 | 0.625 |
| power | mod.power_mw | <= 3.2 mW | ota1, ota2 extracted, the rest schematic | 1.333 | - | - | - | - |
| sndr | model.sndr_db | >= 56 dB | model, fitted on ota1, ota2 extracted, the rest schematic | - | 57.41 | 57.44 | - | - |
| sndr_stretch (stretch) | model.sndr_db | >= 62 dB | model, fitted on ota1, ota2 extracted, the rest schematic | - | 57.41 | 57.44 | - | - |
| agree | mod.agree_pct_fs | <= 2 % | model against transistors (ota1, ota2 extracted, the rest schematic) | 0 | 0.7812 | 0 | 0 | 0 |
| decim_bench | decim.failures | <= 0  | RTL (Icarus) | 0 | - | - | - | - |
| decim_reset | decim_reset.x_outputs | <= 0  | RTL (Icarus) | 0 | - | - | - | - |
| decim_route | decim_flow.route_violations | <= 0  | routed block (OpenROAD) | 0 | - | - | - | - |
| decim_setup_slow | decim_flow.setup_slack_slow_ns | >= 0 ns | routed block (OpenROAD) | 24.39 | - | - | - | - |
| decim_hold_slow | decim_flow.hold_slack_slow_ns | >= 0 ns | routed block (OpenROAD) | 0.458 | - | - | - | - |
| decim_setup_fast | decim_flow.setup_slack_fast_ns | >= 0 ns | routed block (OpenROAD) | 27.55 | - | - | - | - |
| decim_hold_fast | decim_flow.hold_slack_fast_ns | >= 0 ns | routed block (OpenROAD) | 0.067 | - | - | - | - |
| track_harm | track.harm_db | >= 70 dB | schematic | - | 118.4 | - | - | 127.8 |
| bootsw_vmax | track.bootsw_vmax_v | <= 1.32 V | schematic | 1.208 | 1.155 | 1.159 | 1.328 | 1.328 |
| clk_nonoverlap | quant.nonov_ns | >= 0.5 ns | schematic | 0.777 | 1.156 | 1.231 | 0.5389 | 0.6222 |
| clk_p2_window | quant.p2w_ns | >= 18 ns | schematic | 18.79 | 18.24 | 18.09 | 19.15 | 19 |
| quant_tie | quant.tie_ok | >= 1  | schematic | 1 | 1 | 1 | 1 | 1 |
| clkq_held | quant.held_ok | >= 1  | schematic | 1 | 1 | 1 | 1 | 1 |
| sum_cm | mod.sum_cm_err_mv | <= 50 mV | ota1, ota2 extracted, the rest schematic | 12.1 | 10.38 | 10.94 | 16.12 | 16.61 |
| states_x1 | mod.x1_rms_pct_fs | <= 1 % | model against transistors (ota1, ota2 extracted, the rest schematic) | 0.04537 | 0.112 | 0.1181 | 0.03009 | 0.03962 |
| states_x2 | mod.x2_rms_pct_fs | <= 1 % | model against transistors (ota1, ota2 extracted, the rest schematic) | 0.4167 | 1.061 | 1.084 | 0.4357 | 0.3637 |
| sum2_cm_mismatch | cm.sum2_cm_mv | <= 50 mV | ota1, ota2 extracted, the rest schematic | 8.908 (20 samples, worst) | 7.656 (20 samples, worst) | 10.21 (20 samples, worst) | 11.65 (20 samples, worst) | 14.8 (20 samples, worst) |

Configuration ota1 (build/signoff/ota1/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota1_gain_extracted | int1_ac.gain_db | >= 60 dB | ota1 extracted, the rest schematic | 69.62 | 67.14 | 65.02 | 71.27 | 67.72 |

Configuration ota2 (build/signoff/ota2/spec/values.csv):

| row | figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| ota2_pm_extracted | int2_ac.pm_deg | >= 60 deg | ota2 extracted, the rest schematic | 89.82 | 98.71 | 92.24 | 85.36 | 81.24 |


Reading figures that no row judges, from the same run: ota1 draws 0.79 mW and ota2 0.40 mW at tt (int1_ac, int2_ac
operating points).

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

`make mc` on commit 83c91f1 (before this issue's changes): 20 fixed-seed mismatch samples at each corner; signed, input-referred, mV. Nominal offsets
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

`make corners` on commit 83c91f1 (before this issue's changes): every bench but the whole-modulator ones, nominal (no mismatch), at the five corners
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

Rerun in this issue on the final circuit (ota1 and ota2 extracted; `signoff sim signoff/crossings/reudsm_x.toml int1_ac
int2_ac track` at the five crossings, the corners from the CI run), the rows that the CM-loop and bootsw changes move:

| row | ss_cold_1v32 | ff_hot_1v08 | ff_cold_1v08 | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|---|
| ota1_cm_pm (deg) | 88.58 | 60.0 | 71.18 | 68.42 | 80.03 |
| ota1_pm (deg) | 92.31 | 77.93 | 82.74 | 83.77 | 88.56 |
| ota1_gain (dB) | 70.84 | 63.77 | 67.75 | 67.45 | 67.75 |
| ota2_cm_pm (deg) | 78.94 | **49.92 missed** | 61.12 | 58.88 | 70.73 |
| ota2_pm (deg) | 95.61 | 82.12 | 86.5 | 88.33 | 90.02 |
| bootsw_vmax (V) | **1.3291 missed** | 1.0873 | 1.0989 | - | - |

ota1's CM margin is met at every crossing (60.0 deg at ff_hot_1v08, 38.0 before). ota2's misses by 0.08 deg at
ff_hot_1v08 (fast transistors at 110 C and 1.08 V), a crossing that CI does not judge; its row is met at the five
corners (worst 51.8 deg at ff_hot). Recorded in Design failures ("ota2 drawn: CM margin at the crossing ff_hot_1v08").
bootsw_vmax: see the pending list. track at ss_cold_pbcs and ff_hot_pwcs was not rerun.

The table above this one, from commit 83c91f1: every row but two is met at all ten. ota1_cm_pm misses on the extracted layout at ff_hot and at the crossing ff_hot_1v08
(38.0 deg), and bootsw_vmax at the fast corners and ss_cold_1v32 (1.358 V): both are on the pending list, whose reasons
cover the crossings too. Figures no row judges there: ota1's output common mode in `cm` (nominal) reads 38.9 mV at
ss_cold_1v32 against 8.6 mV at ss_cold, close to the 40 mV that the specification holds under mismatch at the five
corners; the crossings are run without mismatch, so that row is not judged there. int2_ac's swung copy, used only for
its gain_sw_db reading, has settled to its full swing at every crossing in this run (vod_sw_mv 497.5-498.6 mV).

## Input levels and overload

`make levels` on commit 83c91f1 (before this issue's changes), tt, the whole modulator as transistors (ota1 extracted), 256 counted clocks from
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

Fitted in the CI run of commit 075ec41 (the `mod` bench at every corner; the model bench at ss_cold and ss_hot runs
the same fits), ota1 and ota2 extracted, the rest schematic; the fit decks are clocked through clkgen with the
modulator's loads and bias cell (review G7):

| parameter (full-scale units) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 (Cs1/Ci1; ideal 0.25) | 0.2497 | 0.2496 | 0.2496 | 0.2498 | 0.2498 |
| a1d (DAC into integrator 1) | 0.2493 | 0.2494 | 0.2493 | 0.2492 | 0.2492 |
| g (Cg/Ci1; ideal 0.0064) | 0.006385 | 0.006354 | 0.006372 | 0.006423 | 0.006431 |
| p1 (leak) | 0.9999 | 0.9999 | 0.9998 | 1 | 0.9999 |
| o1 (offset a clock) | 1.367e-06 | -1.653e-06 | 3.5e-06 | 2.848e-06 | 4.095e-06 |
| s1 (step compression) | 0.0002148 | -5.393e-05 | -0.0009849 | 0.000577 | 0.0003085 |
| r1 (gain drop over swing) | 0.0001509 | -6.153e-05 | -3.157e-05 | 0.0001649 | 0.0001864 |
| h2 (sampling, 2nd order) | -5.138e-05 | -8.093e-05 | -0.0003595 | -7.756e-06 | -1.018e-05 |
| h3 (sampling, 3rd order) | -0.0002592 | 1.732e-05 | 0.0002087 | -0.0003114 | -0.0003216 |
| a2 (Cs2/Ci2; ideal 0.5) | 0.4996 | 0.4972 | 0.4973 | 0.5 | 0.4999 |
| b2 (Cd2/Ci2; ideal 0.25) | 0.2495 | 0.2494 | 0.2492 | 0.2494 | 0.2493 |
| p2 | 1 | 1.004 | 1.003 | 0.9998 | 0.9997 |
| o2 | -1.513e-05 | -0.0001327 | -9.519e-05 | -2.256e-06 | -3.237e-06 |
| s2 | -0.001013 | -0.009646 | -0.007093 | 0.0003829 | 0.0004307 |
| r2 | 0.0008212 | 0.02082 | 0.01605 | -0.0003872 | -0.0003812 |
| c1 (x1 swing) | 1.514 | 1.467 | 1.695 | 1.509 | 1.593 |
| c2 (x2 swing) | 1.488 | 1.493 | 1.707 | 1.481 | 1.563 |
| cmp_off | 8.08e-14 | 4.907e-12 | 5.235e-12 | -3.107e-10 | -1.469e-11 |
| hyst | -0.0001625 | -0.0001625 | -0.0001625 | -0.0001625 | -0.0001625 |
| ktc1 (rms a clock) | 0.0003074 | 0.0002797 | 0.0003312 | 0.000309 | 0.0003659 |
| amp1 (rms a clock, estimate from .noise) | 0.0003375 | 0.0002965 | 0.0003528 | 0.0003378 | 0.0003875 |
| ktc2 | 0.0005257 | 0.0004783 | 0.0005664 | 0.0005285 | 0.0006258 |
| amp2 (estimate from .noise) | 0.0004406 | 0.0003625 | 0.0004326 | 0.0004545 | 0.0005132 |
| residual of the x1 fit (rms) | 1.612e-05 | 1.974e-05 | 6.93e-05 | 1.457e-05 | 1.731e-05 |
| residual of the x2 fit (rms) | 6.191e-05 | 0.0008756 | 0.0006351 | 3.086e-05 | 3.518e-05 |

The fits leave residuals of 2e-5 to 6e-5 of full scale a clock, except the x2 fit at ss_cold and ss_hot (6e-4 to
9e-4), where the driven model's x2 also misses its row (Design failures, "mod: x2 of the model against the transistors
at the slow corners"). Every coefficient is within 0.4 % of the plan's capacitor ratios (g within 2 %), the leaks are
1e-4 to 3e-4 a clock (finite gain), and the swing limits, now fitted in the modulator's own loading and overload drive
(fit_swing), are 1.4-1.5 of full scale, within 1 % of where the transistor modulator's states flatten in overload
(`mod_over` at ss_cold: peaks 1.477 / 1.521 against the model's 1.469 / 1.509; the old fit read 1.68 / 1.75). The
comparator's offset and hysteresis read within one step of the ramp (0.1 mV) of zero at these corners without mismatch.

SNDR at -6 dBFS over 8192 clocks (Blackman window, band 390.6 kHz = bins 3-128, seed 1 for the noise), at the four
fixed tone bins of design review R3, beside the ideal loop (the same model with no parameters) at the same bins:

| bin (tone) | model, ss_cold | model, ss_hot | ideal loop |
|---|---|---|---|
| 14 (42.7 kHz) | 58.77 | 59.24 | 56.93 |
| 68 (207.5 kHz) | 59.27 | **57.44** | 57.09 |
| 85 (259.4 kHz) | **57.41** | 58.64 | **56.52** |
| 113 (344.8 kHz) | 59.18 | 58.09 | 57.38 |
| sndr_db (worst of four) | 57.41 | 57.44 | 56.52 |

dB, from the CI run of commit 075ec41 (model). Row sndr: at least 56 dB at ss_cold and ss_hot: met. Row sndr_stretch
(62 dB): missed, printed, gates nothing.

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

The model's bitstream at ss_cold at its worst judged bin, beside the ideal loop's (from the CI run of 61b5595's model
bench, the previous landing; `make plots`; not remade in this issue).

## Agreement with the transistors

One command bench a corner, `mod` (tools/model_bench.py mod): the fits, then the transistor modulator once
(benches/mod.sp: supply ramp, reset, 256 counted clocks at u = +0.25: density, power, summing-node common mode, and
the input, x1, x2 and dout saved), then the model, noiseless as the transistor run is, over the same 256 clocks from
reset, twice: in its own loop at the same DC input, `agree_pct_fs = 100 |u_model - u_transistors|` with u = 2 density
- 1 (so 2 % of full scale is 2.56 counts); and driven by the transistors' own input and decisions (read at the end of
each phase 1 and at mid phase 2), so that one differing decision cannot throw the comparison apart:
`x1_rms_pct_fs`, `x2_rms_pct_fs`, the rms of the state differences clock by clock in % of full scale (review of the
second landing, G5). The whole modulator is simulated once a corner.

| corner | transistors: density (count) | model: density (count) | agree_pct_fs | x1_rms_pct_fs | x2_rms_pct_fs | x1 / x2 largest difference (% of full scale) | power_mw | sum_cm_err_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0.6250 (160) | 0.6250 (160) | 0 | 0.04537 | 0.4167 | 0.07262 / 0.7149 | 1.333 | 12.1 |
| ss_cold | 0.6211 (159) | 0.6250 (160) | 0.7812 | 0.112 | 1.061 | 0.1958 / 1.928 | 1.159 | 10.38 |
| ss_hot | 0.6250 (160) | 0.6250 (160) | 0 | 0.1181 | 1.084 | 0.2064 / 1.923 | 1.169 | 10.94 |
| ff_cold | 0.6250 (160) | 0.6250 (160) | 0 | 0.03009 | 0.4357 | 0.09265 / 1.09 | 1.516 | 16.12 |
| ff_hot | 0.6250 (160) | 0.6250 (160) | 0 | 0.03962 | 0.3637 | 0.06712 / 0.656 | 1.52 | 16.61 |

From the CI run of commit 075ec41 (model against transistors, ota1 and ota2 extracted, the rest schematic). Row agree
(locked): at most 2 % of full scale at every corner: met, worst 0.78 % (one count) at ss_cold. Rows states_x1 and
states_x2 (the project's, at most 1 %): x1 met at every corner (worst 0.12 %); x2 met at tt and the fast corners
(0.36-0.44 %) and missed at ss_cold and ss_hot (1.06 and 1.08 %): on the pending list. The ideal loop gives 160 at
every corner.

## In-band error budget at -6 dBFS

Signal 0.045 V^2 (a sine of 0.3 V amplitude, differential). Each line is a power in the 390.6 kHz band referred to the
input, in V^2 and in dB below the signal. The amplifier lines are an **estimate from .noise** (int1_noise,
int2_noise: each OTA in its integrator frozen in phase 2, the noise of the charge kept on Ci; their comments give the
derivation); kT/C is 4kT/(Cs1 OSR) at the corner's Cs1 and temperature; quantization is the ideal loop at the judged
bins. Against it, the SNDR that the model prints at the same corner.

From the CI run of commit 075ec41: the noise lines are the model bench's own .noise runs at each corner (ota1 and ota2
extracted); the quantization line is the ideal loop (model, no parameters).

| corner | kT/C | amplifier 1 (estimate) | amplifier 2 (estimate) | thermal total | quantization, ideal loop: worst judged bin / median of 121 bins | sum | SNDR from the sum | SNDR the model prints (worst of four bins) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 8.58e-10 V^2, 77.2 dB | 9.89e-10 V^2, 76.6 dB | 8.78e-11 V^2, 87.1 dB | 1.94e-09 V^2, 73.7 dB | 1.00e-07 / 5.65e-08 V^2 (56.5 / 59.0 dB) | 1.02e-07 / 5.84e-08 V^2 | 56.45 / 58.87 dB | 57.41 dB |
| ss_hot | 1.2e-09 V^2, 75.7 dB | 1.4e-09 V^2, 75.1 dB | 1.26e-10 V^2, 85.5 dB | 2.73e-09 V^2, 72.2 dB | 1.00e-07 / 5.65e-08 V^2 (56.5 / 59.0 dB) | 1.03e-07 / 5.92e-08 V^2 | 56.42 / 58.81 dB | 57.44 dB |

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

## What the power manager reads

For the IP's user, who reads slowly varying voltages (a supply through a divider, a thermal diode) from the
decimate-by-32 words of the tone mode. Each figure names its run and view. The model figures come from `make words`
(tools/dc_words.py) on parameter files rebuilt from the fitted values that the CI run's `mod` bench printed at each
corner (075ec41; the noise terms as fitted, seed 1): the bitstream from model/reudsm_model.sv, every word from
rtl/reudsm_decim.sv in Icarus; the ideal loop (the same model with no parameters, noiseless) beside it.

DC transfer of the tone mode, model, 41 DC levels over +/-0.9 of full scale, 256 valid words each (16-bit words,
LSB = 1.2 V / 65536 = 18.3 uV of differential input); gain error and offset of the best straight line through all
41, deviation from that line; word noise: the rms of the words about their mean, the worst level's beside:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| gain error over +/-0.9 (%) | -0.6851 | -0.7074 | -0.7225 | -0.6054 | -0.5901 | -0.8132 |
| gain error over +/-0.5 (%) | -0.4092 | -0.4670 | -0.4569 | -0.3239 | -0.3180 | -0.5478 |
| offset (uV) | -22.8 | 10.9 | -30.5 | 20.3 | 7.4 | 1.6 |
| largest deviation from the best line, +/-0.5 (uV) | 77.1 | 95.4 | 128.0 | 135.5 | 110.9 | 61.5 |
| largest deviation from the best line, +/-0.9 (uV) | 3427.0 | 2330.3 | 2818.0 | 2980.3 | 2950.2 | 2645.4 |
| word noise, rms over the 41 levels (uV) | 355.4 | 318.3 | 335.1 | 406.6 | 313.0 | 330.3 |
| word noise, worst level (uV) | 1184.2 | 976.1 | 1196.2 | 1484.3 | 728.9 | 927.2 |

The gain error is the resonator's: at DC the mean of x1's step is zero, so mean(v) = u - (g/a1) mean(x2) (review of
the second landing, G2). In the ideal loop it is -0.55 % within +/-0.5 of full scale and grows with the input as
mean(x2) grows (-0.81 % over +/-0.9 as one straight line; -0.74 % of reading at +/-0.75, -1.31 % at +/-0.9); a longer
decimation does not remove it. The fitted loops read 0.1-0.2 % less (-0.59 to -0.72 % over +/-0.9), mostly through
their fitted g (0.0063 against 0.0064) and a1d. The deviation from the best line, 3-4 mV over +/-0.9, is that growth
of the gain error, not noise; within +/-0.5 it is 77-136 uV. The word noise of a decimate-by-32 word (300-400 uV rms,
about 20 LSB) is the second-order loop's shaped quantization noise left in a 390 kHz band: the tone mode reads a DC
level to about 20 uV only by averaging some 300 words (a 2.6 kHz reading rate). The next issue's monitor mode (Cg
open, decimation by 256) is the mode for DC readings.

The offsets in the table (-31 to +20 uV) are the fits' nominal ones, without mismatch; the untrimmed offset under
mismatch, set by ota1 (1.3 mV sd at the last landing's `make mc`, "Offsets"), is two orders larger and is the reading's
main fixed error in the tone mode.

Long DC records (2048 valid words, model, `make words`; the `make levels` inputs):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| +0.75: mean word | 24424.71 | 24406.39 | 24401.20 | 24443.63 | 24445.33 | 24395.69 |
| +0.75: error, % of reading | -0.6156 | -0.6901 | -0.7113 | -0.5386 | -0.5317 | -0.7337 |
| +0.75: word noise (uV rms) | 295.6 | 308.2 | 374.2 | 388.0 | 380.3 | 270.5 |
| -0.75: mean word | -24424.58 | -24413.92 | -24421.86 | -24443.99 | -24444.21 | -24394.47 |
| -0.75: error, % of reading | -0.6161 | -0.6595 | -0.6272 | -0.5372 | -0.5363 | -0.7387 |
| -0.75: word noise (uV rms) | 312.4 | 303.0 | 293.2 | 377.1 | 393.0 | 275.5 |
| +0.9: mean word | 29150.03 | 29129.59 | 29127.11 | 29153.07 | 29155.51 | 29105.05 |
| +0.9: error, % of reading | -1.1569 | -1.2262 | -1.2346 | -1.1466 | -1.1383 | -1.3094 |
| +0.9: word noise (uV rms) | 462.8 | 242.5 | 153.6 | 521.3 | 524.9 | 525.0 |
| -0.9: mean word | -29149.36 | -29131.43 | -29127.10 | -29142.29 | -29156.77 | -29105.74 |
| -0.9: error, % of reading | -1.1591 | -1.2199 | -1.2346 | -1.1831 | -1.1340 | -1.3070 |
| -0.9: word noise (uV rms) | 457.2 | 283.9 | 162.1 | 801.3 | 626.2 | 529.9 |

Idle tones at DC (1024 valid words, model): the largest spur of the words' spectrum in dB of full scale, and its
height above the local floor:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ideal loop |
|---|---|---|---|---|---|---|
| u = 0: largest spur, dBFS / above the floor, dB | -83.6 / 2.8 | -83.9 / 3.1 | -79.8 / 9.6 | -83.1 / 3.2 | -81.3 / 4.6 | -81.2 / 7.4 |
| u = +0.001: largest spur, dBFS / above the floor, dB | -68.7 / 15.6 | -70.1 / 13.5 | -70.5 / 13.8 | -69.4 / 15.2 | -69.8 / 14.5 | -69.7 / 15.3 |
| u = +0.003: largest spur, dBFS / above the floor, dB | -72.0 / 13.0 | -70.8 / 12.4 | -71.0 / 16.2 | -70.9 / 14.4 | -70.8 / 13.1 | -70.5 / 14.8 |
| u = +0.01: largest spur, dBFS / above the floor, dB | -80.2 / 3.2 | -78.1 / 7.6 | -80.2 / 5.2 | -78.5 / 4.0 | -78.8 / 3.5 | -81.0 / 3.6 |
| u = -0.01: largest spur, dBFS / above the floor, dB | -78.6 / 6.9 | -80.1 / 5.8 | -80.2 / 3.6 | -81.3 / 4.4 | -81.1 / 3.5 | -80.0 / 4.3 |

Only small inputs (+0.001 and +0.003 of full scale) show a distinct tone, about -70 dBFS and 14-15 dB above the floor,
as the ideal loop does; elsewhere the largest spur is the noise hump, 3-7 dB above the floor.

Usable band of the words (review G3): SNDR of the decimate-by-32 words against tone frequency at -6 dBFS (coherent
tones, 390.6 kHz band), beside the bitstream's SNDR in the same band; the words' Nyquist frequency is the band edge,
noise from 0.39-1.17 MHz folds in and the sinc3 droops:

| tone | tt: words / bitstream | ss_cold: words / bitstream | ss_hot: words / bitstream | ff_cold: words / bitstream | ff_hot: words / bitstream | ideal loop: words / bitstream | tone's level in the words (dBFS) |
|---|---|---|---|---|---|---|---|
| 051.9 kHz | 60.80 / 57.45 | 62.35 / 58.35 | 60.07 / 59.52 | 62.15 / 59.61 | 60.40 / 58.84 | 61.29 / 58.25 | -6.25 |
| 100.7 kHz | 59.63 / 58.48 | 59.81 / 59.57 | 58.98 / 58.09 | 60.80 / 59.59 | 59.53 / 57.99 | 58.90 / 57.79 | -6.77 |
| 149.5 kHz | 59.22 / 57.35 | 59.42 / 58.96 | 60.13 / 59.42 | 58.14 / 59.10 | 59.34 / 59.75 | 59.38 / 59.02 | -7.64 |
| 198.4 kHz | 56.72 / 58.99 | 58.92 / 60.52 | 57.97 / 57.51 | 58.78 / 59.07 | 57.46 / 58.16 | 58.63 / 58.00 | -8.86 |
| 247.2 kHz | 56.60 / 59.00 | 56.56 / 59.06 | 56.34 / 58.82 | 56.19 / 59.00 | 56.86 / 58.92 | 55.94 / 57.07 | -10.47 |
| 296.0 kHz | 54.31 / 59.62 | 53.96 / 57.84 | 54.02 / 59.02 | 54.16 / 57.46 | 53.52 / 58.53 | 54.98 / 59.34 | -12.49 |
| 344.8 kHz | 52.60 / 58.49 | 52.52 / 59.79 | 51.57 / 57.78 | 51.46 / 59.71 | 53.22 / 60.06 | 51.93 / 57.45 | -14.97 |
| 381.5 kHz | 49.63 / 60.09 | 49.58 / 58.50 | 49.92 / 59.13 | 48.72 / 58.64 | 51.17 / 60.06 | 49.80 / 60.19 | -17.15 |

The specification's SNDR (56 dB) is the bitstream's (57.5-60.5 dB here at every corner and tone). The words hold 56 dB
to about 250 kHz; above that the sinc3's droop (the tone's level in the words: -10.5 dBFS at 247 kHz, -17.2 dBFS at
381 kHz for a -6 dBFS input) and the noise folded from 0.39-1.17 MHz take them to 54 dB at 296 kHz and 49-51 dB at the
band edge. The words' usable band at 56 dB is therefore about 250 kHz; a user who needs the whole 390 kHz band reads the
bitstream or decimates with a flatter filter.

Start-up latency: `valid` rises with the third word after reset, the first whose whole 94-clock window follows it
(edge 96, 3.84 us after the first sample; G4); an input step settles fully in three words (the sinc3's window). The
modulator itself leaves reset at the end of the first p1 after release, with the first decision +1 (design review R4).

DC supply rejection: ota_offset (each OTA in a resistive DC loop) at 1.08 and 1.32 V, tt, 10 fixed-seed mismatch
samples, ota1 and ota2 extracted (`signoff sim signoff/reudsm.toml ota_offset --corner tt --at vdd=1.08,1.32
--samples 10`, this issue's tree): the untrimmed offsets move by at most 6.7 uV (ota1) and 10.4 uV (ota2) over the
0.24 V of supply, 91 and 87 dB. ota1's reaches the bitstream as -(1 + g/a1) Vos1 ("Offsets"), ota2's only through the
first integrator's leak: the supply moves the reading by well under one 16-bit LSB. The references come from the
user's bench and set full scale directly: the reading follows VREFP - VREFN one for one.

References: the DAC draws from VREFP (and returns to VREFN), per clock, Cs1 x 0.3 V (1 - u) or (1 + u) on each side,
on average 3.75 uA x (1 - u^2) at 25 MHz, plus 0.94 uA for Cd2 (0.125 pF through 0.3 V each clock), on top of the
VCM divider's 60 uA (loop equations; an estimate). Each clock moves up to 0.3 pC a side in steps at the p2d edge.
Every bench in this tree, and every figure in this datasheet, feeds each reference through 5 ohm with 100 pF of
decoupling: the step is then 3 mV and settles with a 0.5 ns time constant, 36 time constants in the 18 ns window.
Weaker references were not characterised; as an estimate from settling alone, a source resistance R with only the
DAC's own 0.6 pF a side must keep R x 0.6 pF well under 2 ns (9 time constants in the window), about 3 kOhm.

Input: each side samples 0.5 pF (Cs1) in phase 1 through a bootstrapped switch, from the bottom-plate level left by
the previous phase 2 (the DAC reference). The switched load is 0.5 pF a clock, 80 kOhm a side at 25 MHz for a
changing input; at DC its mean current is zero, since the mean DAC level equals the input (loop equations). Every
bench drives the input through 100 ohm. As an estimate from settling alone (the charge moved each clock must settle
within phase 1, 19 ns, to better than the 16-bit LSB), a source of R ohm without decoupling must keep R x 0.5 pF
under 2 ns, about 4 kOhm; a higher-impedance source (a divider) wants a decoupling capacitor at the input of at least
several hundred times Cs1 (the kick 0.5 pF x 0.6 V is then under 1 mV before the source restores it). Not simulated
in this tree.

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
| `dout_word` | out | 16 | two's complement word, held between strobes; 0 after reset and through the two start-up words; saturates at +32767 and -32768 (second review, case 3) |
| `valid` | out | 1 | high for the one clock after a new word is registered, from the third word after reset on (the first whose whole window follows reset; review of the second landing, G4); low in reset and for the two start-up words |

| timing | value |
|---|---|
| word k | y[k] = sum_{j=0..93} h[j] x[32k + 31 - j], x[n] = +/-1 and 0 before the first sample; registered at rising edge 32k + 32 (edge 0, the first with `rst` low, reads x[0]); `valid` high from that edge to the next |
| first word (k = 0) | 32 input clocks after the first sample (1.28 us); covers x[0..31] only |
| start-up words | k = 0 and 1: their windows reach back before the reset (partial sums); not flagged, `dout_word` stays 0 |
| first valid word | k = 2, the first whole-window word, at edge 96 (3.84 us after the first sample): the start-up latency is three words |
| word period | 32 input clocks (1.28 us) |
| delay from a window's centre to its word | 47.5 input clocks |
| codes | constant 1 -> +32768, read as +32767; constant 0 -> -32768; a stream of mean m -> 32768 m (1101 repeated: +16384) |
| `din` | sampled at the rising edge; the modulator's `dout` changes just after that edge, so each edge reads the decision of the previous clock |

Checks, each a command bench of signoff/reudsm.toml run once (no corner bears on them):
- `decim` (benches/decim_tb.sv, Icarus): every word, start-up words included, against a direct convolution computed in
  the bench with h built there from three 32-sample boxcars, saturated, and each word's clock against the table above;
  `valid` at every clock against the rule above (high only at edge 32k + 32 with k >= 2); the streams of tests/cases/
  (constant 1 -> +32767, constant 0 -> -32768, 1101 -> +16384, 0100 -> -16384, written as numbers), the start-up case
  (a reset in mid-block, then 1101: no valid word before edge 96, then 16384 from the first valid word on; the RTL
  before G4 gives 17 failures on it), then the model's bitstream (model/reudsm_model.sv, ideal parameters) at u = +0.25
  and with a -6 dBFS tone. Prints `failures`.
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

`make area` (tools/area.py): ota1 and ota2 as drawn; every other block an **estimate** from its devices: transistor and
resistor footprints (source/drain contacts, poly end caps) times the overhead that the drawn OTAs needed for their own
devices (their drawn area less their capacitors, over their devices' footprints: 6.54 since the redraw, 3.55 before),
capacitors at their own footprint (MIM with its bottom-plate margin), kit logic cells at a 70 % row utilisation.

From `make area` on this issue's final circuit:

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
capacitors are the same size and orientation. Redrawn in this issue for the CM loop (review G1): the capacitors stand
in a column of their own beside the rows, over no wiring (the Miller capacitor CCB's bottom plate lay over the CMFB rows
and coupled 13 fF from outn into sb1); the series rppd units of RC and RG are meanders whose inner nodes never reach a
channel, the RG chain ends next to MX/MY (gy 33 fF of wire, 46 before); CMFB tracks and risers keep 1.2 um from other
nets, and a vss riser stands between the signal risers and the CMFB's. The largest couplings left on the CMFB nets are
x-y 14.1 fF and sa1-x 8.2 fF (18.7 before); d2-outn, vcmfb-outn and gy-z2 are below 1 fF (19.4, 13.6, 10.4 before).
Substrate and well ties run along every row. ota2 has ota1's finger counts and lengths at half the widths, with its own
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
signoff/reudsm.toml int1_ac int1_step int2_ac --schematic` at the five corners on the same circuit. The layout now costs
ota1 6.5 deg of CM margin at ff_hot (68.9 -> 62.4; 16 deg before the redraw) and ota2 about 11 deg (62.6 -> 51.8): ota2's
wiring is as long as ota1's at half the device capacitance (Design failures, "ota2 extracted: CM phase margin").

## Plots

![loop gain](int1_ac_loop.png)

Differential loop gain of ota1 in its integrator, frozen in phase 2 with its feedback network and next stage attached
(int1_ac, tt, ota1 extracted; `make plots` after `make test`). This plot and the two below are from the previous
landing's CI run (commit 61b5595: ota1's first layout and rhigh CM loop), not remade in this issue.

![states](mod_states.png)

The two integrator states and the decision over the first 40 counted clocks at u = +0.25 (mod, tt, ota1 extracted,
the same deck cut to 1.94 us). The model's output spectrum at ss_cold is in "The model" above.

## Power

Average power over the 256 counted clocks of `mod` (u = +0.25, 25 MHz), delivered by each source, from the CI run of
commit 075ec41 (ota1 and ota2 extracted, the rest schematic):

| source | tt | note |
|---|---|---|
| supply vdd | 1.250 mW | ota1 0.79 mW and ota2 0.40 mW of it (int1_ac, int2_ac operating points); clocks, DAC controls, quantizer and bias the rest |
| vrefp | 0.058 mW | the VCM divider (60 uA at 0.9 V) and the DAC's charge |
| vrefn | -0.019 mW | absorbs the divider's current at 0.3 V; counted by its magnitude |
| iref | 0.007 mW | 10 uA at the bias diode |
| total (row power) | 1.333 mW | limit 3.2 mW; 1.159 mW at ss_cold, 1.520 mW at ff_hot (the same run, not judged there) |

## What is not yet shown or is estimated

- bootsw: the largest voltage across a device reaches 1.3276 V at ff_cold and 1.3285 V at ff_hot (1.3291 V at the
  crossing ss_cold_1v32), above the 1.32 V largest supply by 5-8 mV dips at the clock edges (pending list, after four
  recorded attempts; a plain kit inverter driven by the same edges shows 1.338 V). The boosted gate against the
  substrate (gate-bulk of M1, M2, M7 and M9's drain junction) reaches 1.74-1.93 V; those devices are inverted whenever
  it is high, so their oxide sees Vgs and Vgd, which the row covers; `track` prints it apart as bootsw_vgsub_v.
- ota2's CM margin at the crossing ff_hot_1v08: 49.92 deg against 50 (not a CI corner; "Crossings of the ranges").
- Noise: ngspice has no periodic noise analysis and its devices are silent in transient; the amplifier noise in the
  model and the error budget is an estimate from .noise on each OTA in its integrator frozen in phase 2. Not counted:
  ota1's noise in phase 1, the references' noise, mismatch.
- The SNDR is the model's, with parameters fitted from transistor runs; no transistor run is long enough for a
  spectrum. The stretch row (62 dB) is above the ideal loop at this OSR: printed, unmet.
- The area of every block but ota1 and ota2 is an estimate from device footprints ("Area").
- The offsets' effect on the bitstream is an estimate from the loop equations, not a transistor run; the offsets,
  output common-mode split, crossings and input levels of commit 83c91f1 were not all rerun on this circuit (each
  table says what was).
- The reference current and decoupling, and the input's tolerated source impedance, are estimates from the loop
  equations and settling ("What the power manager reads"); every bench uses 5 ohm and 100 pF per reference and 100 ohm
  at the input.
- The benches int1_step, cm and track start from a supply ramp; signoff notes that their first operating point came
  from ngspice's transient fallback, which for a circuit starting at 0 V is the expected state.
- `cm` takes about 20 s a run (closed through the real quantizer), over the 15 s that the design review budgeted.
- The whole-modulator run: `mod` is one command bench a corner (the fits through clkgen, the transistor modulator
  once, the model twice); its transistor run takes about 8.4 minutes at a corner on one core against the 6 aimed at
  (architecture, section 5) and the design review's 4 (R6): not met. A profile at ss_cold: 90 % of the run is device
  evaluation, 6 % factoring; 65 100 time points, 25 % rejected. trtol 15 and trapezoidal integration cut 13 % and 29 %
  of the iterations but flipped a decision; chgtol 1e-13 broke the count; itl4 and maxord changed nothing (Design
  failures). KLU is not used, since it stopped about one run in ten.
