# reudsm

reudsm is a second-order, 1-bit switched-capacitor delta-sigma modulator IP on IHP SG13G2 (sg13_lv devices only, one
1.2 V supply, 1.08-1.32 V and 0-110 C). It samples at 25 MHz with an oversampling ratio of 32 and is specified for 56 dB SNDR in a 390 kHz band
(shown on its real-number model, fitted to the transistors at each corner): it is the supply and thermal-diode monitor
of an inference accelerator. The input is
differential around 0.6 V with +/-0.6 V full scale, set by bench references of 0.9 V and 0.3 V.

This tree holds the whole modulator as transistors, every block judged at five corners of process, supply and
temperature with fixed-seed mismatch where matching matters. Both integrators' OTAs (ota1, ota2) are drawn in Magic by
one script and judged on their extracted netlists; the other blocks are schematics with junction areas and estimated
wire loads. A
SystemVerilog real-number model of the loop takes its parameters from clocked transistor runs at the same corner and
gives the SNDR; it is held to the transistors' bitstream density and, driven by their decisions, to their states clock
by clock, at every corner, from one transistor run of the modulator a corner. A sinc3 filter decimating by 32 (tone
mode) or 256 (monitor mode, set by its `mode` input; SystemVerilog, 16-bit output) goes through the stock OpenROAD flow
on sg13g2_stdcell. The monitor mode's analog part (the `mode` pin, ota1's choppers) is not built yet; its DC figures
are shown on the model.

## Block diagram

```
            vinp,vinn                         x1p,x1n                     x2p,x2n
   input ──[bootsw]── Cs1 ─┐            ┌──[bootsw]── Cs2 ─┐         ┌──────────────┐
                           ├─ ota1 ─────┤                  ├─ ota2 ──┤  StrongARM   │── SR latch ── q ──┬── dout buffer ── dout
   VREFP/VREFN ── DAC ─────┘  (Ci1 2p)  │  VREFP/VREFN ─ Cd2┘(Ci2 .75p)│  (clkq = p1) │   (preset 1)      │
        ^                     ^         │                            └──────────────┘                   │
        │                     └── Cg ───┼──────────── x2 (resonator branch, -g x2) ◄────                │
        └─────────────── dacsel: dp = p2d.q, dn = p2d.not q (low in reset) ◄────────────────────────────┘
   clk ── clkgen: p1, p1d, p2, p2d (+ complements), clkq, reset      iref ── bias: 20 uA, 10 uA, VCM = 0.6 V

   dout, mode ── reudsm_decim (sinc3, decimate by 32 or 256, logic on sg13g2_stdcell) ── 16-bit words, valid, at 781.25 or 97.66 kHz
```

Loop (architecture, section 1): x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n], x2[n+1] = x2[n] + a2 x1[n] - b2 v[n],
v[n] = sign(x2[n]); a1 = 1/4 (Cs1/Ci1 = 0.5p/2p), a2 = 1/6 (Cs2/Ci2 = 0.125p/0.75p), b2 = 1/12 (Cd2 = 62.5 fF), g = 0.0192
(Cg = 38.4 fF): the architecture's loop (a2 = 1/2, b2 = 1/4, g = 0.0064) with x2 scaled by 1/3, the same decisions, so that
x2 stays within ota2's swing with the input held at +/-0.9 of full scale.

