reudsm: the project's review table
==================================

Each finding of the design reviews of reudsm, with the run in this project that shows it handled, or marked open with
its reason: the review of the plan (findings R1-R7), the second review of the plan (cases 1-3), the review of the
first circuit (findings F1-F4), the review of the second landing (G1-G7), the review of the monitor-mode plan
(A1-A5), the review of the release landing (H1-H6), the review of reudsm3 (B1-B5) and the findings on the released
modulator (J1-J2). Runs are ``signoff sim signoff/reudsm.toml BENCH --corner CORNER``, or the whole
``signoff run`` of ``make test``; each figure names the run that made it and whether it comes from the schematic or the
extracted layout of ota1.

Figures are from the CI run of commit 61b5595 (``bash .ci/run`` on a fresh clone with an empty HOME, 2026-12-25,
8 cores: ``make test`` 1762 s of wall time, 160.4 CPU-minutes), in which ota1 is simulated from its extracted layout and
every other block from its schematic, and the model from parameters fitted at the same corner, unless a row says
otherwise.

Design review of the plan (R1-R7)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 26 20

   * - #
     - finding, in short
     - handled by
     - shown by
     - state
   * - R1
     - reset by a switch across Ci starves the PMOS pair; summing nodes must return to 0.3 V
     - no switch across any Ci; rst ties both summing nodes of each integrator to VREFN (NMOS). Changed from the
       plan: the OTA outputs are shorted to each other during reset, not tied to VCM (Design failures, "Reset ties of
       the OTA outputs to VCM latched the common-mode loop"); dacsel holds both DAC controls low during reset
     - ``mod`` prints the summing-node common mode one clock after release and at the last clock (``sum_cm_err_mv``,
       the project's row ``sum_cm``, at most 50 mV, every corner)
     - handled: sum_cm_err_mv at most 17.2 mV (ff_hot) at every corner
   * - R2
     - transmission gates at 0.6 V barely conduct at 1.08 V; sampling-switch distortion
     - bootstrapped NMOS switches (``bootsw``) for Cs1 (input) and Cs2 (x1); the other mid-rail switches are long-L
       transmission gates
     - ``track`` at ss_cold and ff_hot: ``harm_db`` (the project's row ``track_harm``, at least 70 dB)
     - handled: harm_db 119.5 dB at ss_cold, 137.0 dB at ff_hot
   * - R3
     - the in-band error budget did not add up; SNDR must be judged at four tone bins
     - the model (model/reudsm_model.sv) with its parameters fitted at the corner from clocked transistor runs
       (tools/model_bench.py) prints ``sndr_db`` at four fixed bins (14, 68, 85, 113: the worst bin of each quarter of a
       121-bin sweep of the ideal loop), the ideal loop's figures beside it; the error budget is in the datasheet
     - ``model`` at ss_cold and ss_hot (rows ``sndr``, ``sndr_stretch``), CI run 61b5595
     - handled: sndr_db 58.86 dB at ss_cold and 57.58 dB at ss_hot (limit 56; the ideal loop 56.52 dB at the same
       bins). Changed from the plan: the ideal loop's worst bin over 121 bins is 56.52 dB, not 57.3-57.7 dB (Design
       failures, "model: the ideal loop's worst tone bin"), so the 56.5 dB design target at the worst bin is not held by
       the ideal loop itself; thermal noise costs 0.1-0.2 dB (estimate from .noise). The stretch row (62 dB) is above the
       ideal loop, as the review said: printed, unmet
   * - R4
     - a tie at the first decision leaves the StrongARM metastable; both DAC controls could close together
     - rst presets the SR latch to q = 1; clkgen holds the StrongARM clock low through the first p1 after release;
       dacsel derives dp and dn from q alone and holds both low during reset
     - ``quant`` at every corner: ``tie_ok`` = 1, ``held_ok`` = 1; ``mod`` at every corner (density)
     - handled: tie_ok = 1 and held_ok = 1 at every corner; density 0.621-0.625 at every corner
   * - R5
     - the StrongARM's NMOS pair at threshold at ss 0 C with a 0.6 V input
     - input pair at L = 0.3 um (about 0.14 V of overdrive at ss_cold)
     - ``quant`` at ss_cold: ``resolve_ns``
     - handled: resolve_ns 1.22 ns at ss_cold (limit 3, target 1.5)
   * - R6
     - CI did not fit: ``mod`` at most 4 minutes on one core at ss
     - ``mod`` saves only dout, the summing nodes and the supply currents, runs at reltol 1e-3 with a 1 ns largest
       step and trtol=10; ota1's extracted fingers merged into m = N instances (333 MOS instances to 54); ngspice's own
       sparse solver, since KLU stopped about one run in ten (review of the first circuit, F3)
     - the ``mod`` run time at each corner and CI's CPU and wall time, recorded with each landing's CI run
     - open: ``mod`` took 8.3-8.5 minutes a corner in the CI run (14.2-14.9 before the fingers were merged), against 4;
       CI took 1762 s of wall time and 160.4 CPU-minutes on 8 cores, with ``agree`` running the transistor modulator
       again at every corner (11-12 minutes each); on 2 cores that is about 80 minutes, inside the 120-minute limit.
       Since the merged ``mod`` (one transistor run a corner, G5) and ota2 drawn: the CI run of 075ec41 took 3630 s of
       wall time and 336.2 CPU-minutes (``mod`` about 34 minutes a corner on the loaded machine, the fits through clkgen
       12 of them; ``cm`` 77 minutes over its 100 runs): over the 170 CPU-minutes budgeted, and on 2 cores it would not
       finish inside 120 minutes. Open: design review of the release landing, H2
   * - R7
     - slow-corner faults surfacing late
     - ``int1_ac``, ``int1_step``, ``track`` and ``quant`` were run at ss_cold as well as tt as each block was built
     - the figures at ss_cold in the datasheet, from the first landing on
     - handled: at ss_cold int1_ac gain 67.3 dB, f_u 219 MHz, PM 91.7 deg (ota1 extracted); int1_step 10.7 ns; track 119.5 dB; quant 1.22 ns

Second review of the plan (cases 1-3)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - case
     - in short
     - state
     - shown by
   * - 1
     - nothing set integ2's summing-node common mode: Cs2's bottom plates floated in phase 2 and Cd2's in phase 1
     - fixed: Cd2's bottom plates are tied to VCM in phase 1, Cs2's and Cg's in phase 2 (long-L transmission gates),
       so every branch's bottom plate is driven in both phases; sum2_cm_mismatch worst 16.2 mV (ff_hot) over 20 samples; sum_cm worst 17.2 mV
     - ``cm`` prints ``sum2_cm_mv`` after 6 clocks at full swing under 20 mismatch samples at every corner (the
       project's row ``sum2_cm_mismatch``, at most 50 mV); ``mod`` prints both integrators' summing-node common mode
       at the first and the last clock (``sum_cm``)
   * - 2
     - SNDR can pass with the resonator missing or reversed, since the model keeps the ideal g
     - handled: the model bench fits a1, a1d, g, a2, b2 (with their signs), the leaks, offsets, settling, swing, the
       quantizer's offset and hysteresis and the noise from clocked transistor runs of integ1, integ2 and the quantizer
       at each corner; g reads 0.00642 and 0.00638 at the slow corners (ideal 0.0064). The planted fault
       tests/faults/integ1_cg_reversed.patch (Cg's top plates to their own side's summing node) makes the fit read
       g = -0.00634 and -0.00639 and sndr_db 49.76 and 50.51 dB at ss_cold and ss_hot: caught by the row ``sndr``
     - ``model`` at ss_cold and ss_hot; the fault in signoff/reudsm.toml, caught in CI run 61b5595
   * - 3
     - the decimator's 16-bit code is undefined and a signed reading wraps at positive full scale
     - handled: rtl/reudsm_decim.sv reads dout 1/0 as +1/-1, two's complement output saturating at +32767 and -32768;
       its bench (benches/decim_tb.sv) holds constant-one and constant-zero streams to 32767 and -32768 written as
       numbers, 1101 to 16384, and every word to a convolution computed in the bench; failures = 0. The planted fault
       tests/faults/decim_sat_bound.patch (positive bound +32768) gives failures = 20: caught by ``decim_bench``
     - ``decim`` (row ``decim_bench``), ``decim_reset``, ``decim_flow``, CI run 61b5595

Review of the first circuit (F1-F4)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - #
     - finding, in short
     - state
     - shown by
   * - F1
     - output common mode under mismatch misses 40 mV (ota1 53 mV, ota2 77 mV at ss_cold); the switched-capacitor
       CMFB proposed is not the circuit that the specification names
     - handled: the CMFB keeps its two degenerated NMOS pairs and gets gain of its own from a mirror load (MX a diode on
       the sensing side, MY copying it at the high-impedance node y, its gate AC-coupled by RG and CG for a PI zero
       near 5 MHz); the replica stack, the vcm-side replica MCR and the diode-cascode MNC are gone. The switched-capacitor
       proposal is withdrawn (Design failures, "ocm1, ocm2"). Met on the rows: ocm1 worst 21.0 mV and ocm2 worst 25.8 mV (ss_hot) over 20 samples at every corner (limit 40),
       nominal and spread in the datasheet; ota2_cm_pm at least 54.7 deg (ff_hot). The extracted ota1's common-mode
       margin of 39.4 deg at ff_hot, open then, is met since the CM loop was rebuilt on rppd and ota1 redrawn (G1 below:
       62.4 deg at ff_hot in the CI run of 075ec41, ocm1 24.4 mV and ocm2 34.9 mV worst over 20 samples)
     - ``cm`` at every corner with 20 samples (rows ``ocm1``, ``ocm2``), the nominal part and the spread in the
       datasheet; CM phase margins by ``int1_ac`` and ``int2_ac`` (rows ``ota1_cm_pm``, ``ota2_cm_pm``)
   * - F2
     - bootsw overstress: two inner nodes dip below vss at the clock edges, one device sees 1.52 V at ff_cold
     - open: the cause (C1's bottom plate floating at the p1d edge, pulled 0.2 V below vss by the charge the gate takes
       from C1's top) is mended by M11, which holds it until the gate is up; feedthrough cancellation (M14, M15)
       followed. bootsw_vmax_v 1.230, 1.154, 1.125, 1.338, 1.331 V at tt, ss_cold, ss_hot, ff_cold, ff_hot (1.52 V at ff_cold
       before); track_harm 119.5 dB at ss_cold, 137.0 dB at ff_hot. The row stays on the pending list; a fourth
       attempt (G6 below) took it to 1.3276 / 1.3285 V at ff_cold / ff_hot with a full-scale input too (Design failures,
       "bootsw: 10-40 mV past the rails" and "bootsw: 1.3396 V with a full-scale input")
     - ``track`` at every corner: ``bootsw_vmax_v`` (the project's row ``bootsw_vmax``, at most 1.32 V)
   * - F3
     - R6 still open: ``mod`` takes about 10 minutes a corner against 4
     - open, in part: ota1's extracted fingers (333 MOS instances) are merged into m = N instances (54), the same devices:
       ``mod`` 13.4 -> 7.8 minutes at tt, the same figures; 8.3-8.5 minutes a corner in the CI run. 92 % of the run is
       device evaluation. trtol 20-40, trapezoidal integration and a looser charge tolerance each stopped corners;
       KLU stopped about one run in ten (Design failures, "mod: KLU stopped about one run in ten"), so ``mod`` uses
       ngspice's own solver. CI 1762 s of wall time, 160.4 CPU-minutes on 8 cores, ``agree`` included. R6 stays open.
     - CI's CPU and wall time in the closing note; the ``mod`` run times above
   * - F4
     - the review table was at a path of the project's choosing
     - fixed: this file, doc/design_review.rst, with the datasheet and the failure notes in doc/
     - this file

Review of the second landing (G1-G7)
------------------------------------

Figures in this section are from the CI run of commit 075ec41 unless a row names another run; ota1 and ota2 are
simulated from their extracted layouts in every bench that holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - #
     - finding, in short
     - state
     - shown by
   * - G1
     - ota1's extracted CM margin followed the CMFB's rhigh resistors (0.61x typical at ff_hot), and the layout took
       16 deg more
     - handled: every resistor of both CM loops is rppd, as series units (ota1: RCA, RCB 27 k, RG 20 k; ota2: 54 k and
       30 k); rppd alone gave 47.1 deg on the old layout's wiring, so ota1's CMFB degeneration went from 18 to 27 k
       and CG from 0.49 to 1.2 pF (ota2 scaled; its RG kept at tau 18 ns for its start-up, Design failures). ota1 and
       ota2 redrawn: the capacitors in a column of their own, the resistor chains as meanders, the CMFB nets apart from
       the outputs; the layout now costs ota1 6.5 deg (68.9 -> 62.4 at ff_hot). ota1_cm_pm met: 62.4-85.5 deg extracted over the five corners (39.4 at ff_hot before); ota2_cm_pm
       met: 51.8-77.3 deg (ff_hot worst; ota2 drawn in commit f8581da); ocm1 24.4 mV, ocm2 34.9 mV (ss_cold) over 20 samples at every corner. The cause in the failure note and the
       pending row's history is corrected (Design failures, "ota1 extracted: CM phase margin 39 deg at ff_hot")
     - ``int1_ac`` and ``int2_ac`` on the extracted OTAs at the five corners (CI) and at the five crossings
       (``signoff sim signoff/crossings/reudsm_x.toml int1_ac int2_ac``: ota1 60.0-88.6 deg at the five crossings (38.0 at ff_hot_1v08 before); ota2 49.92 deg at ff_hot_1v08, 0.08 deg short, a crossing CI does not judge (Design failures)); ``cm`` with 20 samples (CI)
   * - G2
     - the resonator leaves the ideal loop a DC gain error (-0.55 %) and nonlinearity
     - stated: the tone mode's DC transfer is in the datasheet ("What the power manager reads"), from the model's long
       records at every corner (``make words`` on the parameter files of the CI run). The monitor mode with Cg open is
       not built yet (architecture, section 8)
     - ``make words``
   * - G3
     - the decimate-by-32 words do not carry the band at the bitstream's SNDR
     - stated: the words' SNDR against tone frequency (50 kHz to the band edge, -6 dBFS) beside the bitstream's, the
       words from rtl/reudsm_decim.sv in Icarus, in the datasheet; the specification's SNDR stays the bitstream's
     - ``make words``
   * - G4
     - ``valid`` flagged the two start-up words
     - fixed: ``valid`` stays low until the first word whose whole window lies after reset (the third word, edge 96);
       the case "reset, then mean +0.5" in benches/decim_tb.sv with its words written as numbers (16384 from the first
       valid word; the old RTL gives 17 failures on it); decim_bench failures = 0, x_outputs = 0, route_violations = 0, setup / hold slack 24.39 / 0.458 ns slow, 27.55 / 0.067 ns fast
     - ``decim`` (row ``decim_bench``), ``decim_reset``, ``decim_flow`` (CI)
   * - G5
     - the agreement row cannot tell a fitted model from the ideal loop
     - handled: ``mod`` drives the model with the transistors' own input and decisions over the same 256 clocks and
       compares x1 and x2 clock by clock; the project's rows ``states_x1`` and ``states_x2`` (rms at most 1 % of full
       scale, every corner): x1 0.03-0.12 % met at every corner; x2 0.36-0.44 % at tt and the fast corners, 1.061 % at ss_cold and 1.084 % at ss_hot in that run: unmet then; the cause was the comparison, mended after the release landing (H1). The first cut read x2 1.15 % at ss_cold: the fits had an ideal bias and VCM,
       the modulator draws 60 uA through the references (Design failures)
     - ``mod`` at every corner (CI)
   * - G6
     - bootsw at 1.3396 V with a full-scale input
     - open: ``track`` now also runs a full-scale input; the devices that hold the off nodes were resized (M3, M5,
       M9, M10, M14, M15): bootsw_vmax 1.208, 1.155, 1.159, 1.3276, 1.3285 V at tt, ss_cold, ss_hot, ff_cold, ff_hot with -6 dBFS and full-scale inputs (1.3396 before). The remaining 5-8 mV are edge feedthrough that a plain kit
       inverter shows too; pending after four recorded attempts (Design failures, "bootsw: 1.3396 V with a full-scale
       input")
     - ``track`` at every corner (row ``bootsw_vmax``)
   * - G7
     - fit_loop clocked the integrators with a wider phase 2 than clkgen gives
     - fixed: the fit decks (fit_loop, fit_swing, fit_quant) are clocked through the clkgen cell from a 25 MHz source,
       with the modulator's loads and bias cell, so the phase widths are clkgen's own at each corner
     - ``mod`` and ``model`` (CI): the fitted parameters by corner in the datasheet

Review of the release landing (H1-H6)
-------------------------------------

Figures in this section are from the CI run of commit 32effe5 (``make test`` 1748 s of wall time, 153.1 CPU-minutes, 8 cores, nothing else running) unless a row names another run (H2: that of ff9950d, 1486 s, 127.5 CPU-minutes); ota1 and ota2 are
simulated from their extracted layouts in every bench that holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - #
     - finding, in short
     - state
     - shown by
   * - H1
     - states_x2's cause was the comparison: a fit that began in the bench's start-up, and a driven model started from
       zero states
     - fixed: fit_loop is fitted from clock 9 (its record cut to 41 clocks), each loop fit prints its rms residual
       (project rows ``fit1_residual``, ``fit2_residual``, at most 1e-4 of full scale), and the driven model starts
       from the transistors' states at the first counted clock (the model's ``x1_0``, ``x2_0``). CI: states_x1 0.002-0.040 %, states_x2 0.026-0.46 % (ff_cold the worst; 1.061 and 1.084 % at ss_cold and
       ss_hot before), fit residuals 4e-6 to 2.5e-5 of full scale, every fitted pole inside the unit circle (p2
       0.9997-0.9998); agree 0-0.78 %; sndr 58.17 / 56.62 dB at ss_cold / ss_hot (Design
       failures, "mod: x2 of the model against the transistors at the slow corners")
     - ``mod`` at every corner (CI)
   * - H2
     - CI's cost: 166 CPU-minutes, about 85 minutes on 2 cores
     - open, on the pending list (``ci_cpu_budget``), out of reach by analysis after four recorded attempts: 127.5
       CPU-minutes for ``make test`` in the CI run of ff9950d, 120.1 of them reudsm's configuration, against the 90
       budgeted (153.1 in that of 32effe5; 133.4 and 126.4 in that of 0d5a335, with the monitor mode's DC figures in
       ``mod``). The lock's SNDR rows read ``mod`` (the ``model`` bench left CI; ``make
       sndr`` keeps it); the Cg fault moved to the short ``loopfit`` bench at typical (row ``resonator_g``); fit_loop
       from clock 9 and cut to 41 clocks, fit_quant's fine run alone unless a switching point lies outside it,
       fit_swing in ``mod_over`` only (no row's run reaches the swing): fits 3.5-4.0 minutes a corner in CI (about 7.5
       at the review); ``cm`` with a defined start at reltol 1e-3 and trtol 20, 19.4 minutes for 100 runs (35 at the
       review; no figure moved by more than 0.42 mV at trtol 20 against 7); the largest steps of int1_step, track and
       quant raised with their figures unchanged. ``mod``'s transistor run, 11.8-12.8 minutes a corner in CI, is the
       floor: 83 % of it is the kit's transistor model on 425 transistors, and every looser solver setting tried
       stopped a corner or moved the states' update by 0.36-0.74 % of full scale at ff_hot (Design failures, "mod:
       looser tolerances shift the states at ff_hot", "mod: timestep too small at ff_hot with vntol 1e-5"). Five such
       runs, the fits and ``cm``'s 100 locked mismatch runs come to about 100 CPU-minutes. With ``cm_dc`` (J1, 39-46
       minutes): 203.4 for ``make test`` (its 180 missed), 194.5 for reudsm, in the CI run of dce9c4e; 171.1 and 163.3
       for the same benches in that of dd348dd, the machine's speed moving by about a fifth
     - CI's own ``times`` and the time by bench that CI prints (tools/bench_times.py)
   * - H3
     - ota2's CM margin at the crossing ff_hot_1v08, 49.92 deg
     - fixed: RCA and RCB 62 k (rppd 0.5/30 um units, 54 k before); cm_pm_deg 51.97 deg at ff_hot_1v08, every corner
       and crossing 1.0-2.1 deg higher, pm_deg 81.2-98.7 deg; ocm2 held (Design failures, "ota2 extracted: CM margin at
       the crossing ff_hot_1v08, mended by RCA and RCB"). CI: ota2_cm_pm 53.64-78.6 deg at the five corners, ocm2 32.64 mV worst of 20 samples
       (ss_cold)
     - ``signoff sim signoff/crossings/reudsm_x.toml int2_ac`` at the five crossings; ``int2_ac`` and ``cm`` (CI)
   * - H4
     - bootsw_vmax is out of reach for any switch
     - stated: the pending row says that the row is out of reach, with the kit inverter's figures (1.3380 V across its
       NMOS, 1.3327 V across its PMOS at ff, 0 C, 1.32 V) and the four attempts; bootsw's best figure, 1.3276-1.3285 V
       at the fast corners, is below the inverter's
     - signoff/pending; ``track`` (CI)
   * - H5
     - the files did not read as the team's
     - fixed: every source file opens with a title of a few words and short labels over its steps; the benches'
       methods are in the datasheet's section "Benches"; no document mentions an issue (int1_noise.sp 53 -> 3 comment
       lines before its first statement, int2_noise.sp 45 -> 3, integ1 26 -> 4, integ2 27 -> 5, int1_ac 23 -> 4,
       int2_ac 24 -> 4, the model 23 -> 4, the layout script 21 -> 3)
     - reading the tree
   * - H6
     - ``cm``, ``int1_step`` and ``track`` started from ngspice's transient operating point
     - fixed: ``cm`` and ``int1_step`` ramp the supply, references, bias currents and input together from 0, and hold
       reset until the OTAs' common mode has settled (190 ns: with the old 70 ns release and a defined start, ocm1
       and ocm2 read 50-383 mV at the slow corners, Design failures, "cm: common mode read while the OTAs were still
       starting up"); ``track`` opens in phase 2 with every plate on a source. No run of the three starts from the
       transient fallback now. Figures moved within their limits: ocm2's worst 27.75 -> 32.64 mV (ss_cold), ocm1's
       24.45 -> 26.46 mV, settle_ns 10.82 -> 10.64 ns (ss_hot), harm_db 118.4 -> 116.0 dB (ss_cold), bootsw_vmax
       unchanged
     - ``cm``, ``int1_step`` and ``track`` at every corner (CI)

Review of the monitor-mode plan (A1-A5)
---------------------------------------

The monitor mode (architecture, section 8) is built in part: the decimator's ratio 256 and the model's DC rows; the mode pin, ota1's choppers, Cg held open, ``mod_mon`` and the offset bench are not. Each finding stays open until the landing that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - finding, in short
     - state
   * - A1
     - chopped offset is limited by the charge injection of the switches outside the chopper
     - open: the monitor mode is not built (no chopped-offset bench yet)
   * - A2
     - an output chopper in series with ota1's outputs costs 25 deg of margin
     - open: the choppers are not drawn yet; ota1 was redrawn for the CM loop (G1, commit f8581da), without them
   * - A3
     - the CPU budget of the monitor mode's transistor runs
     - open: the monitor mode's transistor runs are not built; ``make test`` took 133.4 CPU-minutes in the CI run of 0d5a335 (reudsm 126.4, over the 90 budgeted before the monitor mode; H2); the monitor mode's DC rows add about 15 CPU-seconds a corner of Icarus to ``mod``
   * - A4
     - DC targets must hold at every corner; a1d differs from a1 at the fast corners
     - in part: project rows mon_gain_error, mon_dc_linearity, mon_word_noise at every corner, from the model fitted in ``mod`` (g = 0, ratio 256, tools/mon_dc.py). Cause found in two parts: the phase-2 top-plate switch's charge, split unequally by the DAC's PMOS and NMOS switches behind Cs1 (+0.06 % at tt, +0.15 % at ff_hot; mended: 8/0.13 -> 3/0.13, +0.025 % left), and the references' droop, the VCM divider's 60 uA through the bench's 5 ohm (0.1 %; not mended: a divider four times longer stalled the loop's start at tt). CI run of 0d5a335: gain error 0.068-0.091 % at tt and the slow corners, 0.113 / 0.126 % at ff_hot / ff_cold (pending; the divider twice and four times as long each stopped a start, three attempts); deviation from the line 8.6-24.9 uV, word noise 11.6-15.3 uV (datasheet, "The monitor mode's DC transfer"; Design failures, "integ1: a1d below a1")
   * - A5
     - ``valid`` must restart on a change of ratio
     - fixed: ``mode`` sets the ratio (32 or 256); a change seen at an edge restarts the filter, the word in progress is dropped and the two words after the restart are held low (three words), as after reset; ``decim`` covers both ratios, changes both ways off a block boundary, a one-clock pulse of ``mode`` and reset; ``decim_reset`` resets in each mode and switches (datasheet, "Decimator")

