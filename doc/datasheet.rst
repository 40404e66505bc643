.. ============================================================================
.. datasheet.rst  --  Thorel CO2 sensor readout datasheet
.. ============================================================================

================================================
Thorel hot-wire CO2 sensor readout, SKY130 1.8 V
================================================

1. Design
=========

Thorel is the readout of a thermal-conductivity CO2 sensor in SKY130 at
1.8 V. It heats two tungsten hot-wire transducers in a bridge with
square-wave drive currents of 2.5 mA at f_drive = 9.524 kHz and senses
their resistance with three sense currents of 0.5 mA switched at
15 f_drive. Two 110 ohm poly resistors cancel the baseline resistance of
the wires. A chopper demodulates the bridge signal, and a continuous-time
phase-domain delta-sigma modulator digitises the phase lag of the
temperature transients. The lag sets the thermal time constant tau of the
wires, which follows the thermal conductivity of the air and so its CO2
content. The target is 100 ppm of tau in a conversion of 1.8 s.

The conversion controller divides a 10 MHz clock into every clock of the
readout, selects the reference phase from the bitstream and counts ones
over 17,143 drive periods. The drive and sense currents are trimmed once at
27 C through eight-bit codes and a coarse baseline tap on pins. The design follows *A Phase-Domain
Readout Circuit for a CMOS-Compatible Hot-Wire CO2 Sensor* (IEEE Journal of
Solid-State Circuits, 2018), Section III, and the Thorel porting note
records what SKY130 changed.

The signal path is shown below.

::

   IBIAS -> bias -+-> isrc_drive x2 (2.5 mA, DRV: transducer or dump) -+
                  +-> isrc_sense x3 (0.5 mA, SNS: top or mid node)   -+
                                                                       v
     FL -[Rp1 poly 132 ohm, taps to TL]- XL -[Rt1 transducer]- VSS   bridge (poly_res + pads)
     FR -[Rp2 poly 132 ohm, taps to TR]- XR -[Rt2 transducer]- VSS
                    | TL, TR
                    v
     chopper (SNS) -> gm_fc -> commutator (REF) -> IP/IN -> comparator (CMPCLK) -> BS
                      ^ cmfb <-----------------------+  cint: 2 x 25 pF MIM, antiparallel

     CLK (10 MHz), BS -> thorel_ctrl -> DRV, SNS, REF, CMPCLK to the readout
                                     -> ONES[14:0], DONE

2. Pins
=======

2.1 Readout
-----------

The analog readout (``blocks/readout.spice``) has the pins below.

==============================  =========  ==========================================
Pin                             Direction  Function
==============================  =========  ==========================================
VDD, VSS                        supply     1.7 to 1.9 V
IBIAS                           input      10 uA sourced into the pin
XL, XR                          analog     transducer tops
TL, TR                          analog     Kelvin test pins of the sense nodes, for trim
DRV                             input      drive clock, high heats
SNS                             input      sense clock, high is phase A
REF                             input      reference phase selected for the period
CMPCLK                          input      comparator clock, high evaluates
BS                              output     bitstream, valid from the end of CMPCLK
TDL0..7, TDR0..7                input      drive trims, code 128 nominal
TS1_0..7, TS2_0..7, TS3_0..7    input      sense trims, code 128 nominal
KL0..6, KR0..6                  input      baseline taps, one-hot, tap 3 is 110 ohm
==============================  =========  ==========================================

2.2 Conversion controller
-------------------------

The controller (``rtl/thorel_ctrl.sv``, sky130_fd_sc_hd) has the pins
below. Its outputs are registered on CLK.

==============  =========  ====================================================
Pin             Direction  Function
==============  =========  ====================================================
CLK             input      10 MHz master clock
RST_N           input      asynchronous reset, active low
BS              input      bitstream from the readout
TRIM            input      trim mode, holds DRV and SNS from the two pins below
TRIM_DRV        input      DRV level in trim mode
TRIM_SNS        input      SNS level in trim mode
DRV             output     drive clock to the readout
SNS             output     sense clock to the readout, inverted in alternate uses
REF             output     REF1 when the last decided bit was 1, else REF0
CMPCLK          output     comparator clock to the readout
REF0, REF1      output     the two reference phases, for test
ONES[14:0]      output     ones counted in the last conversion
DONE            output     high for one CLK period when ONES is updated
==============  =========  ====================================================

3. Operating conditions
=======================

The readout is specified for the conditions below. The transducer values
are those of the bench transducer model (``benches/transducer.spice``), and
the supply ramp is the one that every whole-circuit bench applies.

================================  =======  =======  =======  ======
Parameter                         Min      Typ      Max      Unit
================================  =======  =======  =======  ======
Supply VDD                        1.7      1.8      1.9      V
Supply ramp, 0 to VDD                      2                 us
Temperature                       -20      27       85       C
Bias current IBIAS                         10                uA
Master clock CLK                           10                MHz
Transducer resistance R0 at 27 C           110               ohm
Transducer coefficient alpha               0.0017            1/K
Transducer time constant tau               17                us
Transducer heating, drive on               3.0               ohm
Trim temperature                           27                C
================================  =======  =======  =======  ======

4. Operation
============

4.1 Clocks and conversion
-------------------------

Every clock is a count of CLK, and one drive period is 1050 counts. The
edges below are in counts of one drive period.

=========  ===========================  ======================================
Signal     High during counts           Note
=========  ===========================  ======================================
DRV        0 to 524                     f_drive = 9.524 kHz
SNS        0 to 34 of every 70          f_sense = 15 f_drive
REF0       371 to 895                   lag 37.2 degrees plus 90
REF1       414 to 938                   lag 51.9 degrees plus 90
CMPCLK     130 to 139                   comparator decision
select     140                          REF follows the decided BS
=========  ===========================  ======================================

