# reudsm: the project's review table

Each finding of the design review of the plan ("Design review of the plan", findings R1-R7) and each case of the
second review of the plan (cases 1-3), with the run in this project that shows it handled, or marked open with its
reason. Runs are `signoff sim signoff/reudsm.toml BENCH --corner CORNER`, or the whole `signoff run` of `make test`,
on the schematic (no block is drawn yet). The figures are from the CI run of commit 185cbbe (`bash .ci/run` on a fresh clone, 2026-12-25, 8 cores, 934 s), as in the README's table and the datasheet.

## Design review of the plan (R1-R7)

| # | finding, in short | handled by | shown by | state |
|---|---|---|---|---|
| R1 | reset by a switch across Ci starves the PMOS pair; summing nodes must return to 0.3 V | no switch across any Ci; rst ties both summing nodes of each integrator to VREFN (NMOS). Changed from the plan: the OTA outputs are shorted to each other during reset, not tied to VCM (Design failures, "Reset ties of the OTA outputs to VCM latched the common-mode loop"); dacsel holds both DAC controls low during reset, so the reset clocks move no charge onto Ci | `mod` prints the summing-node common mode one clock after release and at the last clock (`sum_cm_err_mv`, the project's row `sum_cm`, at most 50 mV, every corner) | handled: sum_cm_err_mv at most 15.1 mV (ss_hot) at every corner; x1 and x2 within 1 mV of 0 at the release (ss_cold, a cut run) |
| R2 | transmission gates at 0.6 V barely conduct at 1.08 V; sampling-switch distortion | bootstrapped NMOS switches (`bootsw`) for Cs1 (input) and Cs2 (x1); the other mid-rail switches are long-L transmission gates | `track` at ss_cold and ff_hot: `harm_db` (the project's row `track_harm`, at least 70 dB) | handled: harm_db 125.5 dB at ss_cold, 133.6 dB at ff_hot |
| R3 | the in-band error budget did not add up; SNDR must be judged at four tone bins | the model prints `sndr_db` at four fixed bins | the model is not built yet: the rows `sndr` and `sndr_stretch` are on the pending list | open: the model is a later part of the specification's order of work |
| R4 | a tie at the first decision leaves the StrongARM metastable; both DAC controls could close together | rst presets the SR latch to q = 1; clkgen holds the StrongARM clock low through the first p1 after release; dacsel derives dp and dn from q alone (and, new here, holds both low during reset) | `quant` at every corner: `tie_ok` = 1 (q and qb complementary after each 0 V decision), `held_ok` = 1 (clkq held through the first p1); `mod` at every corner (density) | handled: tie_ok = 1 and held_ok = 1 at every corner; density 0.621-0.625 at every corner |
| R5 | the StrongARM's NMOS pair at threshold at ss 0 C with a 0.6 V input | input pair at L = 0.3 um (about 0.14 V of overdrive at ss_cold) | `quant` at ss_cold: `resolve_ns` | handled: resolve_ns 1.22 ns at ss_cold (limit 3, target 1.5) |
| R6 | CI did not fit: `mod` at most 4 minutes on one core at ss | `mod` saves only dout, the summing nodes and the supply currents, runs at reltol 1e-3 with a 1 ns largest step | the `mod` run time at ss_cold, recorded here | open: `mod` took 602 s at ss_cold (587-630 s at the five corners) on one core of the loaded CI machine, against 4 minutes; CI took 934 s on 8 cores, within the 20 minutes |
| R7 | slow-corner faults surfacing late | `int1_ac`, `int1_step`, `track` and `quant` were run at ss_cold as well as tt as each block was built, in parallel with the assembly of the modulator (not all of them before its first run at tt) | the figures at ss_cold in the datasheet and in the closing note of the first issue | handled: at ss_cold int1_ac gain 68.1 dB, f_u 228 MHz, PM 102.8 deg; int1_step 10.7 ns; track 125.5 dB; quant 1.22 ns |

## Second review of the plan (cases 1-3)

| case | in short | state | shown by |
|---|---|---|---|
| 1 | nothing set integ2's summing-node common mode: Cs2's bottom plates floated in phase 2 and Cd2's in phase 1 | fixed: Cd2's bottom plates are tied to VCM in phase 1, Cs2's and Cg's in phase 2 (long-L transmission gates), so every branch's bottom plate is driven in both phases and each phase 1 returns the top plates to VREFN | `cm` prints `sum2_cm_mv` after 6 clocks at full swing under 20 mismatch samples at every corner (the project's row `sum2_cm_mismatch`, at most 50 mV); `mod` prints both integrators' summing-node common mode at the first and the last clock (`sum_cm`) |
| 2 | SNDR can pass with the resonator missing or reversed, since the model keeps the ideal g | not built yet: the model is a later part. Its rule, on the pending list: the model takes a1, a2, b2 and g, with their signs, from clocked transistor simulations of integ1 and integ2 at each corner | pending row `model` |
| 3 | the decimator's 16-bit code is undefined and a signed reading wraps at positive full scale | not built yet: the decimator is a later part. Its rule, on the pending list: two's complement output with dout 1/0 read as +1/-1, saturating at +32767 (and -32768); the self-checking bench adds constant-one and constant-zero streams with their expected codes written as numbers | pending row `decimator` |
