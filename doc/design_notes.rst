.. ============================================================================
.. design_notes.rst  --  design failures met, with cause and fix
.. ============================================================================

==================
Thorel design notes
==================

1. Front end
============

1.1 Two sense DACs cannot reach the trim corners
------------------------------------------------

With TS2 held at mid-scale, a bridge with the right transducer 10% low and
the poly 10% high needed TS1 at 275, beyond the DAC. The bridge balance
equations are homogeneous in the three sense currents, so they fix the codes
only along one line. The trim now moves all three sense codes and takes the
point of that line nearest mid-scale. The linear bridge test in
tests/test_trim.py covers all four mismatch signs.

1.2 Sense-source noise set by the bias mirror
---------------------------------------------

The first cut of isrc_sense gave 283 pA/rtHz at 9.5 kHz, mostly flicker of
the bias mirror. An RC filter on VPS would need hundreds of megaohms and
would settle in milliseconds. The mirror devices were made large (8/4 um
units) and the PMOS reference carries 30 uA. The noise that all sources share
through VPS cancels in the bridge (the gains of Is1, Is2 and Is3 add to
zero), which front_noise confirms: the whole front end is 15.9 to 18.6
nV/rtHz against 15.2 to 18.2 nV/rtHz for chopper and transconductor alone.

1.3 PMOS steering switches do not turn on
-----------------------------------------

pfet_01v8 has a threshold of 1.0 to 1.1 V at these lengths, so a PMOS switch
passing 0.6 V at ss_cold has almost no overdrive. The source steering uses
NMOS switches, driven by cross-coupled NAND gates that make them overlap.

1.4 Input pair headroom
-----------------------

The same PMOS threshold leaves the input pair at Vsg of 1.005 V at ss_cold
with 0.3 V at the input, above the planned 0.95 V. The pair uses L = 0.5 um
to keep Vsg down. At 0.42 V in, about 0.24 V remains for the tail, whose
saturation voltage is 0.13 V. This is an estimate from the 0.3 V operating
point.

1.5 Output resistance below the leak budget
-------------------------------------------

gm_fc gives 18 to 51 Mohm per output against the 100 Mohm of the leak
budget, because the fold node is loaded by the short-channel input pair and
the fold sinks. The integrator leak time constant is therefore 1.8 to 5 ms,
not 10 ms. The comparator samples mid-ripple, where leak moves the mean
little, so the modulator rows are judged with this value. A gain-boosted
NMOS cascode is the planned fix and needs its own stability row.

2. Modulator
============

2.1 Heated residual of a transducer mismatch
--------------------------------------------

With the right transducer 10% high, the trimmed drive currents differ by 9%,
so the heating of the two wires differs and about 0.7 mV appears between XL
and XR while DRV is high. This residual is not modulated by the sense
routing, so the chopper moves it to f_sense, the 15th harmonic of REF, where
it does not average out. A behavioural loop model (ideal square drive,
first-order transducer, first-order loop) gave bitstream means of 0.68, 0.94
and 1.00 at tau x0.9, 1.0 and 1.1, against 0.50, 0.71 and 0.90 without
mismatch. phase_select now inverts SNS on every second use of each
reference. The wanted signal is modulated at the bridge and demodulated at
the chopper by the same SNS, so it is unchanged, while the residual changes
sign and cancels in pairs. The same model then gave 0.50, 0.71 and 0.91 for
either sign of mismatch.

2.2 Comparator decisions followed the old state
-----------------------------------------------

With the NAND latch loading the StrongARM outputs directly, the load depended
on the stored state and 1 mV decisions followed the previous BS. Two
inverters per side now isolate the latch.

3. Simulation
=============

3.1 Timestep lost at the end of the supply ramp
-----------------------------------------------

The whole readout lost its timestep at 2 us, at the corner of the supply
ramp, while each half of it ran alone. Nodes between two off devices in
unused DAC units have no DC path. The transient decks add rshunt of 1 Tohm.

3.2 Transient cost
------------------

With default tolerances the whole modulator took about 4000 steps per drive
period, most of them in the 150 ns after each SNS edge. Gear integration and
a charge tolerance of 1 fC take 2.3 times fewer steps and move the integrator
outputs by under 0.3 mV over a period. A looser relative tolerance (3e-3)
moved them by 13 mV and was not used.

3.3 Comparator accuracy at the default tolerance
-------------------------------------------------

At the default relative tolerance the integration error on the latch nodes
approaches 1 mV, and 1 mV decisions came out inverted. The comparator bench
runs at reltol 1e-5. In the loop, a wrong decision at under 1 mV acts as a
small offset of a first-order modulator and is not corrected.

3.4 Trim by operating points
----------------------------

An operating point of the whole readout with the open-loop integrator needs
gmin stepping and took 1.5 s a state. The trim now steps through its states
in one transient, 10 us a state.