A positive integrator output (IP above IN) gives BS = 1, which selects the
later reference. The bitstream mean then rises with tau. On every second
use of each reference SNS is inverted for a whole period, so that the
heated residual of a transducer mismatch cancels in pairs. After
17,143 selections (1.8 s) ONES holds the count of ones and DONE is
asserted for one CLK period. An ideal square-wave loop with linear heating
gives a mean of 0.50, 0.71 and 0.91 at 0.9, 1.0 and 1.1 tau, and full scale
covers about 0.71 to 1.16 tau.

4.2 From ONES to tau
--------------------

The bitstream mean of a conversion is

   mu = ONES / N,   N = 17,143.

Near the calibration point the mean is linear in ln tau with the slope

   S = d mu / d ln tau = 2.021 at tt, 2.036 at ss_cold and 2.080 at ff_hot,

which the model bench takes from two noise-free model conversions at
0.99 and 1.01 tau (model, ``doc/records/model.txt``, clean-clone CI run of
commit d863d65). The time constant is then

   tau = tau_cal exp((mu - mu_cal) / S),

or tau = tau_cal (1 + (mu - mu_cal) / S) to first order, which differs by
less than 1 ppm for changes of tau up to 0.1%. The part is calibrated at
one point, with one conversion in one gas of known composition, whose time
constant tau_cal and mean mu_cal = ONES_cal / N give the pair. The relation
from tau to CO2 content belongs to the transducer and is not part of this
datasheet. One count of ONES is 1 / (N S) = 28.9 ppm of tau at tt.

As an example, the model at tt and nominal tau gives ONES_cal = 11,660 in
the conversion of seed alder, so mu_cal = 0.680161 at tau_cal = 17.000 us.
A later conversion that counts ONES = 11,715 has mu = 0.683369, so
(mu - mu_cal) / S = 0.003208 / 2.021 = 0.001587 and tau = 17.027 us, 1,589
ppm above the calibration point.

S is not calibrated per part. Over +-10% of tau the 40-period means of the
transistor runs rise by 0.406 (extracted core, ``doc/records/modulator.txt``),
a mean slope of 2.02 in ln tau, within 2% of S. A 40-period mean resolves
only 1/32, so this is a coarse check, and no transistor or model record
holds the slope at conversion length away from nominal tau.

4.3 Reset and start-up
----------------------

The benches ramp VDD and IBIAS from zero to their final values in 2 us and
hold RST_N low until 3 us, 1 us after the ramp. While RST_N is low the
controller holds DRV, SNS, REF and CMPCLK low. The first rising edge of CLK
after the release starts count 0 of the first drive period, and the
controller counts every selection from there, so the first conversion
starts with the loop itself. No other supply ramp or reset length was
simulated.

RST_N should be released within about 1 us of the end of the ramp, as in
the benches. While it is low, SNS stands still, so the bridge residual that
the 27 C codes leave at other temperatures reaches the integrator
unchopped and presets it (design notes, section 5.5).

The loop settling was read from the 40-bit streams of the modulator and
mismatch benches (extracted core, ``doc/records/modulator.txt``, clean-clone
CI run of commit d863d65, and the transistor streams of the agreement bench
at nominal tau in ``doc/records/model.txt``). The matched streams enter their steady pattern
by period 5 at 0.9 and 1.0 tau at every corner, and by periods 4, 12 and 14
at 1.1 tau at ff_hot, tt and ss_cold. With the right transducer 10% high or
low the streams at 1.1 tau take 10 and 15 periods. Over those periods the
running count of ones departs from the steady mean by up to about 2 ones
(ss_cold), which the first conversion keeps, about 60 ppm of tau. The first ONES after a reset
is therefore discarded. The first valid ONES is the one of the second
DONE, at count 140 of drive period 34,285, which is 3.600 s after the
release of RST_N.

The model bench starts every conversion from a reset in the same state,
so its tau resolution holds no spread of the start-up.

4.4 Trim
--------

The part is trimmed once, at 27 C, from its pins. Each trim DAC adds 0 to
255 LSB of 0.094% to a fixed 88% of the nominal current, so code 128 is
nominal and the range is +-12%. Beside the DACs, each poly resistor has a
coarse step: the resistor is drawn about 1.2 times 110 ohm long and fed at
its far end, and one of seven Kelvin taps, at 0.85 to 1.15 of 110 ohm in 5%
steps, is switched to TL or TR. A tap switch carries no current, so its
resistance sets no gain.

The wires are heated by their own currents in every static state, and each
state is held for at least 0.2 ms (12 tau) before TL - TR is read. With
SNS = 1 the left wire carries two sense currents and the right one, and the
reverse with SNS = 0, so each state holds a self-heating term of about
0.27 mV, of opposite sign in the two states (bench transducers at tt; the
baseline bench of the clean-clone CI run of commit 0351b32, extracted
blocks, took 0.45 to 0.61 mV out of the phase difference in its twelve
corner and sign cases). In operation SNS alternates
well inside tau, each wire settles at the mean of both states, and that term
is gone. The sense codes must therefore null each state less its heating
term, which the drive states measure. The steps are:

1. Assert TRIM and set DRV = 0 through TRIM_DRV. Set every DAC to 128 and
   both taps to 3 (110 ohm).
2. Measure the phase difference, TL - TR at SNS = 1 less TL - TR at
   SNS = 0, with DRV = 1 and with DRV = 0. The drive adds the same voltage
   to both sense states, so the change of the phase difference is heating
   alone, and it gives the wires' heating coefficient k through the law
   below (about 9 mV of change and k about 38 uV at tt with matched bench
   transducers, static trim runs on the extracted blocks).
