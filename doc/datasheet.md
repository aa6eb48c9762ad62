# reudsm datasheet (first transistor-level cut)

Second-order, 1-bit switched-capacitor delta-sigma modulator on IHP SG13G2, sg13_lv devices only.
Every figure here is from the schematic (leaf cells netlisted from xschem, levels above as SPICE, estimated wire loads
and junction areas), simulated by `signoff run signoff/reudsm.toml` in the CI run of commit 185cbbe (`bash .ci/run` on a fresh clone, 2026-12-25, 8 cores, 934 s). No block is drawn yet, so no figure
is from an extracted layout; the model is not built, so none is from the model.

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

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ota1_gain | int1_ac.gain_db | >= 60 dB | 69.74 | 68.08 | 65.6 | 71.3 | 67.94 |
| ota1_ugf | int1_ac.ugf_mhz | >= 80 MHz | - | 227.7 | 144 | - | - |
| ota1_ugf_stretch (stretch) | int1_ac.ugf_mhz | >= 110 MHz | - | 227.7 | 144 | - | - |
| int1_settle | int1_step.settle_ns | <= 18 ns | 9.238 | 10.72 | 11.66 | 7.598 | 8.168 |
| ota1_pm | int1_ac.pm_deg | >= 60 deg | 95.14 | 102.8 | 95.8 | 90.81 | 85.22 |
| ota1_cm_pm | int1_ac.cm_pm_deg | >= 50 deg | 84.98 | 97.91 | 83.59 | 74.28 | 55.21 |
| ota2_pm | int2_ac.pm_deg | >= 60 deg | 97.62 | 106.5 | 99.32 | 93.95 | 89.51 |
| ota2_cm_pm | int2_ac.cm_pm_deg | >= 50 deg | 85.29 | 98.09 | 83.83 | 75.04 | 55.91 |
| quant_resolve | quant.resolve_ns | <= 3 ns | 0.6493 | 1.223 | 1.068 | 0.4336 | 0.464 |
| ocm1 | cm.ocm1_err_mv | <= 40 mV | 21.83 (20 samples, worst) | 53.21 (20 samples, worst) | 44.76 (20 samples, worst) | 23.05 (20 samples, worst) | 22.46 (20 samples, worst) |
| ocm2 | cm.ocm2_err_mv | <= 40 mV | 42.18 (20 samples, worst) | 77.16 (20 samples, worst) | 41.74 (20 samples, worst) | 52.36 (20 samples, worst) | 42.56 (20 samples, worst) |
| density_typ | mod.density | >= 0.615 <= 0.635  | 0.6211 | - | - | - | - |
| density | mod.density | >= 0.615 <= 0.635  | 0.6211 | 0.625 | 0.625 | 0.625 | 0.625 |
| power | mod.power_mw | <= 3.2 mW | 1.306 | - | - | - | - |
| sndr | model.sndr_db | >= 56 dB | - | - | - | - | - |
| sndr_stretch (stretch) | model.sndr_db | >= 62 dB | - | - | - | - | - |
| agree | agree.agree_pct_fs | <= 2 % | - | - | - | - | - |
| decim_bench | decim.failures | <= 0  | - | - | - | - | - |
| decim_reset | decim_reset.x_outputs | <= 0  | - | - | - | - | - |
| decim_route | decim_flow.route_violations | <= 0  | - | - | - | - | - |
| decim_setup_slow | decim_flow.setup_slack_slow_ns | >= 0 ns | - | - | - | - | - |
| decim_hold_slow | decim_flow.hold_slack_slow_ns | >= 0 ns | - | - | - | - | - |
| decim_setup_fast | decim_flow.setup_slack_fast_ns | >= 0 ns | - | - | - | - | - |
| decim_hold_fast | decim_flow.hold_slack_fast_ns | >= 0 ns | - | - | - | - | - |
| track_harm | track.harm_db | >= 70 dB | - | 125.5 | - | - | 133.6 |
| clk_nonoverlap | quant.nonov_ns | >= 0.5 ns | 0.777 | 1.156 | 1.231 | 0.5389 | 0.6222 |
| clk_p2_window | quant.p2w_ns | >= 18 ns | 18.79 | 18.24 | 18.09 | 19.15 | 19 |
| quant_tie | quant.tie_ok | >= 1  | 1 | 1 | 1 | 1 | 1 |
| clkq_held | quant.held_ok | >= 1  | 1 | 1 | 1 | 1 | 1 |
| sum_cm | mod.sum_cm_err_mv | <= 50 mV | 11.84 | 15 | 15.08 | 14.54 | 14.64 |
| sum2_cm_mismatch | cm.sum2_cm_mv | <= 50 mV | 18.08 (20 samples, worst) | 35.34 (20 samples, worst) | 27.6 (20 samples, worst) | 13.62 (20 samples, worst) | 13.75 (20 samples, worst) |

