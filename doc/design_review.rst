.. ============================================================================
.. design_review.rst  --  faults found in the plan and their fixes
.. ============================================================================

==========================
Thorel design review table
==========================

1. Scope
========

The architecture plan was reviewed before any circuit was designed, from the
specification and the plan alone. Each finding below was shown with a failing
case worked by calculation or a small numerical model. The plan was fixed and
no limit was eased. Section 3 holds the cases from a second reading of the plan,
Section 4 those of the first circuit and of the plan for the drawn core, and
Sections 5 and 6 those of the signed-off readout and of the plan for stages four
and five.

The work after the signed-off readout runs in three stages. Stage four makes
the sign-off fast enough for drawn blocks and gives the model the whole front
end's noise. Stage five repairs the margins that rested on bench conditions.
Stage six draws poly_res, cint, comparator, isrc_sense and isrc_drive.

2. First review
===============

The table below lists each finding, its severity, the fix, and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim DAC units steered to a dump draw full scale at any code, so the
       sources take 7.28 mA and the chip 14.72 mW, above 14.5 mW.
     - serious
     - Units left out by the static code are switched off at their cascode
       gate and draw nothing.
     - supply_power at tt with the searched codes. The run with every code
       at 255 predated the controller and was removed, so no current record
       holds it.
   * - R2
     - With REF switching at the fold nodes, fold-sink and load mismatch
       (about 260 nA) flows into the integrator as DC against a full scale
       of 15 to 41 nA, so the bitstream sticks.
     - serious
     - A separate commutator after every current-carrying device of the
       transconductor.
     - follow_all at every corner.
   * - R3
     - Fold sinks at 0.3 mA referred through a Gm of 150 to 400 uS give 15
       to 41 nV/rtHz of thermal noise alone.
     - serious
     - Gm of 150 to 250 uS, output branches at 10 uA or less with large
       overdrive, about 0.1 mA in the transconductor.
     - noise_in at every corner and at -20, 27 and 85 C, with each device
       group's share printed by the noise bench.
   * - R4
     - The 0.87 mV of mean heating makes a one-sided REF ripple. A sample at
       count 1000 and 10 Mohm of output resistance give a mean of 1.00 at
       every tau.
     - serious
     - Comparator sampled at count 130, mid-ripple. REF selected at count
       140. Integrating capacitors floating and antiparallel. Leak budget of
       10 ms.
     - swing_v of the modulator bench, follow_all, and output_resistance
       (at least 100 Mohm per output, with boost_phase_margin for the
       cascode boosters that it needed).
   * - R5
     - Trimming again at each corner hid the drift between tungsten and
       poly, which leaves +2.42 mV at 85 C and -2.19 mV at -20 C with
       27 C codes.
     - serious
     - Trim once at 27 C on the run's process corner, keep the codes at the
       temperature extremes.
     - follow_all at ss_cold and ff_hot with 27 C codes, and swing_v.
   * - R6
     - Resistor corners, the poly width term and 10% mismatch need up to
       11.9% of trim against a range of 12%.
     - moderate
     - Poly resistors 5 um wide, and the trim reports each code's distance
       to 0 and 255.
     - residual_dc and residual_fdrive at every process corner and eight
       mismatch samples, and code_margin. These runs showed the stated need
       too low: at the resistor corners two mismatch signs need a current
       ratio of 1.32 against the 1.27 of +-12% DACs, so the rows stay open
       at ss_cold and ff_hot (design notes, section 1.2).
   * - R7
     - A static DRV = 1 state holds 1.5 mV of sense heating, so nulling it
       leaves a drive residual that moves the mean from 0.70 to 0.56.
     - serious
     - The drive DAC nulls the change of the phase sum between DRV = 1 and
       DRV = 0, which holds no heating term.
     - fsense_mv of the baseline bench, and model_agreement.
   * - R8
     - The plan's mean and span used a sine approximation.
     - moderate
     - Square-wave values stated: 0.50, 0.71 and 0.91 at 0.9, 1.0 and 1.1
       tau.
     - known answers in tests/test_bitstream.py, and follow_typ.
   * - R9
     - REF edges fall inside the model's 35-count steps, and rounding them
       gives a mean of 0.42 or above 1.
     - moderate
     - The model counts the REF-high cycles of each step and where they
       fall, and integrates the thermal transient over that part (design
       notes, section 5.1). One count of REF0 moves the mean by about
       0.007, not the 0.027 first expected.
     - tests/test_model.py (REF0_RISE = 372) and model_agreement.