3. With SNS = 1, measure TL - TR for each of KR0 to KR6 and keep the tap
   with the smallest magnitude. With SNS = 0, do the same for KL0 to KL6.
   Phase A senses only the right resistor and phase B only the left, so
   the two choices are independent.
4. With SNS = 1 and then SNS = 0, measure TL - TR at the Kelvin pins. Set
   TS1, TS2 and TS3 so that both differences are zero. Scaling all three
   sense currents together keeps the bridge balanced, so the codes nearest
   mid-scale on that line are taken.
5. Measure the phase sum (TL - TR) at SNS = 1 plus (TL - TR) at SNS = 0,
   with DRV = 1 and with DRV = 0. Set TDR so that the two sums are equal,
   with TDL = 256 - TDR, so that the correction is split across both drive
   DACs and each keeps half its range. The phase sum of matched wires holds
   no heating term, so the drive trim is free of the signal.
6. Release TRIM and keep the codes and taps at every temperature.

In steps 3 and 4 every reading is taken less its heating term h. A wire of
resistance R0 (1 + alpha T), heated by I^2 R through Rth, settles at
R0 / (1 - alpha Rth I^2 R0), so with i its current in units of the nominal
sense current Is = 0.5 mA,

   h = k iL^3 / (1 - k iL^2 / V0) - k iR^3 / (1 - k iR^2 / V0),   V0 = Is x 110 ohm = 55 mV,

where iL = i1 + SNS i2 + DRV idl and iR = i3 + (1 - SNS) i2 + DRV idr
are the left and right wire currents, each DAC current being
0.88 + 0.00094 code (5 times that for the drive), and k = alpha Rth R0^2
Is^3 is taken equal for both wires. Step 2 solves the change of h between
the two drive states for k. A difference of k between the wires moves only
the phase sum, which the sense codes leave at f_sense.

Exactly one tap pin of each side must be high. With none high, the sense
node floats.

``thorel/trim.py`` runs these steps through ngspice on the netlist of a
bench, with the bench transducers heated, and reports each code's distance
to 0 and 255 and the heating term that it took from the phase difference.
Its static runs give the wires a 0.34 us time constant, so that a 10 us
state settles as a 0.2 ms one does, because a settled state does not
depend on tau.
It checks the codes around the linear solution by measuring each sense code
one step either way and adding the moves, which is exact because each
source's current depends on its own code alone. In the whole-circuit
benches the controller's trim mode is tied off and the trim drives DRV and
SNS from bench sources. The controller's own bench exercises its trim mode.

The poly resistors and the tungsten wires have different temperature
coefficients, so the balance drifts away from 27 C. The drift reaches the
integrator as DC and is carried by its swing.

5. Electrical characteristics
=============================

The table below gives the characteristics at the operating conditions of
Section 3. Typ is tt (tt, 1.8 V, 27 C). Min and Max are the extremes over
the simulated corners, tt, ss_cold (ss, 1.7 V, -20 C, resistors and
capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors
low), and over -20, 27 and 85 C where the row says so. They are simulated
extremes, not tested limits. Every value comes from the clean-clone CI run
of commit d863d65 (``signoff run signoff/thorel.toml``), with the core drawn
and the other blocks schematics, unless its row names another run, and the
last column gives its source and the record in ``doc/records/`` whose first
line names that run. The figures with every block but the bias drawn are in
Section 6 and Appendix A.

