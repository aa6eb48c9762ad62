# reudsm

reudsm is a second-order, 1-bit switched-capacitor delta-sigma modulator IP on IHP SG13G2 (sg13_lv devices only, one
1.2 V supply, 1.08-1.32 V and 0-110 C). It samples at 25 MHz with an oversampling ratio of 32 and is specified for 56 dB SNDR in a 390 kHz band
(shown on its real-number model, fitted to the transistors at each corner): it is the supply and thermal-diode monitor
of an inference accelerator. The input is
differential around 0.6 V with +/-0.6 V full scale, set by bench references of 0.9 V and 0.3 V.

This tree holds the whole modulator as transistors, every block judged at five corners of process, supply and
temperature with fixed-seed mismatch where matching matters. The first integrator's OTA (ota1) is drawn in Magic and
judged on its extracted netlist; the other blocks are schematics with junction areas and estimated wire loads. A
SystemVerilog real-number model of the loop takes its parameters from clocked transistor runs at the same corner and
gives the SNDR; it is held to the transistors' bitstream density at every corner. A sinc3 decimate-by-32 filter
(SystemVerilog, 16-bit output) goes through the stock OpenROAD flow on sg13g2_stdcell.

## Block diagram

```
            vinp,vinn                         x1p,x1n                     x2p,x2n
   input ──[bootsw]── Cs1 ─┐            ┌──[bootsw]── Cs2 ─┐         ┌──────────────┐
                           ├─ ota1 ─────┤                  ├─ ota2 ──┤  StrongARM   │── SR latch ── q ──┬── dout buffer ── dout
   VREFP/VREFN ── DAC ─────┘  (Ci1 2p)  │  VREFP/VREFN ─ Cd2┘ (Ci2)  │  (clkq = p1) │   (preset 1)      │
        ^                     ^         │                            └──────────────┘                   │
        │                     └── Cg ───┼──────────── x2 (resonator branch, -g x2) ◄────                │
        └─────────────── dacsel: dp = p2d.q, dn = p2d.not q (low in reset) ◄────────────────────────────┘
   clk ── clkgen: p1, p1d, p2, p2d (+ complements), clkq, reset      iref ── bias: 20 uA, 10 uA, VCM = 0.6 V

   dout ── reudsm_decim (sinc3, decimate by 32, logic on sg13g2_stdcell) ── 16-bit words, valid, at 781.25 kHz
```

Loop (architecture, section 1): x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n], x2[n+1] = x2[n] + a2 x1[n] - b2 v[n],
v[n] = sign(x2[n]); a1 = 1/4 (Cs1/Ci1 = 0.5p/2p), a2 = 1/2, b2 = 1/4, g = 0.0064 (Cg = 12.8 fF).