3. Second reading
=================

These cases came from a second reading of the plan. The table gives the
outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the right transducer 10% high, the drive currents differ by
       0.24 mA and heating adds up to 0.7 mV to TL - TR while DRV is high.
       The chopper moves it to f_sense, the 15th harmonic of REF, so it
       does not average out.
     - serious
     - phase_select inverts SNS on every second use of each reference. The
       wanted signal passes both the sense routing and the chopper, so it is
       unchanged, while the residual changes sign and cancels in pairs. A
       behavioural loop model gave means of 0.94 and 1.00 at nominal and
       +10% tau without the fix, and 0.71 and 0.91 with it.
     - benches/phase.sp (phase_select_cosim), and mismatch_span_plus and
       mismatch_span_minus (mismatch bench, tt, extracted core): spans of
       0.469 and 0.406 against 0.25 once the logic counted one edge a clock
       edge (F3).
   * - S2
     - The trim read TL and TR, which were internal nodes, and the
       controller cannot hold the static trim states.
     - serious
     - TL and TR are Kelvin test pins of the readout, and trim.py reads only
       pins. The controller's trim mode waits for the controller.
     - every trim run (baseline and modulator benches).
   * - S3
     - Sense-source flicker noise reaches the transconductor input
       unchopped, and no bench sees it.
     - serious
     - A bench of the whole front end: sense sources, bias, poly resistors,
       transducers as resistors, chopper and transconductor, in both static
       sense states. The noise that the sources share through their bias
       cancels in the bridge, and each source's own noise adds about 4
       nV/rtHz, so the front end is 15.7 to 18.9 nV/rtHz against 40.
     - front_noise at every corner and at -20, 27 and 85 C. The model's
       noise density waits for the model.

4. Review of the first circuit
==============================

