.. ============================================================================
.. porting_note.rst  --  what SKY130 changed in the reference design
.. ============================================================================

===================
Thorel porting note
===================

1. Design
=========

Thorel ports the readout of *A Phase-Domain Readout Circuit for a
CMOS-Compatible Hot-Wire CO2 Sensor* (IEEE Journal of Solid-State Circuits,
2018) to SKY130 at 1.8 V. That paper is called the reference design below,
and its sections are named where a value is compared. The bridge, the
baseline-cancellation resistors, the sense currents at 15 times f_drive and
the phase-domain delta-sigma loop are kept. The circuits use only
nfet_01v8, pfet_01v8, res_generic_po and cap_mim_m3_1.

Every figure below names the run that made it and its source. The sources
are:

* schematic: blocks simulated as SPICE subcircuits with estimated wire loads,
* extracted core: the drawn core (chopper, transconductor, commutator and CM
  feedback) extracted with capacitance only, with the other blocks as
  schematics,
* PDK model: a parameter read from the SKY130 model files, not a simulation.

The clean-clone CI run of commit e249714 is written as "CI e249714"
below. A value of the reference design is given only where its paper gives
the number, and the tables say "not given" elsewhere.

2. Poly resistors and MIM capacitors
====================================

2.1 Values
----------

The table below compares the passive components.

.. list-table::
   :header-rows: 1
   :widths: 26 24 30 20

   * - Item
     - Reference design
     - Thorel
     - Source
   * - Baseline-cancellation resistors Rp1, Rp2
     - poly, equal to R0 = 110 ohm (Section III-A)
     - res_generic_po, 110 ohm at tt, each two 5 um wide halves of
       5.64 um placed ABBA
     - schematic, ``blocks/poly_res.spice``
   * - Poly sheet resistance
     - not given
     - 48.2 ohm/sq, +15.4% and -12.7% at the resistor corners
     - PDK model
   * - Poly temperature coefficient
     - not given
     - 0.89e-3/K (tc1)
     - PDK model
   * - Poly mismatch coefficient
     - not given
     - 12% um, over the square root of the area
     - PDK model
   * - Transducer R0 and alpha
     - 110 ohm, 0.0017/K (Section II-A)
     - the same values in the bench transducer
     - ``benches/transducer.spice``
   * - Integrating capacitor
     - 50 pF (Section III-C)
     - two 25 pF cap_mim_m3_1 in antiparallel between IP and IN, each 14
       units of 30 x 30 um
     - schematic, ``blocks/cint.spice``
   * - MIM density
     - not given
     - 2.0 fF/um2 at typical, high at ss_cold and low at ff_hot
     - PDK model
   * - CM loop compensation
     - not given
     - 1.8 pF MIM from IP and from IN to VSS
     - schematic, ``blocks/cint.spice``

The poly resistors are 5 um wide so that the width term of res_generic_po
stays small against the trim range. The resistor corners move the sheet
resistance by much more than the 10% of mismatch in the specification, and
the trim DACs must absorb both. The drive and sense trims reach -12.03% and
+11.94% at tt, -12.02% and +11.93% at ss_cold, and -12.03% and +11.94% at
ff_hot (sources bench, schematic, CI e249714, ``doc/records/signoff_run.csv``).
After trim at tt over eight mismatch samples, the residual at the
transconductor input is 0.013 to 0.0245 mV at DC and 0.0005 to 0.0024 mV
at f_drive (baseline bench, schematic blocks with the extracted core,
CI e249714). The reference design gives about 0.2 mV of ripple for its
0.4% sense LSB (Section III-B), while the sense LSB here is 0.094%.

At the resistor corners (27 C, sheet +15.4% and -12.7%) one of the four
signs of transducer and poly mismatch needed a sense DAC code beyond the
+-12% range (``doc/records/baseline_corners.txt``, made before the taps).
The reference design has no such step. Each poly resistor is therefore
drawn 1.2 times 110 ohm long with seven Kelvin taps at 0.85 to 1.15 of
110 ohm, and the trim picks one a side before the fine codes, so every sign
trims at every corner (residual of 0.0255 mV of DC or less at every corner, clean-clone CI run of commit d863d65).

The integrating capacitors are split in two antiparallel halves so that the
bottom-plate parasitics load IP and IN equally. They float between IP and
IN, so they set only the differential integrator. The two 1.8 pF capacitors
to VSS set the dominant pole of the CM loop, whose phase margin is 65.7 to
73.9 degrees over the three corners at -20, 27 and 85 C (cmloop bench,
extracted core, CI e249714). The integrator is not part of the drawn core
and stays a schematic.

2.2 Temperature coefficient and trim temperature
------------------------------------------------

