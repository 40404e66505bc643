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
27 C through eight-bit codes on pins. The design follows *A Phase-Domain
Readout Circuit for a CMOS-Compatible Hot-Wire CO2 Sensor* (IEEE Journal of
Solid-State Circuits, 2018), Section III, and ``doc/porting_note.rst``
records what SKY130 changed.

The signal path is shown below.

::

   IBIAS -> bias -+-> isrc_drive x2 (2.5 mA, DRV: transducer or dump) -+
                  +-> isrc_sense x3 (0.5 mA, SNS: top or mid node)   -+
                                                                       v
          TL -[Rp1 poly 110 ohm]- XL -[Rt1 transducer]- VSS     bridge (poly_res + pads)
          TR -[Rp2 poly 110 ohm]- XR -[Rt2 transducer]- VSS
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
are those of the bench transducer model (``benches/transducer.spice``).

================================  =======  =======  =======  ======
Parameter                         Min      Typ      Max      Unit
================================  =======  =======  =======  ======
Supply VDD                        1.7      1.8      1.9      V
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
asserted for one CLK period. The bitstream mean is ONES / 17,143. An ideal
square-wave loop with linear heating gives a mean of 0.50, 0.71 and 0.91
at 0.9, 1.0 and 1.1 tau, and full scale covers about 0.71 to 1.16 tau.

4.2 Trim
--------

The part is trimmed once, at 27 C, from its pins. Each trim DAC adds 0 to
255 LSB of 0.094% to a fixed 88% of the nominal current, so code 128 is
nominal and the range is +-12%. The steps are:

1. Assert TRIM and set DRV = 0 through TRIM_DRV.
2. With SNS = 1 and then SNS = 0, measure TL - TR at the Kelvin pins. Set
   TS1, TS2 and TS3 so that both differences are zero. Scaling all three
   sense currents together keeps the bridge balanced, so the codes nearest
   mid-scale on that line are taken.
3. Measure the phase sum (TL - TR) at SNS = 1 plus (TL - TR) at SNS = 0,
   with DRV = 1 and with DRV = 0. Set TDR so that the two sums are equal.
   TDL stays at 128. The phase sum holds no heating term, so the drive trim
   is free of the signal.
4. Release TRIM and keep the codes at every temperature.

``thorel/trim.py`` runs these steps through ngspice on the netlist of a bench and
reports each code's distance to 0 and 255. In the whole-circuit benches the
controller's trim mode is tied off and the trim drives DRV and SNS from
bench sources. The controller's own bench exercises its trim mode.

The poly resistors and the tungsten wires have different temperature
coefficients, so the balance drifts away from 27 C. The drift reaches the
integrator as DC and is carried by its swing.

5. Electrical characteristics
=============================

5.1 Rows of the sign-off
------------------------

The table below holds every row of the sign-off configurations, with the
specification's rows first, and is generated by ``make results`` from the
recorded value files. Values of rows taken at three temperatures are given
at -20 / 27 / 85 C. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss,
1.7 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C,
resistors and capacitors low). The last column names the value file in
``doc/records/``, and each file's first line names its run:

* ``signoff_run.csv``: ``signoff run signoff/thorel.toml`` in the
  clean-clone CI run named in the README,
* ``core_run.csv``: ``signoff run signoff/core.toml`` in the same run,
* ``schematic_core.csv``: the noise and CM loop benches on the schematic
  core,
* ``blocks.csv``: the block benches with eight mismatch samples at the three
  corners.

The source "extracted core" means the drawn core (chopper, transconductor,
commutator and CM feedback) extracted with capacitance only, with every
other block as a schematic. "Schematic" means schematic blocks only. The
tau resolution comes from the model, whose block figures (Gm, noise, Rout)
come from the extracted core at the same corner, its comparator delay from
the schematic comparator and its integrator drift from the schematic core.
The controller rows run once in Verilator and Icarus, and the flow rows
come from the stock OpenROAD flow on sky130_fd_sc_hd at its slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate.

.. results: generated by doc/tabulate.py

.. end of results

The noise rows are .noise estimates with the chopper and commutator held in
one phase, since ngspice has no periodic noise analysis. The residual rows
sample tt only. At ss_cold and ff_hot, at the 27 C test temperature, one of
the four signs of transducer and poly mismatch needs a sense code beyond
the DAC range and its trim stops, while the other three trim to 0.0237 mV of
DC or less (``doc/records/baseline_corners.txt``). This is listed as unmet
in ``signoff/pending``.

The whole-modulator rows (follow_typ, follow_all, supply_power,
late_decisions, loop_decisions, transient_points and the mismatch spans)
and the bitstream means below come from the CI 42b21a2 runs, in which the
bench made the clocks and ``rtl/phase_select.sv`` chose REF and SNS. The
whole-circuit benches now run the conversion controller in d_cosim from a
digital 10 MHz clock, and those runs are not recorded here. The means of
the last 32 of 40 bits are listed below (modulator and mismatch benches,
extracted core, ``doc/records/modulator.txt``).

======================  ========  ========  ========  ======
Corner, transducers     tau x0.9  tau x1.0  tau x1.1  Span
======================  ========  ========  ========  ======
tt, matched             0.469     0.688     0.906     0.438
tt, right 10% high      0.438               0.906     0.469
tt, right 10% low       0.500               0.906     0.406
ss_cold, matched        0.375     0.563     0.781     0.406
ff_hot, matched         0.500     0.688     0.906     0.406
======================  ========  ========  ========  ======

The supply power in the same runs was 12.02 mW at tt, 11.24 mW at ss_cold
and 12.80 mW at ff_hot. With every trim code at 255 it was 13.42 mW at tt
(``doc/records/power255.txt``, schematic, a run made before the input pair
was resized).

6. Typical performance
======================

The figures below are drawn by ``doc/plots.py`` from the recorded files
named in each caption.

.. figure:: bitstream_mean.png
   :width: 700

   Bitstream mean against tau at tt, ss_cold and ff_hot (modulator bench,
   extracted core, clean-clone CI run of commit 42b21a2,
   ``doc/records/modulator.txt``, bench-made clocks and phase_select). The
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

The core (chopper, transconductor with its boosters and compensation
capacitors, commutator and CM feedback) is drawn by ``layout/core.py`` as
one cell of 211 x 403 um. The input pair is placed in three rows, ABBA,
BAAB and ABBA, with dummies, and every loop that a bench opens leaves the
cell as a port pair that readout joins. The core passed DRC in KLayout and
Magic and matched in LVS in the clean-clone CI run of commit 42b21a2
(``signoff run signoff/core.toml``). The other blocks are not drawn yet.

.. figure:: core_layout.png
   :width: 450

   Layout of the core, drawn from the GDS by ``layout/plot.py``.