The first whole circuit was reviewed from its netlists and from the
waveforms of the modulator bench at tt. The per-period charge was found by
integrating INP - INN with the sign of REF. Rows P1 to P5 come from a later
reading of the plan for the drawn core, the model and the controller. The
table gives each finding and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - BS changed 0.6 to 1.4 ns after CMPCLK fell in 2 to 4 of 32 periods,
       and the logic took that value.
     - serious
     - One gear step of 0.8 ns across the falling edge flipped the SR latch
       or left it at its metastable point, so the cause is numerical. The
       decks place time points at 0.5, 1 and 1.5 ns after every falling
       edge and a lighter set after every rising edge.
     - late_decisions and loop_decisions (modulator bench, every corner).
       The tight-tolerance record predated the controller and was removed.
   * - F2
     - The benches printed BS at count 139.5, not the reference that the
       loop used, which put the means about 0.06 high.
     - serious
     - The bit of each period is read from REF at count 392, where only
       REF0 is high. The charge balance of the integrator steps,
       Q0 / (Q0 - Q1), is printed beside the mean.
     - modulator and mismatch benches (bits, mean and charge_mean of every
       run), tests/test_bitstream.py.
   * - F3
     - Two negative edges per falling CMPCLK undid the sense inversion,
       and RST_N saw no edge.
     - serious
     - One adc_bridge threshold at VDD/2, and RST_N held low across the
       first falling CMPCLK edge.
     - tests/rtl/thorel_ctrl_reset.sv (ctrl_reset) and the phase bench on
       the controller, which replaced phase_select and its reset test, the
       inverted figures of the modulator bench, and the mismatch bench.
   * - F4
     - 2,690 accepted time points a drive period, against 1,000.
     - moderate
     - chgtol of 10 pC, xtrtol=7 (the XSPICE bridges lowered trtol to 1),
       a 2 us step limit and 25 guide points a period. The bench
       transducer's resistance is held above half its nominal value, which
       removed a false state that doubled the count at tau x1.0 and x1.1.
     - transient_points (modulator bench, every corner). No current record
       compares the fast options with tight tolerances.
   * - F5
     - The integrator gained about 0.4 mV a period that no input charge
       explained.
     - moderate
     - The drive's common-mode step lowers Gm by 0.35% at tt through the
       plain tail of the input pair, and the DC at the input then
       integrates. Kickback and injection are under 0.015 mV. No headroom
       is left for a tail cascode, so the term is a model parameter.
     - drift bench (``make drift``), gm_drv_pct for the model.
   * - F6
     - At the resistor corners some mismatch signs need more than the
       +-12% of the sense DACs.
     - moderate
     - None within the specified range. With all three sense DACs moved,
       one of the four signs fails at each of ss_cold and ff_hot, and the
       other three trim to under 0.024 mV of DC.
     - ``make baseline_corners`` (doc/records/baseline_corners.txt) and
       the project key residual_resistor_corners in signoff/pending.
   * - P1
     - The whole-circuit benches kept bench-made clocks and phase_select,
       so the controller never met the comparator, and a 10 MHz analog
       clock through an adc_bridge sets about 4,200 time points a period.
     - serious
     - The modulator, mismatch and agreement benches run rtl/thorel_ctrl.sv
       in d_cosim from a digital 10 MHz clock (a NAND gate fed back with
       50 ns delays), which sets no analog time point. Only the
       controller's DRV, SNS, REF and CMPCLK reach the readout, through
       dac_bridges with 2 ns edges and 1 kohm.
     - modulator, mismatch and agreement benches at every corner, and the
       recorded comparison with an analog clock (``make clocks``,
       doc/records/clocks.txt).
   * - P2
     - Once the core is a drawn leaf cell, the CM loop and booster benches
       cannot reach into its children.
     - serious
     - The core brings each loop out as a port pair (CMFB and CMC, BOOSTN
       and GATEN, BOOSTP and GATEP) that readout joins, and cmloop.sp and
       boost.sp take the loaded loop gain by Tian's double injection.
     - cm_phase_margin and boost_phase_margin on the extracted core at
       every corner and at -20, 27 and 85 C, and their mismatch rows.
   * - P3
     - phase_select's selection and inversion are clocked by CMPCLK's
       falling edge, a second clock that one create_clock leaves untimed,
       and SNS = SNSIN ^ flip pulses for about a nanosecond when the
       inversion changes.
     - moderate
     - In the controller the selection and the inversion update on the
       10 MHz clock with an enable at count 140, and REF and SNS are
       registers computed from the next state.
     - ctrl_bench (every count of 2,000 periods against Table 2),
       ctrl_reset, and the flow's slack rows with one clock.
   * - P4
     - Degeneration at a tenth of its length raises Gm and lowers the
       noise, so that fault improves every model row.
     - moderate
     - The model bench prints the block figures that it hands to the model
       (Gm, noise density, Rout, comparator delay, integrator drift) with
       project rows on their budgets. The planted slip draws the bias
       mirror's transconductor sink at half its width, which moves Gm to
       about 112 uS, below the 150 uS of model_gm, while noise and tau
       resolution still pass.
     - model_gm and the other block rows of the model bench, and the
       planted fault bias_gm_half_sink.
   * - P5
     - The ideal means 0.50, 0.71 and 0.91 assume linear heating, while the
       model heats each wire with I^2 R(T).
     - moderate
     - The known-answer test runs the model with linear heating. With the
       electrothermal feedback on, the transistors are compared with the
       model, never with the linear values.
     - tests/test_model.py and model_agreement.

5. Review of the signed-off readout
===================================