Review of reudsm3 (B1-B5)
-------------------------

reudsm3 (architecture, section 9) is not built yet; each finding stays open until the landing that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - finding, in short
     - state
   * - B1
     - at +/-0.75 of full scale the states leave the OTAs' linear range with a1 = 1/7
     - open: the plan's a1 = 0.1 and rescaled x2 are not built
   * - B2
     - ota2 has no CM margin for integ2's load in reudsm3
     - open: integ2 of reudsm3 is not built; ota2's CM margin in reudsm was raised by RCA and RCB (H3), not for this load
   * - B3
     - three CI corners leave out where reudsm3's speed rows and clock widths bind
     - open: reudsm3's configuration and its ``make corners`` runs are not built
   * - B4
     - the sinc4's 33-bit registers wrap at ratio 256
     - open: the sinc4 decimator is not built
   * - B5
     - the CPU budget of reudsm3
     - open: reudsm3 is not built; reudsm's own cost is in H2

Findings on the released modulator (J1-J2)
------------------------------------------

Figures from the CI run of commit dce9c4e (``make test`` 1805 s of wall time, 203.4 CPU-minutes, 8 cores, nothing else
running); ota1 and ota2 extracted, the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 66

   * - #
     - finding, in short
     - state
   * - J1
     - an input held at +0.9 of full scale drove x2 past ota2's swing; its common mode fell up to 144 mV
     - fixed: x2 scaled by 1/3, wider reset gates; ``cm_dc``, 5 samples a corner: 32.4 / 22.5 mV worst (Design
       failures)
   * - J2
     - the datasheet sized a reference source from settling alone, leaving out the VCM divider's 60 uA
     - fixed in the datasheet: 3 kOhm without decoupling fails; the figures hold with 5 ohm and 100 pF per
       reference