| block | file | what it is |
|---|---|---|
| ota1, ota2 | cells/ota1.sch, cells/ota2.sch | fully differential two-stage Miller OTAs, PMOS input pair, cascoded loads, two-pair CMFB with a mirror load (gain of its own); ota2 is the half-current copy |
| ota1 layout | layout/ota1.tcl | Magic Tcl with the kit's device generators: common-centroid input pair with dummies, interdigitated loads and CMFB pairs, mirrored Miller capacitors |
| bootsw | cells/bootsw.sch | bootstrapped NMOS sampling switch (input and x1) |
| strongarm, srlatch | cells/strongarm.sch, cells/srlatch.sch | StrongARM comparator and NAND SR latch |
| clkgen, dacsel | cells/clkgen.sch, cells/dacsel.sch | non-overlapping two-phase clocks, StrongARM clock and reset timing; DAC controls |
| bias | cells/bias.sch | cascoded mirror of the bench current, VCM divider |
| integ1, integ2, quantizer, modulator | netlists/*.spice | the levels above, hand-written SPICE |
| reudsm_model | model/reudsm_model.sv | real-number model of the loop (Icarus), parameters fitted from transistor runs by tools/model_bench.py |
| reudsm_decim | rtl/reudsm_decim.sv, flow/ | sinc3 decimate-by-32 filter, 16-bit two's complement, saturating; the stock OpenROAD flow by flow/run.sh |

## Results

Each figure is from the CI run of commit 61b5595 (`bash .ci/run` on a fresh clone with an empty HOME, 2026-12-25,
8 cores: `make test` 1762 s of wall time, 160.4 CPU-minutes). ota1 is simulated from its extracted layout in every bench
that holds it ("extracted" below); the other blocks from their schematics. The worst corner is shown (the worst mismatch
sample where the row has samples). The full table by corner is in the datasheet, section "Figures by corner".

| row | limit | worst | where | view | state |
|---|---|---|---|---|---|
| bitstream density at u = +0.25, 256 clocks (make typ) | 0.615-0.635 | 0.625 (160/256) | tt | ota1 extracted | met |
| bitstream density, every corner | 0.615-0.635 | 0.6211 (159/256); 0.625 at the other four | ss_cold | ota1 extracted | met |
| modulator power | <= 3.2 mW | 1.330 mW | tt | ota1 extracted | met |
| ota1 DC gain in its integrator | >= 60 dB | 65.4 dB | ss_hot | extracted | met (also in signoff/ota1.toml) |
| ota1 unity-gain frequency in its integrator | >= 80 MHz (stretch 110) | 140.6 MHz | ss_hot | extracted | met, stretch met |
| integ1 settles to 0.4 % | <= 18 ns | 11.0 ns | ss_hot | extracted | met |
| ota1 loop phase margin | >= 60 deg | 76.6 deg | ff_hot | extracted | met |
| ota1 CMFB phase margin | >= 50 deg | 39.4 deg | ff_hot | extracted | **unmet**, pending (54.9-73.9 at the other corners) |
| ota2 loop phase margin / CMFB phase margin | >= 60 / >= 50 deg | 89.6 / 54.7 deg | ff_hot | schematic | met |
| quantizer resolves 1 mV | <= 3 ns | 1.22 ns | ss_cold | schematic | met |
| ota1 output common mode under mismatch (20 samples) | <= 40 mV | 21.0 mV | ss_hot | extracted | met |
| ota2 output common mode under mismatch (20 samples) | <= 40 mV | 25.8 mV | ss_hot | schematic | met |
| SNDR at -6 dBFS in 390.6 kHz, worst of four tone bins | >= 56 dB (stretch 62) | 57.58 dB (58.86 at ss_cold; ideal loop 56.52) | ss_hot | model | met, stretch missed (above the ideal loop) |
| model against transistors, density over 256 clocks | <= 2 % of full scale | 0.78 % (one count); 0 at the other four | ss_hot | model, ota1 extracted | met |
| decimator bench mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | - | RTL | met |
| decimator routing violations; setup / hold slack, 5 % derate | 0; >= 0 ns | 0; 24.88 / 0.442 ns slow, 27.75 / 0.058 ns fast | slow, fast | routed block | met |
| ota1 drawn: DRC, LVS, extraction, gain (signoff/ota1.toml) | zero errors, match, >= 60 dB | clean, match, 65.4 dB | ss_hot | extracted | SIGNOFF PASS; area 8647 um^2 |
| phase-1 tracking harmonics through bootsw (project row) | >= 70 dB | 119.5 dB | ss_cold | schematic | met |
| largest voltage across a bootsw device (project row, review F2) | <= 1.32 V | 1.338 V | ff_cold | schematic | **unmet**, pending (1.12-1.23 V at tt and ss) |
| clock non-overlap / phase-2 width (project rows) | >= 0.5 ns / >= 18 ns | 0.539 ns / 18.09 ns | ff_cold / ss_hot | schematic | met |
| latch tie and clkq hold after reset (project rows, design review R4) | 1 | 1 | every corner | schematic | met |
| summing-node common mode, both integrators (project row) | <= 50 mV from 0.3 V | 17.2 mV | ff_hot | ota1 extracted | met |
| integ2 summing-node common mode under mismatch (project row) | <= 50 mV | 18.6 mV | ff_hot | ota1 extracted | met |

Planted faults, each caught in that run: ota2's Miller capacitors drawn 3.5 x 7 um in place of 11.5 x 23 um (row
ota2_pm fails); Cg's cross-coupling reversed in integ1 (the model's fitted g changes sign and sndr fails); the
decimator's positive saturation bound written as +32768 (decim_bench fails); and in ota1's layout the cascode M4B's
source strapped to c1 in place of c2 (LVS fails). Area: ota1 8647 um^2 drawn, the whole modulator about 27 700 um^2
(the rest estimated from device footprints, `make area`).

## Commands

Every target builds what it needs first (the leaf-cell netlists from xschem, ota1's layout and its extracted netlist).

- `make typ`: the whole modulator as transistors at typical: VDD ramped from 0, reset, 256 counted clocks at +0.25 of
  full scale; prints the bitstream density (0.625 expected; 0.615-0.635 meets the row), power and the summing-node
  common mode.
- `make test`: the SNDR estimator's tests, then `signoff run` whole on each configuration in signoff/ (reudsm.toml:
  every row, the benches at their corners, the model, the agreement, the decimator and the planted faults; ota1.toml:
  ota1's DRC, LVS, extraction and its extracted row). This is the test command that CI (`.ci/run`) calls; it prints
  each row's figure and a verdict for each configuration.
- `make corners`: every bench but the whole-modulator ones at the five corners and at five crossings of the ranges
  (signoff/crossings/reudsm_x.toml); prints a table of every figure by corner (build/corners/table.md).
- `make mc`: cm, ota_offset and quant_offset with 20 fixed-seed mismatch samples at each corner; prints mean, sd and
  worst of each figure (build/mc/table.md): the output common mode and the untrimmed offsets.
- `make layout`: draws ota1 (layout/ota1.tcl), signs it off (DRC, LVS, extraction, the planted layout fault; prints
  the verdict of signoff/ota1.toml), and reruns int1_ac and int1_step on the extracted netlist at every corner.
- `make sndr` (`make sndr C=ss_cold` for one corner): the model bench at the slow corners: fits the model's
  parameters from clocked transistor runs of both integrators and the quantizer and from the .noise estimate at that
  corner, runs the SystemVerilog model for 8192 clocks with a -6 dBFS tone at four fixed bins, and prints each fitted
  parameter, `sndr_db` (the worst bin) and the ideal loop's figures beside it.
- `make decim`: the sinc3 decimator: a synthesis check (yosys), its self-checking bench around the model
  (`failures`), the Icarus reset test (`x_outputs`) and the stock OpenROAD flow on sg13g2_stdcell (prints
  `route_violations` and setup and hold slack at the slow and fast corners with a 5 % derate).
- `make area`: the whole modulator's area: ota1 drawn, every other block estimated from its devices' footprints
  (prints a table by block and `area_um2`).
- `make levels`: the whole modulator at +0.6 and -0.5 of full scale and after 32 clocks at +1.2 (20 % beyond full
  scale), at typical, beside the ideal loop (tools/ideal_loop.py); prints each density.
- `make bench B=quant C=ss_cold`: one bench at one corner; prints all that the bench prints.
- `make plots`, `make tables`: the datasheet's plots and table of figures by corner from the last `make test` (plots
  need matplotlib).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), besides xschem, ngspice,
Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3
with NumPy, and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Open items

signoff/pending lists every row that fails today, with its figure and reason; CI prints it. Two rows are open, each
after three recorded attempts: ota1's common-mode phase margin on the extracted layout (39.4 deg at ff_hot against 50)
and the largest voltage across a bootsw device (1.338 V at ff_cold against 1.32 V). Whole-modulator run time stays
over the design review's 4-minute budget (about 8.4 minutes a corner).

## Documents

In doc/: the datasheet (figures by corner, crossings, mismatch and offsets, input levels, the model and its fitted
parameters, the agreement, the error budget, the decimator's ports and timing, area, ota1's layout, power, plots, and
what is estimated or not yet shown); the review table, doc/design_review.rst (each finding of the design reviews,
with the run that shows it handled or why it is open); and the design failures, doc/failures.md (each failure met, with
cause, fix and the run that showed it). `make plots` and `make tables` remake the
datasheet's plots and table from the last `make test`.