The readout was reviewed after it landed with SIGNOFF PASS on both
configurations, from its netlists and waveforms, three short benches on the
schematic core with mismatch samples, and the model with its noise scaled.
The table gives each finding, its status and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The CMFB output diode carries 5.5 uA against a 5 uA output branch,
       so the integrator settles about 37 mV off VCM (+76 mV at ff_hot).
       The noise, cmloop and boost benches hold an ideal 0.9 V, while the
       bias block gives 0.848 V at ss_cold, where Rout stays at 100 Mohm or
       more only from 0.565 to 1.13 V.
     - moderate
     - Fixed in stage five. The CMFB tails carry 2.5 uA each, so the diode
       carries the branch current, and its mirrors run at matched drain
       voltages: the outputs settle within 8 mV of VCM at every corner
       (design notes 1.10). Every bench takes VCM and the core's currents
       from the bias block. The gm_fc and CMFB bias mirrors grew, which
       brought the common-mode sigma at ss_cold from 38 to 14 mV (1.13).
     - integrator_window_low and integrator_window_high (window bench, 3
       sigma of 8 samples at every corner, extracted core) and
       integrator_swing (modulator bench), met at every corner in the clean-clone CI run of commit d863d65: 3 sigma below the mean the outputs keep 228.5, 99.0 and 165.4 mV from the low edge and 247.7, 221.3 and 122.7 mV from the high edge at tt, ss_cold and ff_hot, and the swing is 0.86 to 0.93 of its allowance.
   * - G2
     - The model takes its integrator drift from the schematic core. The
       extracted core gave 0.586 mV a period at ss_cold against the +-0.5 mV
       of model_drift, and its tt and ff_hot runs timed out. Gm follows the
       drive's common mode through the plain PMOS tail.
     - moderate
     - Fixed in stage five. The tail and the bias mirrors sit under PMOS
       cascodes (design notes 1.12), and the model bench takes the term from
       the extracted core fed by the bias block, at a zero integrator mean,
       in two runs of about 18 s a corner (3.18).
     - model_drift (model bench, extracted core), 0.340, 0.391 and 0.337 mV a period at tt, ss_cold and ff_hot in the clean-clone CI run of commit d863d65.
   * - G3
     - The chopper's inputs sit at 0.11 to 0.49 V, so its PMOS switches,
       with a threshold of 1.0 to 1.1 V, never conduct and cannot cancel
       the NMOS channel charge of about 6.7 fC an edge.
     - moderate
     - Fixed in stage five. Half-width NMOS dummies, shorted and clocked in
       antiphase, replace the PMOS switches and are drawn mirrored about the
       signal axis (design notes 1.11). The charge left on INP at an edge
       fell from -5.47 to +0.04 fC at 0.114 V. The drift bench's chopper
       term on the extracted core is -0.113, -0.118 and -0.096 mV at tt,
       ss_cold and ff_hot, against -0.143 mV at ss_cold before; it moved
       with the layout around the pair (-0.187 mV on an intermediate
       layout), so coupling rather than the switches' charge sets it.
     - core.toml (DRC, LVS of the drawn dummies) and the chopper term of
       ``make drift`` (``doc/records/drift.txt``).
   * - G4
     - The model takes the noise density of the core alone (11.52 nV/rtHz
       at tt), while the front end is 11.34 to 13.64 nV/rtHz and the drive
       sources' noise is in no bench. The resolution scales with the
       density, so it reads 6 to 8% low, and 20 seeds read low at tt (26.9
       ppm against 29.5 ppm with 40).
     - moderate
     - Fixed in stage four. The model takes the density of the whole front
       end from one .noise of the readout in the four static states of DRV
       and SNS, drive sources included (12.66, 11.85 and 13.99 nV/rtHz), and
       the model bench prints a 40-conversion figure beside the row's 20
       (30.99 and 34.06 ppm at tt). A run at scaled densities shows the
       resolution following the noise.
     - tau_resolution and tau_sigma_40_ppm (model bench, clean-clone CI run
       of commit e249714), ``doc/records/model_noise_scaling.txt``.
   * - G5
     - One 40-period transient on the extracted core takes 1,038 to 1,070 s
       of CPU against 480 s. The core has 460 instances, one a drawn finger,
       against 123 in the schematic, and CI took 88 minutes against its
       30-minute aim.
     - moderate
     - Fixed in stage four. The core is extracted with its parallel fingers
       merged and couplings under 1 fF grounded, ngspice runs with KLU, the
       trim takes two runs, the residual is read in the first period and
       the runs inside a bench go one at a time. One transient takes 412 s
       of CPU alone, and the clean-clone CI run took 1,726 s and 148.5
       core-minutes.
     - ``doc/records/transient_cpu.txt``, ``levers.txt`` (the same bits and
       charge balance before and after), ``ci_time.txt`` and
       ``ci_cpu.txt``.
   * - G6
     - F6 stands. At ss_cold and ff_hot one of the four mismatch signs needs
       a sense code beyond +-12% (TS1 at -21.9 and at 271).
     - moderate
     - Fixed in stage five with the taps of V1 (design notes 1.8). Every
       sign trims at every corner.
     - corner_residual_dc and corner_residual_fdrive (baseline bench at
       every corner, 27 C), 0.0255, 0.0187 and 0.0228 mV of DC and at most 0.0081 mV at f_drive at tt, ss_cold and ff_hot in the clean-clone CI run of commit d863d65.