.. list-table::
   :header-rows: 1
   :widths: 20 26 8 8 8 7 23

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source, record
   * - Supply power
     - nominal tau, trim codes 128 (the tt trim)
     -
     - 12.03
     -
     - mW
     - extracted core, modulator bench, ``signoff_run.csv``
   * - Supply power
     - nominal tau, 27 C trim codes, ss_cold and ff_hot
     - 11.24
     -
     - 12.80
     - mW
     - extracted core (finger by finger), modulator bench, clean-clone CI
       run of commit 221bd6c
   * - Supply current
     - supply power / VDD of the two rows above
     - 6.61
     - 6.68
     - 6.73
     - mA
     - extracted core, from the supply power
   * - IBIAS input current
     - sourced into the pin
     -
     - 10
     -
     - uA
     - bench condition of every run
   * - IBIAS pin voltage (compliance)
     -
     - not recorded
     -
     - not recorded
     - V
     - none
   * - CLK frequency
     -
     -
     - 10
     -
     - MHz
     - bench condition of every run
   * - CLK duty cycle
     - rising edges only are used
     -
     - 50
     -
     - %
     - bench condition (digital clock of the modulator bench)
   * - DRV frequency, duty cycle
     - counts 0 to 524 of 1050
     -
     - 9.524, 50.0
     -
     - kHz, %
     - logic, ctrl bench, ``signoff_run.csv``
   * - SNS frequency, duty cycle
     - counts 0 to 34 of 70, whole periods inverted
     -
     - 142.86, 50.0
     -
     - kHz, %
     - logic, ctrl bench, ``signoff_run.csv``
   * - REF frequency, duty cycle
     - rises at count 371 (REF0) or 414 (REF1), 525 counts high
     -
     - 9.524, 50.0
     -
     - kHz, %
     - logic, ctrl bench, ``signoff_run.csv``
   * - CMPCLK frequency, high time
     - counts 130 to 139
     -
     - 9.524, 1.0
     -
     - kHz, us
     - logic, ctrl bench, ``signoff_run.csv``
   * - Drive trim, code 0
     - from code 128
     - -12.03
     - -12.03
     - -12.02
     - %
     - schematic, sources bench, ``signoff_run.csv``
   * - Drive trim, code 255
     - from code 128
     - 11.93
     - 11.94
     - 11.94
     - %
     - schematic, sources bench, ``signoff_run.csv``
   * - Drive trim step
     - code 127 to 128
     - 0.0882
     - 0.0935
     - 0.0978
     - %
     - schematic, sources bench, ``signoff_run.csv``
   * - Sense trim, code 0
     - from code 128
     - -12.03
     - -12.03
     - -12.02
     - %
     - schematic, sources bench, ``signoff_run.csv``
   * - Sense trim, code 255
     - from code 128
     - 11.92
     - 11.94
     - 11.95
     - %
     - schematic, sources bench, ``signoff_run.csv``
   * - Sense trim step
     - code 127 to 128
     - 0.0836
     - 0.0935
     - 0.1032
     - %
     - schematic, sources bench, ``signoff_run.csv``
   * - Input noise, chopper and transconductor
     - 5 to 15 kHz average, .noise in one chopper phase, -20 to 85 C
     - 10.59
     - 11.51
     - 12.84
     - nV/rtHz
     - extracted core, noise bench, ``signoff_run.csv``
   * - Input noise, front end, drive off
     - as above, with sense sources, bias, poly resistors and transducers
     - 11.50
     - 12.47
     - 13.92
     - nV/rtHz
     - extracted core, front_noise bench, ``signoff_run.csv``
   * - Input noise, whole front end
     - drive sources added, power average of the four states of DRV and
       SNS, each corner's own temperature
     - 12.09
     - 12.87
     - 14.16
     - nV/rtHz
     - extracted core, model bench (front_noise_nv), ``model.txt``
   * - Tau resolution
     - standard deviation of 20 conversions, block figures and whole
       front-end noise of each corner
     - 27.72
     - 37.57
     - 37.57
     - ppm
     - model, model bench, ``model.txt``
   * - Tau resolution, 40 conversions
     - as above, 40 other named seeds
     - 29.88
     - 32.67
     - 32.67
     - ppm
     - model, model bench (tau_sigma_40_ppm), ``model.txt``
   * - Conversion time
     - 17,143 drive periods
     -
     - 1.800
     -
     - s
     - logic, ``rtl/thorel_ctrl.sv``, ctrl bench
   * - Loop settling after RST_N
     - 40-period runs at 0.9, 1.0 and 1.1 tau
     -
     -
     - 15
     - drive periods
     - extracted core, modulator bench, ``modulator.txt``
   * - Reset to first valid conversion
     - RST_N release to the second DONE
     -
     - 3.600
     -
     - s
     - logic, ``rtl/thorel_ctrl.sv``, with the settling above

The supply power counts the VDD current and the 10 uA of IBIAS at its pin
voltage, so the supply current above, which divides it by VDD, is high by
at most 0.01 mA. At tt the trim of matched transducers lands on code 128,
so the first row is the power at code 128. No current record holds the
supply power with every trim code at 255, so that row is left out. The
modulator bench saves V(IBIAS) for the supply power but prints it in no
record, and no bench varies IBIAS, so the IBIAS compliance is not recorded.

The clock rows come from the controller's bench, which checks every count
of 2,000 drive periods against Section 4.1 with no failure (ctrl_bench). In
the whole-circuit runs every controller edge lay within 0.3 ns of its count
(controller_edges, extracted core, every corner). The clock's duty cycle is
that of the bench clock, and no other duty cycle was simulated. The
controller is timed with one 100 ns clock in the stock OpenROAD flow, with
72.26 ns of setup slack and 0.23 ns of hold slack at its Liberty corners
(``signoff_run.csv``).

The noise rows are .noise estimates with the chopper and commutator held in
one phase, since ngspice has no periodic noise analysis. The model takes the
whole front end's density, drive sources included, which is 10 to 14% above
the core's own (11.51, 10.59 and 12.84 nV/rtHz at the three corners). The
drive sources add about 0.8 nV/rtHz in the states where they heat. The
resolution follows the density: with it scaled by 0, 0.5, 1 and 2, 60
conversions at tt gave 0, 18.1, 32.9 and 61.9 ppm in a run before the taps
and the core repairs of stage five (model,
``doc/records/model_noise_scaling.txt``), so the spread of ones is noise
and not the count's own step. Twenty conversions spread by about one count,
so the 20-conversion figure moves by several ppm between runs (37.57 ppm at
tt against 32.67 ppm over 40 conversions in the same run).

6. Typical performance
======================

The whole-modulator benches run the conversion controller in d_cosim from
a digital 10 MHz clock. The means of the last 32 of 40 bits are listed
below (modulator and mismatch benches, extracted blocks, clean-clone CI run
of commit 0351b32, ``doc/records/modulator.txt``), with the charge balance
Q0 / (Q0 - Q1) of the integrator steps over the same periods. At ss_cold and
ff_hot nominal tau runs in the agreement bench (``doc/records/model.txt``).

======================  ========  ========  ========  ======  =====================
Corner, transducers     tau x0.9  tau x1.0  tau x1.1  Span    Charge balance
======================  ========  ========  ========  ======  =====================
tt, matched             0.500     0.719     0.938     0.438   0.499, 0.730, 0.927
ss_cold, matched        0.500     0.688     0.906     0.406   0.493, 0.900
ff_hot, matched         0.500     0.719     0.906     0.406   0.507, 0.914
tt, right 10% high      0.531               0.938     0.406   0.513, 0.930
tt, right 10% low       0.531               0.938     0.406   0.501, 0.922
======================  ========  ========  ========  ======  =====================

