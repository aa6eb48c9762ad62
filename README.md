# reudsm

reudsm is a second-order, 1-bit switched-capacitor delta-sigma modulator IP on IHP SG13G2 (sg13_lv devices only, one
1.2 V supply, 1.08-1.32 V and 0-110 C). It samples at 25 MHz with an oversampling ratio of 32, so a power manager sees a
390 kHz band at 56 dB SNDR: it is the supply and thermal-diode monitor of an inference accelerator. The input is
differential around 0.6 V with +/-0.6 V full scale, set by bench references of 0.9 V and 0.3 V.

This tree holds the first transistor-level cut of the whole modulator: every block as transistors, judged on the
schematic with estimated wire loads. The model, the decimator and the layout are later parts (see "Open items").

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
```

Loop (architecture, section 1): x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n], x2[n+1] = x2[n] + a2 x1[n] - b2 v[n],
v[n] = sign(x2[n]); a1 = 1/4 (Cs1/Ci1 = 0.5p/2p), a2 = 1/2, b2 = 1/4, g = 0.0064 (Cg = 12.8 fF).

| block | file | what it is |
|---|---|---|
| ota1, ota2 | cells/ota1.sch, cells/ota2.sch | fully differential two-stage Miller OTAs, PMOS input pair, cascoded loads, two-pair CMFB; ota2 is the half-current copy |
| bootsw | cells/bootsw.sch | bootstrapped NMOS sampling switch (input and x1) |
| strongarm, srlatch | cells/strongarm.sch, cells/srlatch.sch | StrongARM comparator and NAND SR latch |
| clkgen, dacsel | cells/clkgen.sch, cells/dacsel.sch | non-overlapping two-phase clocks, StrongARM clock and reset timing; DAC controls |
| bias | cells/bias.sch | cascoded mirror of the bench current, VCM divider |
| integ1, integ2, quantizer, modulator | netlists/*.spice | the levels above, hand-written SPICE |

## Results

RESULTS_TABLE

## Commands

- `make typ`: the whole modulator as transistors at typical: VDD ramped from 0, reset, 256 counted clocks at +0.25 of
  full scale; prints the bitstream density (0.625 expected; 0.615-0.635 meets the row).
- `make test`: netlists every leaf cell from its schematic, then runs `signoff run` whole on each configuration in
  signoff/. This is the test command that CI (`.ci/run`) calls.
- `make bench B=quant C=ss_cold`: one bench at one corner.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), besides xschem, ngspice
and the IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is `SIGNOFF PASS` is signed off; today the verdict is
`SIGNOFF OPEN`, with every open item listed in signoff/pending.

## Open items

signoff/pending lists every row that fails today, with its figure and reason, and every part of the specification not
built yet (the model, the agreement bench, the decimator, the layout, the make targets for corners, mismatch, layout and
SNDR, and the planted faults still to come). CI prints it.

## Documents

- docs/datasheet.md: figures by corner, power, and what is estimated.
- docs/review.md: each finding of the design reviews of the plan, with the run that shows it handled or why it is open.
- docs/failures.md: each design failure met, with cause, fix and the run that showed it.