The smaller findings of the same review are listed below with their
status.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Finding
     - Status
   * - The compliance case of ``benches/sources.sp`` sets only T7, so code
       255 is never simulated at 0.6 V of compliance.
     - Fixed in stage five. The case sets every bit and loads each output
       to 0.6 V at code 255, and rows drive_compliance and sense_compliance
       judge it at every corner, -0.025 and -0.097% at worst, at ss_cold, in the clean-clone CI run of commit d863d65.
   * - The phase bench checks ``rtl/phase_select.sv``, which the controller
       has replaced in the product.
     - Fixed in stage four. The phase bench runs the controller in d_cosim
       and checks every count of six periods (row controller_cosim, 0
       failures at every corner in the clean-clone CI run of commit
       e249714), and ``rtl/phase_select.sv`` was removed.
   * - Design notes 1.3 and 1.6 quoted superseded noise and booster
       figures, the power255, tight and seeds records predated the
       controller, and a comparator comment gave a 0.55 V common mode where
       the circuit sits at 0.84 to 1.03 V.
     - Fixed. The notes give the recorded figures, the three records and
       their make targets were removed (design notes, section 6.1), and the
       comment gives 0.84 to 1.03 V.
   * - The datasheet gave sign-off rows, not electrical characteristics,
       and no formula from ONES to tau or reset timing. The porting note
       cited a plan that is not in the project.
     - Fixed. The datasheet has electrical characteristics with conditions
       and Min, Typ and Max (Section 5), the formula (Section 4.2) and the
       start-up (Section 4.3), with the sign-off rows in its appendix. The
       porting note cites the reference paper and project files only.
   * - ``make test`` installs pytest into the machine's Python with pip as
       root, and the bench targets take no core count.
     - Fixed in stage four. pytest runs from a virtual environment under
       ``build/``, and ``make BENCH JOBS=N`` passes the core count to
       signoff.

6. Review of the plan for stages four and five
==============================================