The bitstream and charge-balance means agree to within 0.031. The largest
excursion of an integrator output from the outputs' common mode was 0.088 V
at tt, 0.100 V at ss_cold and 0.243 V at ff_hot. At nominal tau the model
gives 0.6875, 0.6875 and 0.65625 over the agreement bench's last 32 periods
at tt, ss_cold and ff_hot (``doc/records/model.txt``).

Every one of the four signs of 10% transducer and poly mismatch trims at
every corner, at the 27 C test temperature on the corner's process, with the
wires heated and the coarse taps of Section 4.4: the residual, read with the
heating cut, is at most 0.0361, 0.0112 and 0.0195 mV of DC and 0.0069,
0.0073 and 0.0028 mV at f_drive at tt, ss_cold and ff_hot, and every DAC
stays at least 72, 58 and 60 codes from either end (baseline bench,
extracted blocks, clean-clone CI run of commit 0351b32,
``doc/records/signoff_run.csv``).

The integrator outputs settle 1.4 mV below, 4.8 mV below and 2.2 mV above
VCM at tt, ss_cold and ff_hot, with a sigma of 11.2, 13.8 and 9.3 mV over
eight mismatch samples. Each output's Rout is at least 100 Mohm from 0.51 to
1.29 V at tt, 0.57 to 1.23 V at ss_cold and 0.49 to 1.35 V at ff_hot, and 3
sigma below the mean the outputs, with the modulator's swing allowance,
keep at least 99.0 mV from either edge (window bench, extracted blocks fed
by the bias block, ``doc/records/signoff_run.csv``).

The figures below are drawn by ``doc/plots.py`` (``make figures``) from the
recorded files named in each caption.

.. figure:: bitstream_mean.png
   :width: 700

   Bitstream mean against tau at tt, ss_cold and ff_hot (modulator bench,
   extracted blocks, clean-clone CI run of commit 0351b32,
   ``doc/records/modulator.txt``, controller in d_cosim). At ss_cold and
   ff_hot the bench runs tau x0.9 and x1.1 alone. The
   dashed curve is the ideal square-wave loop with linear heating from
   ``thorel.bitstream.ideal_mean``, for reference only.

.. figure:: noise_in.png
   :width: 700

   Input-referred noise of chopper and transconductor from 5 to 15 kHz at
   tt and 27 C, a .noise estimate in one chopper phase (noise bench,
   extracted core, ``signoff sim signoff/thorel.toml noise cmloop --corner
   tt`` on the tree of commit 0f514be,
   ``doc/records/spectra/noise_in_tt.csv``).

.. figure:: cm_loop.png
   :width: 700

   Common-mode loop gain and phase with the integrator as load at tt and
   27 C (cmloop bench, extracted core, the same run,
   ``doc/records/spectra/cm_loop_tt.csv``). The phase margin is 70.07
   degrees at 0.65 MHz.

7. Layout
=========

7.1 Blocks
----------

Every analog block but the bias is drawn by its own script in ``layout/``
from shapes, on the devices, rows and channels of ``layout/draw.py``. Each
passes DRC in KLayout and Magic and matches in LVS, in its own
configuration of kind analog with one row on the block alone (Appendix A).
Every bench simulates the merged extractions, in which parallel fingers are
one device of the summed width. The poly resistors are extracted with
resistance, for their contacts, heads and tap bands, and the others with
capacitance only. The cells are listed below with the matching that each
needs.

================  ================  ==========  ========================================================
Cell              Size (um)         Area (um2)  Matching
================  ================  ==========  ========================================================
core              245.8 x 430.1     105,720     input pair ABBA, BAAB, ABBA with dummies, mirrored rows
poly_res          39.9 x 64.0       2,552       two 5 um strips a resistor, D A B B A D, side-tab taps
cint              309.0 x 224.0     69,216      28 MIM units in a 4 x 7 common centroid, ring of 26
comparator        44.1 x 46.9       2,071       input pair ABBAABBA with dummies, latch mirrored
isrc_sense        150.7 x 237.6     35,811      fixed part and DAC units in one 9 x 18 common centroid
isrc_drive        272.1 x 405.1     110,240     as isrc_sense, 18 x 9 units of five fingers
================  ================  ==========  ========================================================

The readout holds three sense sources and two drive sources, so its drawn
blocks cover 507,000 um2 before the bias block and the routes between the
blocks, which are not drawn.

7.2 Placement
-------------

The sketch below shows how the blocks would be placed in the readout. It is
not drawn. The drive sources sit at the outer edges next to the transducer
pads, the sense sources between them, the resistors in the middle under the
sense source that feeds both bridge nodes, and the core above them with the
integrating capacitor and the comparator on its output side.

::

    XL pad                                                              XR pad
    +-------------+ +------------+ +------------+ +------------+ +-------------+
    | isrc_drive  | | isrc_sense | | isrc_sense | | isrc_sense | | isrc_drive  |
    |  left       | |  Is1       | |  Is2       | |  Is3       | |  right      |
    | 272 x 405   | | 151 x 238  | | 151 x 238  | | 151 x 238  | | 272 x 405   |
    +-------------+ +------------+ +------------+ +------------+ +-------------+
          +--------+  +----------+  +-------------------+  +----------+
          |  bias  |  | poly_res |  |      core         |  |   cint   |  comparator
          |        |  |  40 x 64 |  |    246 x 430      |  | 309 x 224|  44 x 47
          +--------+  +----------+  +-------------------+  +----------+

7.3 Drawings
------------

The figures are rendered by ``layout/plot.py`` through ``make plot`` from
the GDS that ``make layout`` draws. Each bar is 50 um.

.. figure:: core_layout.png
   :width: 450

   Layout of the core, drawn by ``layout/core.py``.

.. figure:: poly_res_layout.png
   :width: 300

   Layout of poly_res, drawn by ``layout/poly_res.py``: the strips at the
   bottom, the tap switches above them.

