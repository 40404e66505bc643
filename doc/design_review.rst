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
no limit was eased. Section 3 holds the cases from a second reading of the plan.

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
     - supply_power at tt with the searched codes, and ``make power255``
       with every code at 255.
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
     - late_decisions and loop_decisions (modulator bench, every corner),
       and the tight-tolerance record (``make tight``).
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
     - tests/rtl/phase_select_reset.sv in ``make test``, the inverted
       figures of the modulator bench, and the mismatch bench.
   * - F4
     - 2,690 accepted time points a drive period, against 1,000.
     - moderate
     - chgtol of 10 pC, xtrtol=7 (the XSPICE bridges lowered trtol to 1),
       a 2 us step limit and 25 guide points a period. The bench
       transducer's resistance is held above half its nominal value, which
       removed a false state that doubled the count at tau x1.0 and x1.1.
     - transient_points (modulator bench, every corner) and the
       tight-tolerance record (``make tight``: both means 0.6875 at tt and
       nominal tau, schematic core).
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