The repairs of G1 to G6 and the plan to draw five more blocks were read
against the landed records, with a small model of the bridge. The table
gives each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A tap inside the 110 ohm resistor can only shorten its sensed part.
       At ff_hot (poly x0.873), right transducer +10% and right poly -10%,
       the fine DACs need 13.2% even at the full length, while this sign
       needs a tap at about 1.15 of 110 ohm and the ss_cold sign about
       0.85.
     - serious
     - Fixed in stage five. Each resistor is one 5 um strip 1.2 times
       110 ohm long, fed at its far end, with seven taps at 0.85 to 1.15 of
       110 ohm in 5.5 ohm steps and one NMOS switch a tap to TL or TR. The
       trim picks each tap by nulling its static state at code 128
       (design notes 1.8, datasheet 4.4).
     - corner_residual_dc, corner_residual_fdrive and code_margin (baseline
       bench at every corner), 0.0255, 0.0187 and 0.0228 mV of DC and at most 0.0081 mV at f_drive at tt, ss_cold and ff_hot in the clean-clone CI run of commit d863d65; the twelve corner and sign cases of
       the bridge model in ``tests/test_trim.py``.
   * - V2
     - Capacitance-only extraction adds no contact resistance. A contact
       array at a 5 um end is about 11 ohm, so a tap joined through two
       arrays can see over 20 ohm, a fifth of Rp, and the tap range would be
       sized wrong.
     - moderate
     - Fixed in stage five. Each contact array of poly_res is the kit's
       mrcp1 contact resistor with its licon count (28 at each end, 5.2 ohm
       at tt, 2.2 to 7.6 ohm at the resistor corners; two at each tap), and
       the taps are placed with the near-end array counted in.
     - The baseline bench, which simulates poly_res with them at every
       corner.
   * - V3
     - At ss_cold the window is 0.232 V a side after 50 mV spare. A row that
       asks only that 8 samples hold sees about 1.7 sigma, and samples run
       at the typical corner unless a row names its corners, so the
       schematic's 58 mV sigma would pass where 3 sigma fails.
     - serious
     - Fixed in stage five. The rows are judged as 3 sigma about the mean
       of 8 samples at every corner, on the extracted core. The sigma was
       38 mV at ss_cold, under the 47 mV named here, and the row still
       failed, because the window's low edge sat 10 to 20 mV higher than
       assumed. The spread came from the gm_fc bias mirrors, not from the
       CMFB pair (design notes 1.13), and they grew.
     - integrator_window_low and integrator_window_high, met at every corner in the clean-clone CI run of commit d863d65: 3 sigma below the mean the outputs keep 228.5, 99.0 and 165.4 mV from the low edge and 247.7, 221.3 and 122.7 mV from the high edge at tt, ss_cold and ff_hot, and the swing is 0.86 to 0.93 of its allowance.
   * - V4
     - The all-schematic readout took 495.7 s a transient at 622 points a
       period (``doc/records/clocks.txt``), above the 480 s target.
       Extracted finger by finger, five more blocks would add about 6,400 s
       a transient.
     - serious
     - Merged extraction, which stage four brings to the core, with KLU and
       couplings under 1 fF grounded: the time points stayed at 622 a
       period, and the cheaper devices and solver brought a transient on
       the extracted core to 412 s alone, under the schematic's 496 s. It
       remains a condition of drawing the five blocks in stage six, and CI
       within 200 core-minutes is the gate.
     - ``doc/records/transient_cpu.txt`` and ``ci_time.txt`` (clean-clone CI
       run of commit e249714, 148.5 core-minutes).
   * - V5
     - The trim holds TDL at 128 and puts the whole transducer ratio on TDR,
       code 246 of 255 at every corner
       (``doc/records/baseline_corners.txt``). A supply strap of 1 ohm at
       2.8 mA would move the current by more than the 0.8% left.
     - moderate
     - Fixed in stage five. TDL = 256 - TDR, so each DAC carries half the
       correction (TDR 77 and 184 at +-10%, design notes 1.9).
     - code_margin (baseline bench at every corner, at least 22 codes),
       71, 52 and 45 codes at tt, ss_cold and ff_hot in the clean-clone CI run of commit d863d65.

7. Matching of the drawn blocks
===============================