The table is printed by doc/tables.py from the values that run wrote (`make tables`); a row with mismatch samples shows
its worst sample. A dash is a corner where the row is not judged, or a row whose bench is not built yet (the model, the
agreement bench and the decimator). Reading figures that no row judges, from the same run: ota1 draws 0.78 mW and ota2
0.39 mW at tt (int1_ac, int2_ac operating points); the first integrator's step is 299.6 mV with a slew of 1.6 ns at tt;
the quantizer's clock generator puts p1d 0.42 ns after p1 at tt.

## Plots

![loop gain](int1_ac_loop.png)

Differential loop gain of ota1 in its integrator, frozen in phase 2 with its feedback network and next stage attached
(int1_ac, tt, schematic; `make plots` after `make test`).

![states](mod_states.png)

The two integrator states and the decision over the first 40 counted clocks at u = +0.25 (mod, tt, schematic, the same
deck cut to 1.94 us).

## Power

Average power over the 256 counted clocks of `mod` (u = +0.25, 25 MHz), delivered by each source:

| source | tt | note |
|---|---|---|
| supply vdd | 1.222 mW | ota1 0.78 mW and ota2 0.39 mW of it (int1_ac, int2_ac operating points); clocks, DAC controls, quantizer and bias the rest |
| vrefp | 0.058 mW | the VCM divider (60 uA at 0.9 V) and the DAC's charge |
| vrefn | -0.019 mW | absorbs the divider's current at 0.3 V; counted by its magnitude |
| iref | 0.007 mW | 10 uA at the bias diode |
| total (row power) | 1.306 mW | limit 3.2 mW; 1.13 mW at ss_cold, 1.50 mW at ff_hot (the same run, not judged there) |

## What is not yet shown or is estimated

- Output common mode under mismatch (rows ocm1, ocm2) is unmet: see the pending list and "Design failures".
- Offsets are untrimmed and not yet reported as figures; the loop shapes them. The comparator's offset under mismatch
  was -3 mV and +9 mV in two seeds at tt (a hand run of the quant deck, not a row).
- No noise figure: ngspice has no periodic noise analysis and its devices are silent in transient; the error budget's
  amplifier-noise estimate from .noise is not done yet (pending).
- bootsw: for under 0.2 ns at the clock edges two inner nodes dip below vss, where one device sees up to 1.32 V at
  ss_cold and 1.52 V at ff_cold (1.32 V is the largest supply).
- The benches int1_step, cm and track start from a supply ramp; signoff notes that their first operating point came
  from ngspice's transient fallback, which for a circuit starting at 0 V is the expected state.
- The CMFB phase margins (cm_pm_deg) are read by AC on the OTA's vcm pin, which also reaches the bias replica MCR
  through its 10 MHz low-pass: a scratch copy of ota1 with MCR's low-pass on a separate, quiet VCM read 61.0 degrees at
  ff_hot and 86.5 at tt against the bench's 55.2 and 85.0, so the figures in the table are pessimistic by up to about
  6 degrees at ff_hot.
- `cm` takes about 20 s a run (closed through the real quantizer), over the 15 s that the design review budgeted.
- The whole-modulator run (mod) takes 602 s (10.0 minutes) at ss_cold on one core of this run's fully loaded 8-core machine (587-630 s at the five corners), against the 4 minutes that the design review
  budgeted (R6): not met.
