# reudsm datasheet (first transistor-level cut)

Second-order, 1-bit switched-capacitor delta-sigma modulator on IHP SG13G2, sg13_lv devices only.
Every figure here is from the schematic (leaf cells netlisted from xschem, levels above as SPICE, estimated wire loads
and junction areas), simulated by `signoff run signoff/reudsm.toml` in RUN_NAME. No block is drawn yet, so no figure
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

TABLE

The table is printed by docs/tables.py from the values that run wrote (`make tables`); a row with mismatch samples shows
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

POWER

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
- The whole-modulator run (mod) takes MOD_TIME at ss_cold on one core, against the 4 minutes that the design review
  budgeted (R6): not met.