.. figure:: cint_layout.png
   :width: 450

   Layout of cint, drawn by ``layout/cint.py``.

.. figure:: comparator_layout.png
   :width: 350

   Layout of the comparator, drawn by ``layout/comparator.py``: latch and
   buffers at the top, input pair and tail at the bottom.

.. figure:: isrc_sense_layout.png
   :width: 350

   Layout of isrc_sense, drawn by ``layout/isrc_sense.py``: the unit array
   at the top, cascodes, select logic and switches below.

.. figure:: isrc_drive_layout.png
   :width: 450

   Layout of isrc_drive, drawn by ``layout/isrc_drive.py`` with the builder
   of ``layout/isrc_sense.py``.

Appendix A. Sign-off rows
=========================

The table below holds every row of the sign-off configurations, with the
specification's rows first, and is generated by ``make results`` from the
recorded value files. Values of rows taken at three temperatures are given
at -20 / 27 / 85 C. The last column names the value file in
``doc/records/``, and each file's first line names its run:

* ``signoff_run.csv``: ``signoff run signoff/thorel.toml`` in the
  clean-clone CI run of commit 0351b32, on the extracted blocks,
* ``core_run.csv``: ``signoff run signoff/core.toml`` in the same run,
* ``blocks_run.csv``: ``signoff run`` of each other drawn block's
  configuration in the same run,
* ``schematic_core.csv``: the noise and CM loop benches on the schematic
  core,
* ``blocks.csv``: the block benches with eight mismatch samples at the three
  corners, on the finger-by-finger extraction of an earlier tree.

The source "extracted core" means the drawn core (chopper, transconductor,
commutator and CM feedback) extracted with capacitance only, with every
other block as a schematic. "Schematic" means schematic blocks only. The
tau resolution comes from the model, whose block figures (Gm and Rout of the
extracted core, the noise of the whole front end with the extracted core)
come from the same corner, its comparator delay from
the schematic comparator and its integrator drift from the extracted core.
The controller rows run once in Verilator and Icarus, and the flow rows
come from the stock OpenROAD flow on sky130_fd_sc_hd at its slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate.

.. results: generated by doc/tabulate.py