Tungsten has an alpha of 0.0017/K and res_generic_po a tc1 of 0.89e-3/K.
The bridge balance of the trim therefore holds at one temperature only. The
design review (``doc/design_review.rst``, R5) computed +2.42 mV of DC at the
transconductor input at 85 C and -2.19 mV at -20 C with codes from 27 C (a calculation, not a
simulation). This is 12 times the residual limit. Re-trimming at each
corner would hide that drift, and re-trimming at 85 C with 10% mismatch
would need +-13.5% of trim.

The trim is therefore done once, at 27 C on the process corner of the run,
as a tester would do it. Every bench at -20 C and 85 C keeps the 27 C codes,
and the drift appears as DC that the reference commutator turns into ripple
on the integrator. With 27 C codes the modulator still follows tau, with a
span of 0.406 at ss_cold and at ff_hot, and the largest integrator swing is
0.128 V at ss_cold and 0.296 V at ff_hot (modulator bench, extracted core,
CI e249714, ``doc/records/modulator.txt``). The reference design also trims
once at room temperature and expects the residual of unequal temperature
coefficients to stay small over its indoor range (Section III-B). The range
here is -20 to 85 C, so the drift is carried by the integrator swing budget.

3. Switch sizing
================

The PMOS threshold of pfet_01v8 is 1.0 to 1.1 V at the lengths used
(``doc/design_notes.rst``, section 1.4), so a PMOS switch has almost no overdrive at the bridge
voltages at 1.7 V. Every
switch that passes a low node is therefore NMOS, or a transmission gate in
which the NMOS sets the on-resistance. The table below lists the switches.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Switch
     - Devices (W/L in um)
     - Reason
   * - Chopper, 4 transmission gates
     - NMOS 6/0.15, PMOS 3/0.15
     - The inputs sit at 0.11 to 0.49 V, so the NMOS sets about 0.2 kohm per
       gate (about 2.5 nV/rtHz). The half-width PMOS never conducts at
       these inputs, so its overlap offsets only part of the NMOS charge
       injection (``doc/design_review.rst``, G3). No current flows, so the
       on-resistance sets no gain.
   * - Commutator, 4 transmission gates
     - NMOS 2/0.5, PMOS 4/0.15
     - The outputs sit at 0.84 to 1.03 V with up to 0.30 V of swing, so
       both devices conduct. The NMOS has L = 0.5 for its lower threshold
       near mid-rail at ss_cold. It is in series with a current source, so
       it is small.
   * - Drive steering, to pad or dump
     - NMOS 50/0.15, 10 fingers
     - About 50 mV across it at 2.5 mA and 0.6 V out. The current is always
       steered somewhere, so the source draws 2.5 mA at all times.
   * - Sense steering, node A or B
     - NMOS 10/0.15, 2 fingers
     - About 50 mV across it at 0.5 mA.
   * - Trim DAC cascode select
     - NMOS and PMOS 0.42/0.15
     - The codes are static. A cleared bit pulls its cascode gate to VDD, so
       the unit draws nothing.

The chopper and the commutator each have their own non-overlapping drivers,
a cross-coupled NOR pair with feedback delays of L = 1 um devices that give
a few ns of dead time. The steering switches of the sources do the
opposite. Cross-coupled NAND gates let a gate fall only after the other has
risen, so both switches overlap and the cascode never loses its current.
A steered sense current settles to 0.1% in 143.6 ns at tt, 164.5 ns at
ss_cold and 139.3 ns at ff_hot, against 300 ns (sources bench, schematic,
CI e249714). The reference design places every switch either in series with
a current source or in a sensing path without current (Section III-A), and
Thorel keeps that rule. It gives no switch sizes.

4. Flicker noise
================

4.1 Where flicker counts
------------------------

In the reference design the chopper follows the transconductor, so its
input pair sees the signal at f_sense and is sized for a 1/f corner below
f_sense (Section III-C). In Thorel the chopper sits at the transconductor
input, so the pair sees the demodulated signal at f_drive. The reference
commutator then follows every current-carrying device of gm_fc (pair, fold
sinks, cascodes and loads). Their offset and low-frequency flicker are moved
to f_drive and average out in each drive period. What remains is their noise
density near f_drive and its odd harmonics, which is why the noise figure is
the power average from 5 to 15 kHz. The flicker of pfet_01v8 at those
frequencies still counts in full. ngspice has no periodic noise analysis,
so every noise figure here is a .noise estimate with the chopper and
commutator held in one phase.

4.2 Device areas
----------------

The kit's pfet and nfet flicker set these areas:

* The input pair is 2 x 2700/0.5 um with 0.3 kohm degeneration, drawn in
  22.5 um fingers. L = 0.5 keeps its Vsg inside the headroom at ss_cold.
* The bias mirror and PMOS reference use long units (8/4 um in the sense
  sources, 18 um NMOS in the bias), because the first sense source gave
  283 pA/rtHz at 9.5 kHz, mostly mirror flicker (``doc/design_notes.rst``,
  section 1.3, an earlier schematic run that was not recorded).