Stage six drew poly_res, cint, comparator, isrc_sense and isrc_drive. The
table gives, for each block, what its mismatch would do to the readout, the
matching drawn against it, and the row of its own configuration that holds
it at tt, ss_cold and ff_hot on the merged extraction. D5 is a fault of
the plan that the drawn resistors showed, D6 and D7 are faults of the
readout with every block drawn, and D8 is a fault of the trim.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A ratio error of the two poly resistors that changes with
       temperature moves the trimmed baseline at -20 and 85 C. A first cut
       with A's near ends joined on met2 over B had 1.05% of ratio error,
       from the metal and vias in one path only.
     - moderate
     - Each resistor is two 5 um strips, drawn D A B B A D with unmarked
       dummies, taps on side tabs, and both near ends on wide met1 with
       their labels on the axis (design notes 4.6).
     - poly_res_ratio in ``signoff/poly_res.toml``, within +-0.1% at every
       corner: -0.024, -0.021 and -0.026% at tt, ss_cold and ff_hot in the
       clean-clone CI run of commit c8f3bb8. The kit has no poly mismatch
       model, so it runs no samples.
   * - D2
     - If the two outputs see different capacitance to VSS, the CM loop's
       steps turn into a differential charge on the integrator.
     - moderate
     - The antiparallel halves are one 4 x 7 common-centroid array of equal
       MIM units in a ring of dummies and CM capacitors, symmetric under a
       turn of 180 degrees, routing included (design notes 4.7).
     - cint_asymmetry in ``signoff/cint.toml``, mean +- 3 sigma of 8
       samples within +-1% at every corner: -0.046 to +0.034% at worst
       (ss_cold), in the same run.
   * - D3
     - The comparator's offset adds to the integrator's DC and eats the 50
       mV that the window rows keep spare. The schematic's 8/0.5 um pair
       gave a 3-sigma bound of 11.85 mV at ff_hot.
     - moderate
     - The pair grew to 32/0.5 um in 4 um fingers, drawn ABBAABBA with
       dummies, and the latch is mirrored about the axis with the mirrored
       nets in adjacent tracks, which took the systematic offset from 7.7
       mV to under 0.1 mV.
     - comparator_offset in ``signoff/comparator.toml``, mean +- 3 sigma
       of 8 samples within +-10 mV at every corner: -4.81 to +7.37 mV at
       worst (ff_hot), in the same run.
   * - D4
     - A DAC step far from one LSB at the major carry leaves the trim a
       residual of half that step, one sense LSB being about 52 uV at the
       transconductor input.
     - moderate
     - The fixed part and every DAC unit, the series units of the three
       lowest bits included, share one common-centroid array of equal 8/4
       um units with dummies at the row ends, each bit's units in pairs
       mirrored through the centre, the cascodes and switches beside it.
     - sense_trim_step and drive_trim_step in their
       configurations, the step from code 127 to 128 as mean +- 3 sigma of
       8 samples within -1 to 3 LSB at every corner: 0.18 to 1.92 LSB for
       the sense source and 0.48 to 1.60 LSB for the drive, in the same
       run.
   * - D5
     - The plan kept the contact arrays of the poly resistors as mrcp1
       resistors in the schematic (V2). signoff's LVS refuses a model-card
       resistor as an element that no layer draws, so the drawn cell cannot
       match that schematic.
     - moderate
     - The schematic holds the marked poly alone, and poly_res is extracted
       with resistance, which gives the contacts, heads and tap bands from
       the drawn geometry. The taps were set on that netlist (design notes
       4.5).
     - poly_res_ratio, and the residual and code_margin rows of the
       baseline bench on the extracted blocks: at most 0.036 mV of DC
       residual and 57 codes of margin, in the same run.
   * - D6
     - With the drawn sources the sense current took 752.39 ns to settle
       to 0.1% at ss_cold after a drive and sense edge, against 300 ns
       (clean-clone CI run of commit 0f26008, and again in that of c8f3bb8).
       The drive's drain swings
       about 0.3 V at each edge and kicks the shared VPS and VPC rails,
       through the cascodes and through 0.79 pF of extracted wiring.
     - serious
     - Open. Three changes to the bias block failed or rang (design notes
       4.11). The next step is shielding VPS and VPC from drn and sfix in
       the sources' layout.
     - sense_settling, in ``signoff/pending``.
   * - D7
     - With the five blocks extracted, the clean-clone CI run of commit
       c8f3bb8 took 260.0 core-minutes, over the 200 that CI may take. Run
       side by side with the core-only readout of commit 50f1fce, a
       40-period transient costs 21% more (538.5 against 443.2 s). That
       deck had taken 293 s when it was recorded, so the machine ran about
       1.51 times slower on the day, which accounts for the rest of the
       rise from 167.5 core-minutes.
     - serious
     - Open. Not tried yet: the shorted dummies dropped from the merged
       netlists, fewer wire resistors in poly_res where no current flows,
       and fewer sign-off jobs against contention.
     - ``doc/records/ci_time.txt``, ``doc/records/transient_cpu.txt``.
   * - D8
     - On heated wires each static sense state holds 0.27 mV of
       self-heating, left in the codes as 0.285 mV of DC.
     - serious
     - Sense states read less the heating that the drive states measure
       (notes 1.14).
     - corner_residual_dc, residual_dc