.. list-table::
   :header-rows: 1
   :widths: 20 11 15 15 15 7 10 7

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
     - Record
   * - noise_in
     - <= 20
     - 10.61 / 11.51 / 12.51
     - 10.59 / 11.52 / 12.53
     - 10.69 / 11.68 / 12.84
     - nV/rtHz
     - extracted blocks
     - signoff_run.csv
   * - noise_in
     - <= 20
     - 10.61 / 11.51 / 12.51
     - 10.59 / 11.52 / 12.52
     - 10.71 / 11.71 / 12.87
     - nV/rtHz
     - extracted core
     - blocks.csv
   * - noise_in
     - <= 20
     - 10.59 / 11.5 / 12.5
     - 10.59 / 11.5 / 12.5
     - 10.66 / 11.69 / 12.88
     - nV/rtHz
     - schematic
     - schematic_core.csv
   * - cm_phase_margin
     - >= 55
     - 73.91 / 72.82 / 73.32
     - 76.32 / 76.02 / 76.01
     - 69.94 / 69.33 / 70.06
     - deg
     - extracted blocks
     - signoff_run.csv
   * - cm_phase_margin
     - >= 55
     - 70.18 / 70.07 / 69.99
     - 72.73 / 73.86 / 73.98
     - 66.03 / 65.83 / 65.74
     - deg
     - extracted core
     - blocks.csv
   * - cm_phase_margin
     - >= 55
     - 70.03 / 69.77 / 69.65
     - 73.33 / 73.76 / 73.85
     - 65.31 / 64.98 / 64.8
     - deg
     - schematic
     - schematic_core.csv
   * - residual_dc
     - <= 0.2
     - 0.0205 to 0.0372 (8 samples)
     - not run
     - not run
     - mV
     - extracted blocks
     - signoff_run.csv
   * - residual_fdrive
     - <= 0.2
     - 0.0064 to 0.0073 (8 samples)
     - not run
     - not run
     - mV
     - extracted blocks
     - signoff_run.csv
   * - follow_typ
     - >= 0.0625
     - 0.2188
     - not asked
     - not asked
     -
     - extracted blocks
     - signoff_run.csv
   * - follow_all
     - >= 0.25
     - 0.4375
     - 0.4062
     - 0.4062
     -
     - extracted blocks
     - signoff_run.csv
   * - supply_power
     - <= 14.5
     - 12.03
     - not asked
     - not asked
     - mW
     - extracted blocks
     - signoff_run.csv
   * - tau_resolution
     - <= 100
     - 30.21
     - 34.33
     - 34.91
     - ppm
     - model, block figures of the extracted blocks
     - signoff_run.csv
   * - tau_resolution_stretch
     - <= 40 (stretch)
     - 30.21
     - 34.33
     - 34.91
     - ppm
     - model, block figures of the extracted blocks
     - signoff_run.csv
   * - model_agreement
     - <= 0.07
     - 0.03125
     - 0
     - 0.0625
     -
     - model and extracted blocks
     - signoff_run.csv
   * - ctrl_bench
     - <= 0
     - 0
     - not asked
     - not asked
     -
     - logic, Verilator
     - signoff_run.csv
   * - ctrl_reset
     - <= 0
     - 0
     - not asked
     - not asked
     -
     - logic, Icarus
     - signoff_run.csv
   * - flow_violations
     - <= 0
     - 0
     - not asked
     - not asked
     -
     - stock OpenROAD flow
     - signoff_run.csv
   * - flow_setup_slack
     - >= 0
     - 72.26
     - not asked
     - not asked
     - ns
     - stock OpenROAD flow
     - signoff_run.csv
   * - flow_hold_slack
     - >= 0
     - 0.2315
     - not asked
     - not asked
     - ns
     - stock OpenROAD flow
     - signoff_run.csv
   * - front_noise
     - <= 40
     - 11.6 / 12.57 / 13.68
     - 11.69 / 12.72 / 13.9
     - 11.7 / 12.74 / 13.97
     - nV/rtHz
     - extracted blocks
     - signoff_run.csv
   * - front_noise
     - <= 40
     - 11.34 / 12.26 / 13.31
     - 11.43 / 12.41 / 13.54
     - 11.52 / 12.49 / 13.64
     - nV/rtHz
     - extracted core
     - blocks.csv
   * - model_gm
     - <= 250 and >= 150
     - 196.4
     - 201
     - 196.2
     - uS
     - extracted blocks
     - signoff_run.csv
   * - model_noise
     - <= 20
     - 11.51
     - 10.59
     - 12.84
     - nV/rtHz
     - extracted blocks
     - signoff_run.csv
   * - model_rout
     - >= 100
     - 707.8
     - 345.8
     - 552.5
     - Mohm
     - extracted blocks
     - signoff_run.csv
   * - model_cmp_delay
     - <= 300
     - 18.78
     - 80.33
     - 6.75
     - ns
     - extracted blocks
     - signoff_run.csv
   * - model_drift
     - <= 0.5 and >= -0.5
     - 0.3208
     - 0.3716
     - 0.3143
     - mV
     - extracted blocks
     - signoff_run.csv
   * - drive_trim_low
     - <= -11.9 and >= -13
     - -12.03
     - -12.02
     - -12.03
     - %
     - extracted blocks
     - signoff_run.csv
   * - drive_trim_low
     - <= -11.9 and >= -13
     - -12.03
     - -12.02
     - -12.03
     - %
     - extracted core
     - blocks.csv
   * - drive_trim_high
     - <= 13 and >= 11.9
     - 11.94
     - 11.93
     - 11.94
     - %
     - extracted blocks
     - signoff_run.csv
   * - drive_trim_high
     - <= 13 and >= 11.9
     - 11.94
     - 11.93
     - 11.94
     - %
     - extracted core
     - blocks.csv
   * - sense_trim_low
     - <= -11.9 and >= -13
     - -12.03
     - -12.02
     - -12.03
     - %
     - extracted blocks
     - signoff_run.csv
   * - sense_trim_low
     - <= -11.9 and >= -13
     - -12.03
     - -12.02
     - -12.03
     - %
     - extracted core
     - blocks.csv
   * - sense_trim_high
     - <= 13 and >= 11.9
     - 11.94
     - 11.92
     - 11.95
     - %
     - extracted blocks
     - signoff_run.csv
   * - sense_trim_high
     - <= 13 and >= 11.9
     - 11.94
     - 11.92
     - 11.95
     - %
     - extracted core
     - blocks.csv
   * - drive_lsb
     - <= 0.141 and >= 0.047
     - 0.0935
     - 0.09776
     - 0.0882
     - %
     - extracted blocks
     - signoff_run.csv
   * - drive_lsb
     - <= 0.141 and >= 0.047
     - 0.09346
     - 0.09776
     - 0.08816
     - %
     - extracted core
     - blocks.csv
   * - sense_lsb
     - <= 0.141 and >= 0.047
     - 0.09352
     - 0.1033
     - 0.08365
     - %
     - extracted blocks
     - signoff_run.csv
   * - sense_lsb
     - <= 0.141 and >= 0.047
     - 0.09348
     - 0.1032
     - 0.08363
     - %
     - extracted core
     - blocks.csv
   * - drive_compliance
     - >= -0.141
     - -0.007899
     - -0.02517
     - -0.00585
     - %
     - extracted blocks
     - signoff_run.csv
   * - sense_compliance
     - >= -0.141
     - -0.01322
     - -0.09701
     - -0.009879
     - %
     - extracted blocks
     - signoff_run.csv
   * - sense_settling
     - <= 300
     - 183.1
     - 752.4
     - 138.2
     - ns
     - extracted blocks
     - signoff_run.csv
   * - sense_settling
     - <= 300
     - 143.6
     - 164.5
     - 139.3
     - ns
     - extracted core
     - blocks.csv
   * - comparator_decisions
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted blocks
     - signoff_run.csv
   * - comparator_decisions
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted core
     - blocks.csv
   * - comparator_delay
     - <= 300
     - 18.77
     - 80.31
     - 6.753
     - ns
     - extracted blocks
     - signoff_run.csv
   * - comparator_delay
     - <= 300
     - 13.65
     - 65.85
     - 4.718
     - ns
     - extracted core
     - blocks.csv
   * - controller_cosim
     - <= 0
     - 0
     - 0
     - 0
     -
     - logic in d_cosim
     - signoff_run.csv
   * - output_resistance
     - >= 100
     - 706.7 / 708.1 / 668.7
     - 346 / 408.2 / 445.6
     - 753.9 / 656.7 / 552.8
     - Mohm
     - extracted blocks
     - signoff_run.csv
   * - output_resistance
     - >= 100
     - 712.3 / 713.1 / 668.4
     - 325.4 / 383 / 412.6
     - 787.4 / 698.6 / 606
     - Mohm
     - extracted core
     - blocks.csv
   * - output_resistance
     - >= 100
     - 726.7 / 726.8 / 680.6
     - 336.3 / 396 / 427.6
     - 804.1 / 712.3 / 616.1
     - Mohm
     - schematic
     - schematic_core.csv
   * - boost_phase_margin
     - >= 60
     - 65.67 / 65.99 / 65.34
     - 68.29 / 68.46 / 67.89
     - 63.38 / 63.98 / 63.83
     - deg
     - extracted blocks
     - signoff_run.csv
   * - boost_phase_margin
     - >= 60
     - 65.37 / 65.73 / 65.09
     - 67.73 / 68.16 / 67.53
     - 63.21 / 63.79 / 63.53
     - deg
     - extracted core
     - blocks.csv
   * - late_decisions
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted blocks
     - signoff_run.csv
   * - loop_decisions
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted blocks
     - signoff_run.csv
   * - controller_edges
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted blocks
     - signoff_run.csv
   * - transient_points
     - <= 1000
     - 622
     - 655
     - 623
     -
     - extracted blocks
     - signoff_run.csv
   * - mismatch_span_plus
     - >= 0.25
     - 0.4062
     - not asked
     - not asked
     -
     - extracted blocks
     - signoff_run.csv
   * - mismatch_span_minus
     - >= 0.25
     - 0.4062
     - not asked
     - not asked
     -
     - extracted blocks
     - signoff_run.csv
   * - corner_residual_dc
     - <= 0.2
     - 0.0361
     - 0.0112
     - 0.0195
     - mV
     - extracted blocks
     - signoff_run.csv
   * - corner_residual_fdrive
     - <= 0.2
     - 0.0069
     - 0.0073
     - 0.0028
     - mV
     - extracted blocks
     - signoff_run.csv
   * - code_margin
     - >= 22
     - 72
     - 58
     - 60
     -
     - extracted blocks
     - signoff_run.csv
   * - input_offset
     - <= 1
     - 0.01259 to 0.1189 (8 samples)
     - not run
     - not run
     - mV
     - extracted blocks
     - signoff_run.csv
   * - input_offset
     - <= 1
     - 0.001885 to 0.9222 (8 samples)
     - 0.001609 to 0.9235 (8 samples)
     - 0.009034 to 0.9018 (8 samples)
     - mV
     - extracted core
     - blocks.csv
   * - cm_phase_margin_mismatch
     - >= 55
     - 72.58 to 73.04 (8 samples)
     - not run
     - not run
     - deg
     - extracted blocks
     - signoff_run.csv
   * - cm_phase_margin_mismatch
     - >= 55
     - 69.42 to 70.48 (8 samples)
     - 73.51 to 74.08 (8 samples)
     - 64.99 to 66.37 (8 samples)
     - deg
     - extracted core
     - blocks.csv
   * - cm_phase_margin_mismatch
     - >= 55
     - 69.27 to 70.91 (8 samples)
     - 73.47 to 74.6 (8 samples)
     - 64.34 to 66.38 (8 samples)
     - deg
     - schematic
     - schematic_core.csv
   * - boost_phase_margin_mismatch
     - >= 60
     - 65.72 to 66.4 (8 samples)
     - not run
     - not run
     - deg
     - extracted blocks
     - signoff_run.csv
   * - boost_phase_margin_mismatch
     - >= 60
     - 65.51 to 66.09 (8 samples)
     - 67.96 to 68.49 (8 samples)
     - 63.51 to 64.55 (8 samples)
     - deg
     - extracted core
     - blocks.csv
   * - integrator_window_low
     - >= 50
     - 228.5 to 309.4 (3sigma of 8 samples)
     - 99 to 190.2 (3sigma of 8 samples)
     - 165.4 to 228.3 (3sigma of 8 samples)
     - mV
     - extracted blocks
     - signoff_run.csv
   * - integrator_window_high
     - >= 50
     - 247.7 to 298.5 (3sigma of 8 samples)
     - 221.3 to 281 (3sigma of 8 samples)
     - 122.6 to 162 (3sigma of 8 samples)
     - mV
     - extracted blocks
     - signoff_run.csv
   * - integrator_swing
     - <= 1
     - 0.735
     - 0.7672
     - 0.9357
     -
     - extracted blocks
     - signoff_run.csv
   * - core_output_resistance
     - >= 100
     - 708
     - 345.9
     - 552.8
     - Mohm
     - extracted core
     - core_run.csv
   * - poly_res_ratio
     - <= 0.1 and >= -0.1
     - -0.02449
     - -0.02126
     - -0.02616
     - %
     - extracted layout
     - blocks_run.csv
   * - cint_asymmetry
     - <= 1 and >= -1
     - -0.04525 to 0.03353 (3sigma of 8 samples)
     - -0.04615 to 0.03419 (3sigma of 8 samples)
     - -0.04421 to 0.03275 (3sigma of 8 samples)
     - %
     - extracted layout
     - blocks_run.csv
   * - comparator_offset
     - <= 10 and >= -10
     - -4.03 to 6.277 (3sigma of 8 samples)
     - -3.792 to 5.755 (3sigma of 8 samples)
     - -4.813 to 7.374 (3sigma of 8 samples)
     - mV
     - extracted layout
     - blocks_run.csv
   * - sense_trim_step
     - <= 3 and >= -1
     - 0.225 to 1.755 (3sigma of 8 samples)
     - 0.263 to 1.922 (3sigma of 8 samples)
     - 0.1847 to 1.589 (3sigma of 8 samples)
     - LSB
     - extracted layout
     - blocks_run.csv
   * - drive_trim_step
     - <= 3 and >= -1
     - 0.4923 to 1.511 (3sigma of 8 samples)
     - 0.4952 to 1.6 (3sigma of 8 samples)
     - 0.4794 to 1.413 (3sigma of 8 samples)
     - LSB
     - extracted layout
     - blocks_run.csv

.. end of results