* The booster NMOS mirror is 8/16 um. At 4/2 um its flicker raised the
  input noise to 22.2 nV/rtHz at ff_hot and 85 C (``doc/design_notes.rst``,
  section 1.6, an earlier schematic run that was not recorded).

The reference design gives a transconductance of about 560 uS, against at
least 400 uS needed for its noise (Section III-C). Thorel runs at a Gm of
196 uS at tt and 27 C (noise bench, extracted core,
``doc/records/spectra/noise_in_tt.csv``). The output branches carry 5 uA or
less with large overdrive, since their noise is referred to the input
through Gm.

4.3 Budget and results
----------------------

The table below gives the input-referred noise at -20, 27 and 85 C, in
nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source, run
   * - noise_in, chopper and transconductor
     - 10.61, 11.52, 12.51
     - 10.59, 11.51, 12.52
     - 10.72, 11.72, 12.88
     - extracted core, CI e249714
   * - noise_in, chopper and transconductor
     - 10.59, 11.50, 12.50
     - 10.59, 11.50, 12.50
     - 10.66, 11.69, 12.88
     - schematic, ``doc/records/schematic_core.csv``
   * - front_noise, sources, bias, bridge, chopper and transconductor
     - 11.34, 12.26, 13.31
     - 11.42, 12.41, 13.54
     - 11.52, 12.49, 13.64
     - extracted core, CI e249714

The limit of noise_in is 20 nV/rtHz. The recorded spectrum at tt and 27 C
falls from 12.93 nV/rtHz at 5 kHz to 11.43 nV/rtHz at 9.5 kHz and
10.75 nV/rtHz at 15 kHz (``doc/records/spectra/noise_in_tt.csv``). That
slope is the flicker that remains near f_drive. The noise of the sources
that is shared through their common bias cancels in the bridge, because the
gains of Is1, Is2 and Is3 add to zero, so front_noise lies only 0.73 to
1.02 nV/rtHz above noise_in. The share of each device group at tt and
27 C on the schematic core (``make shares``,
``doc/records/noise_shares.txt``) is 8.20 nV/rtHz for the input pair, 5.63
for the fold-sink resistors, 4.06 for the degeneration, 3.24 for the top
loads, 2.09 for the chopper and 1.41 for the cascode boosters, out of 11.50
nV/rtHz in all. At ff_hot and 85 C the boosters rise to 3.76 nV/rtHz.

5. Clock division
=================

The reference design derives every control signal from a 10 MHz master
clock in an FPGA, off chip (Section IV), and its measurement ran at
f_drive = 9.26 kHz. Thorel generates them on chip in the conversion
controller ``rtl/thorel_ctrl.sv``, on sky130_fd_sc_hd from the same 1.7 to
1.9 V supply as the analog blocks. One drive period is 1050 counts of the
10 MHz clock, so f_drive is 9.524 kHz and one count is 0.343 degrees of
lag. The edges are listed below in counts of one drive period.

=========  ==============================  ================================
Signal     High during counts              Note
=========  ==============================  ================================
DRV        0 to 524                        f_drive = 9.524 kHz
SNS        0 to 34 of every 70             f_sense = 15 f_drive
REF0       371 to 895                      lag 37.2 degrees plus 90
REF1       414 to 938                      lag 51.9 degrees plus 90
CMPCLK     130 to 139                      mid-point of the REF-low ripple
select     140                             REF follows the decided BS
=========  ==============================  ================================

The specified reference lags of 37.3 and 51.8 degrees round to 37.2 and
51.9 degrees on the count grid. A conversion counts ones over 17,143 drive
periods (1.8 s). The selection and the sense inversion run on the 10 MHz
clock with an enable at count 140, and DRV, SNS, REF and CMPCLK are
registered outputs, so that the controller has one clock domain and SNS
cannot carry a runt pulse. The stock OpenROAD flow places 352 cells on a 112 x 112 um
die with no routing violation. With 5% derates the setup slack is 72.26 ns
at ss_100C_1v60 and the hold slack 0.23 ns at ff_n40C_1v95 (flow bench,
``signoff sim signoff/thorel.toml flow --corner tt``). The Liberty corners
of the flow reach 1.60 V and 100 C, beyond the analog operating range.

The whole-circuit benches run the controller in d_cosim from a digital
10 MHz source, so only its output edges reach the analog blocks, through
dac_bridges with 2 ns edges and 1 kohm. A 10 MHz clock through an
adc_bridge would set four breakpoints a clock period and break the budget
of 1,000 time points a drive period. A time point 0.35 ns ahead of every
output edge keeps each edge on its count (``doc/design_notes.rst``, sections
5.2 to 5.4). With the controller the modulator at tt took 622 time points a drive
period and 937 to 962 s of CPU a transient, against 922 points with the
bench-made clocks, which also set breakpoints at the edges of the unused
reference and of the plain sense clock. With the core's fingers merged and
KLU the same transient takes 412 s of CPU alone
(``doc/records/transient_cpu.txt``).