| block | file | what it is |
|---|---|---|
| ota1, ota2 | cells/ota1.sch, cells/ota2.sch | fully differential two-stage Miller OTAs, PMOS input pair, cascoded loads, two-pair CMFB with a mirror load (gain of its own), every resistor of the CM loop rppd; ota2 is the half-current copy |
| ota1, ota2 layout | layout/ota1.tcl (OTA=ota1 or ota2) | Magic Tcl with the kit's device generators, one size table per OTA: common-centroid input pair with dummies, interdigitated loads and CMFB pairs, mirrored Miller capacitors, capacitors in a column of their own, the CMFB's resistor chains as meanders |
| bootsw | cells/bootsw.sch | bootstrapped NMOS sampling switch (input and x1) |
| strongarm, srlatch | cells/strongarm.sch, cells/srlatch.sch | StrongARM comparator and NAND SR latch |
| clkgen, dacsel | cells/clkgen.sch, cells/dacsel.sch | non-overlapping two-phase clocks, StrongARM clock and reset timing; DAC controls |
| bias | cells/bias.sch | cascoded mirror of the bench current, VCM divider |
| integ1, integ2, quantizer, modulator | netlists/*.spice | the levels above, hand-written SPICE |
| reudsm_model | model/reudsm_model.sv | real-number model of the loop (Icarus), parameters fitted from transistor runs by tools/model_bench.py |
| reudsm_decim | rtl/reudsm_decim.sv, flow/ | sinc3 filter decimating by 32 or 256 (`mode`; a change restarts it), 16-bit two's complement, saturating; the stock OpenROAD flow by flow/run.sh |

## Results

Each figure is from the CI run of commit dce9c4e (`bash .ci/run` on a fresh clone with an empty HOME and a read-only
copy of shared/ beside it, 2026-12-27, 8 cores, nothing else running: `make test` 1805 s of wall time, 203.4
CPU-minutes). That run ended SIGNOFF PASS for ota1 and ota2 and SIGNOFF OPEN for reudsm (38 of 40 rows met; the open
ones, bootsw_vmax and mon_gain_error, on the pending list; every planted fault caught). The commits after it change
documents only. ota1 and ota2 are simulated from their extracted layouts in every bench that holds them ("extracted"
below); the other blocks from their schematics. The worst corner is shown (the worst mismatch sample where the row has
samples). The full table by corner is in the datasheet, section "Figures by corner".

| row | limit | worst | where | view | state |
|---|---|---|---|---|---|
| bitstream density at u = +0.25, 256 clocks (make typ) | 0.615-0.635 | 0.625 (160/256) | tt | ota1, ota2 extracted | met |
| bitstream density, every corner | 0.615-0.635 | 0.6211 (159/256) at ss_cold and ss_hot; 0.625 at the other three | ss_cold | ota1, ota2 extracted | met |
| modulator power | <= 3.2 mW | 1.333 mW | tt | ota1, ota2 extracted | met |
| ota1 DC gain in its integrator | >= 60 dB | 65.05 dB | ss_hot | extracted | met (also in signoff/ota1.toml) |
| ota1 unity-gain frequency in its integrator | >= 80 MHz (stretch 110) | 136.9 MHz | ss_hot | extracted | met, stretch met |
| integ1 settles to 0.4 % | <= 18 ns | 11.31 ns | ss_hot | extracted | met |
| ota1 loop phase margin | >= 60 deg | 78.2 deg | ff_hot | extracted | met |
| ota1 CMFB phase margin | >= 50 deg | 62.1 deg | ff_hot | extracted | met (59.8 at the worst crossing) |
| ota2 loop phase margin / CMFB phase margin | >= 60 / >= 50 deg | 73.6 / 52.8 deg | ff_hot | extracted | met (50.9 at the crossing ff_hot_1v08; ota2_pm_extracted in signoff/ota2.toml too) |
| quantizer resolves 1 mV | <= 3 ns | 1.22 ns | ss_cold | schematic | met |
| ota1 output common mode under mismatch (20 samples) | <= 40 mV | 22.2 mV | ss_cold | extracted | met |
| ota2 output common mode under mismatch (20 samples) | <= 40 mV | 20.3 mV | ss_hot | extracted | met |
| ota1 / ota2 output common mode, input held at +/-0.9 of full scale for 40 clocks from reset, 5 samples (project rows) | <= 40 mV | 32.4 / 22.5 mV | ss_cold / ss_hot | extracted | met (ota2 up to 144 mV at the plan's scale of x2) |
| SNDR at -6 dBFS in 390.6 kHz, worst of four tone bins | >= 56 dB (stretch 62) | 56.98 dB (58.29 at ss_cold; ideal loop 56.52) | ss_hot | model, fitted in the same run as the transistors | met, stretch missed (above the ideal loop) |
| model against transistors, density over 256 clocks (mod) | <= 2 % of full scale | 0.78 % (one count) at ss_hot and ff_hot; 0 at the other three | ss_hot | model, transistors | met |
| model's x1 / x2 against the transistors', driven, rms (project rows, G5, H1) | <= 1 % / <= 1 % | 0.012 % / 0.039 % | ff_hot | model, transistors | met |
| loop fits' rms residual, x1 / x2 (project rows, H1) | <= 1e-4 of full scale | 7.4e-6 / 2.2e-5 | ff_hot / tt | transistors | met |
| resonator coefficient g fitted (project row, tt) | 0.01728-0.02112 | 0.01921 | tt | transistors | met (the planted Cg fault reads it reversed) |
| decimator bench mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | - | RTL | met |
| decimator (ratio 32 and 256) routing violations; setup / hold slack, 5 % derate | 0; >= 0 ns | 0; 22.74 / 0.465 ns slow, 26.84 / 0.078 ns fast | slow, fast | routed block | met |
| ota1, ota2 drawn: DRC, LVS, extraction, extracted row | zero errors, match | clean, match; 65.04 dB / 73.6 deg | - | extracted | SIGNOFF PASS each; 14 468 and 12 781 um^2 |
| phase-1 tracking harmonics through bootsw (project row) | >= 70 dB | 121.2 dB | ff_hot | schematic | met |
| largest voltage across a bootsw device, -6 dBFS and full scale (project row) | <= 1.32 V | 1.3317 V (1.3285 with the 8/0.13 top-plate switch) | ff_hot | schematic | **unmet, out of reach by analysis** (a kit inverter with the same edge puts 1.338 V across its own devices), pending |
| clock non-overlap / phase-2 width (project rows) | >= 0.5 ns / >= 18 ns | 0.539 ns / 18.09 ns | ff_cold / ss_hot | schematic | met |
| latch tie and clkq hold after reset (project rows, design review R4) | 1 | 1 | every corner | schematic | met |
| summing-node common mode, both integrators (project row) | <= 50 mV from 0.3 V | 22.7 mV | ff_hot | extracted | met |
| monitor mode: gain error over +/-0.75 of full scale, ratio 256, Cg open (project row, A4) | <= 0.1 % | 0.127 % (0.075-0.093 at tt and the slow corners) | ff_cold | model, fitted in the same run | **unmet** at ff_cold and ff_hot: the references' droop (the VCM divider's 60 uA through 5 ohm), pending |
| monitor mode: deviation from the best line / word noise (project rows, A4) | <= 30 uV / <= 25 uV | 9.3 uV / 15.6 uV | ff_hot | model, fitted in the same run | met |
| integ2 summing-node common mode under mismatch (project row) | <= 50 mV | 22.1 mV | ff_hot | extracted | met |

Planted faults, each caught in that run: ota2's Miller capacitors drawn 3.5 x 7 um in place of 11.5 x 23 um, in its
schematic and its layout's size table (row ota2_pm_extracted fails, signoff/ota2.toml); Cg's cross-coupling reversed in
integ1 (the loop fit's g reads -0.0192 and the row resonator_g fails, on the short `loopfit` bench at typical); the
decimator's positive saturation bound written as +32768 (decim_bench fails); and in ota1's layout the cascode M4B's
source strapped to c1 in place of c2 (LVS fails). Area: ota1 14 468 um^2 and ota2 12 781 um^2 drawn, the whole modulator
about 43 400 um^2 (the rest estimated from device footprints, `make area`).

CPU of that run, by bench (the span of each run folder's writes, one ngspice thread a run, as CI prints it with
tools/bench_times.py; the sum, 202.2 minutes, agrees with CI's `times`, 203.4 CPU-minutes); reudsm's configuration
took 194.5 of them against the 90 budgeted (pending list, `ci_cpu_budget`), and `make test` missed its 180. The CI
run of dd348dd, 35 minutes earlier, ran the same benches (its fits differ in two least-squares columns) in 171.1
CPU-minutes (reudsm 163.3, beside it in brackets), and the CI run of b4a0adc (documents after dce9c4e; every figure the
same to the last digit) 50 minutes later in 220.3 (reudsm 211.0; 1979 s of wall time): the machine's speed moved by
about a third over the hour, on one and the same work.

| configuration | bench | runs | minutes |
|---|---|---|---|
| reudsm | mod (fits 4.6-5.1 min, the transistor run 15.3-16.4 min and the model 0.3 min a corner) | 5 | 104.6 (87.1) |
| reudsm | cm_dc (5 mismatch samples at each corner, two 1820 ns passes a run) | 25 | 46.4 (39.0) |
| reudsm | cm (20 mismatch samples at each corner) | 100 | 18.8 (16.0) |
| reudsm | track | 5 | 5.1 (3.8) |
| reudsm | decim_flow | 1 | 3.7 (3.1) |
| reudsm | quant | 5 | 3.1 (2.8) |
| reudsm | int2_ac | 5 | 3.0 (2.7) |
| reudsm | int1_ac | 5 | 2.6 (2.5) |
| reudsm | loopfit, and again under the Cg fault | 2 | 5.4 (4.5) |
| reudsm | int1_step | 5 | 1.8 (1.8) |
| reudsm | decim, decim_reset, decim under its fault | 3 | 0.0 (0.0) |
| ota2 | int2_ac, and again under the Miller-capacitor fault | 10 | 5.4 (4.2) |
| ota1 | int1_ac | 5 | 2.3 (2.1) |
| all | | 176 | 202.2 (169.8) |

## Commands

Every target builds what it needs first (the leaf-cell netlists from xschem, ota1's and ota2's layouts and their
extracted netlists).

- `make typ`: the whole modulator as transistors at typical (the deck alone, bench `mod_deck`): VDD ramped from 0,
  reset, 256 counted clocks at +0.25 of full scale; prints the bitstream density (0.625 expected; 0.615-0.635 meets
  the row), power and the summing-node common mode.
- `make test`: the SNDR estimator's tests, then `signoff run` whole on each configuration in signoff/ (reudsm.toml:
  every row, the benches at their corners, the `mod` bench at every corner (the model's fits, the transistor
  modulator once, the model's agreement, states and SNDR from that one run, and the monitor mode's DC figures from
  the same fits), `loopfit` at typical, the decimator and
  the planted faults; ota1.toml and ota2.toml: each drawn OTA's DRC, LVS, extraction, its extracted row and its planted
  fault). This is the test command that CI (`.ci/run`) calls; it prints each row's figure and a verdict for each
  configuration; CI then prints the time of each bench (tools/bench_times.py).
- `make corners`: every bench but the whole-modulator ones at the five corners and at five crossings of the ranges
  (signoff/crossings/reudsm_x.toml); prints a table of every figure by corner (build/corners/table.md).
- `make mc`: cm, ota_offset and quant_offset with 20 fixed-seed mismatch samples at each corner; prints mean, sd and
  worst of each figure (build/mc/table.md): the output common mode and the untrimmed offsets.
- `make layout`: draws ota1 and ota2 (layout/ota1.tcl), signs each off (DRC, LVS, extraction, its planted fault; prints
  the verdicts of signoff/ota1.toml and signoff/ota2.toml), and reruns int1_ac, int1_step and int2_ac on the extracted
  netlists at every corner.
- `make sndr` (`make sndr C=ss_cold` for one corner): the model's fits and SNDR alone, at ss_cold and ss_hot: fits
  the model's parameters from clocked transistor runs of both integrators and the quantizer (through clkgen, with the
  modulator's loads) and from the .noise estimate at that corner, runs the SystemVerilog model for 8192 clocks with a
  -6 dBFS tone at four fixed bins, and prints each fitted parameter, `sndr_db` (the worst bin) and the ideal loop's
  figures beside it. The rows read the same figures from `mod`, which makes the same fits in the same run as the
  transistors.
- `make decim`: the sinc3 decimator (ratio 32 or 256): a synthesis check (yosys), its self-checking bench around the model
  (`failures`), the Icarus reset test (`x_outputs`) and the stock OpenROAD flow on sg13g2_stdcell (prints
  `route_violations` and setup and hold slack at the slow and fast corners with a 5 % derate).
- `make words` (`make words P='FILE ...'`): what the power manager reads, from model parameter files (default: those
  that `mod` fitted in the last `make test`): the tone mode's DC transfer over +/-0.9 of full scale (gain error, offset, deviation
  from the best line, word noise), idle tones at DC, the decimate-by-32 words' SNDR against tone frequency beside the
  bitstream's, and long DC records at +/-0.75 and +/-0.9; the bitstream from the model, every word from
  rtl/reudsm_decim.sv in Icarus, the ideal loop's figures beside.
- `make area`: the whole modulator's area: ota1 and ota2 drawn, every other block estimated from its devices'
  footprints (prints a table by block and `area_um2`).
- `make levels`: the whole modulator at +0.6 and -0.5 of full scale and after 32 clocks at +1.2 (20 % beyond full
  scale), at typical, beside the ideal loop (tools/ideal_loop.py); prints each density, and the overload's states
  beside the fitted model's.
- `make bench B=quant C=ss_cold`: one bench at one corner; prints all that the bench prints.
- `make plots`, `make tables`: the datasheet's plots and table of figures by corner from the last `make test` (plots
  need matplotlib).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), besides xschem, ngspice,
Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3
with NumPy, and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Open items

signoff/pending lists every row that fails today, with its figure and reason, and the parts not built yet; CI prints
it. Two rows are open. The largest voltage across a bootsw device (1.3306 V at ff_cold, 1.3317 V at ff_hot against
1.32 V), out of reach by analysis after four recorded attempts: a kit inverter driven by the same 150 ps edge at ff, 0 C,
1.32 V puts 1.338 V across its own devices, so a limit equal to the largest supply leaves no room for the edge
feedthrough of any switch. The monitor mode's gain error at the fast corners (0.116-0.127 % against 0.1 %): the
references' droop under the VCM divider's current; the other part, the phase-2 top-plate switch's charge, is mended
(datasheet, "The monitor mode's DC transfer"). The rest of the monitor mode (architecture, section 8: the `mode` pin,
ota1's choppers, the chopped offset, `mod_mon`) and reudsm3 (section 9) are listed as not built.

The output common mode with the input held at +/-0.9 of full scale is met at every corner (rows ocm1_dc, ocm2_dc), with
ota1's the closer to its limit at ss_cold: 32.4 mV in CI's five samples, 37.6 mV in another draw of five (datasheet,
"Figures by corner"). The common mode through a step of the input across the whole range is not simulated.

The CPU budget is on the pending list too (`ci_cpu_budget`): `make test` took 203.4 CPU-minutes in the CI run of
dce9c4e and 171.1 in that of dd348dd on the same benches, reudsm's configuration 194.5 and 163.3 (133.4 and 126.4 in
that of 0d5a335, before `cm_dc`), against the 90 budgeted for reudsm and 180 for `make test` (design review, H2); on a
2-core machine about 86-102 minutes, inside CI's 120 but not well inside it. `mod` is half of it: its transistor run,
13.2-16.4 minutes a corner in CI, is the one run a corner of the whole modulator as transistors that
the locked rows need, 83 % of it the kit's transistor model evaluated; every looser solver setting tried either
stopped a corner or moved the states by a third or more of the states rows' limit (Design failures, "mod: looser
tolerances shift the states at ff_hot"). `cm_dc`, 39 minutes, is the held-input common mode: 25 runs of 80 clocks,
at reltol 2e-3, trtol 10 and a 0.01 fF node shunt, the setting under which none of 75 runs stopped.

## Documents

In doc/: the datasheet (figures by corner, crossings, mismatch and offsets, input levels, the model and its fitted
parameters, the agreement and the states, the error budget, what the power manager reads (DC transfer, word noise,
idle tones, the words' usable band, start-up latency, supply rejection, references and input drive), the decimator's
ports and timing, area, both OTAs' layouts, power, plots, and what is estimated or not yet shown); the review table, doc/design_review.rst (each finding of the design reviews,
with the run that shows it handled or why it is open); and the design failures, doc/failures.md (each failure met, with
cause, fix and the run that showed it). `make plots` and `make tables` remake the
datasheet's plots and table from the last `make test`.
