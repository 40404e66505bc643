.. ============================================================================
.. design_notes.rst  --  design failures met, with cause and fix
.. ============================================================================

===================
Thorel design notes
===================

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

1.2 Trim range at the resistor corners
--------------------------------------

The plan gave 11.5 to 11.9% of trim as enough for the resistor corners, the
poly width term and 10% of transducer and poly mismatch. The baseline bench
at ss_cold and ff_hot (27 C, poly sheet +15.4% and -12.7%) stopped in the
trim for two of the four mismatch signs. With poly high, the right
transducer 10% low and the right poly 10% high, the bridge balances only
with sense currents of 0.934 : 1.235 : 1, a ratio of 1.32 between two
sources, while DACs over +-12% reach 1.12 / 0.88 = 1.27. Poly low with the
opposite signs is the mirror case. No choice of codes balances the bridge
there, so the residual rows cannot be met at those two corners with the
specification's DAC range, and they stay open. The other signs trim with
9 to 31 codes to spare, and tt meets the rows over eight mismatch samples.
A DAC over +-14% (LSB 0.11%) would cover every case with a residual step of
0.06 mV, but it departs from the specification.

1.3 Sense-source noise set by the bias mirror
---------------------------------------------

The first cut of isrc_sense gave 283 pA/rtHz at 9.5 kHz, mostly flicker of
the bias mirror, in a schematic run that was not recorded. An RC filter on
VPS would need hundreds of megaohms and would settle in milliseconds. The
mirror devices were made large (8/4 um units) and the PMOS reference carries
30 uA. The noise that all sources share through VPS cancels in the bridge
(the gains of Is1, Is2 and Is3 add to zero). The figures first given here
came from the transconductor before its resize (1.7) and are superseded. In
the clean-clone CI run of commit 221bd6c the whole front end (front_noise) is
11.34 to 13.64 nV/rtHz against 10.59 to 12.87 nV/rtHz for chopper and
transconductor alone (noise_in), over the three corners at -20, 27 and 85 C
(extracted core, ``doc/records/signoff_run.csv``).

1.4 PMOS steering switches do not turn on
-----------------------------------------

pfet_01v8 has a threshold of 1.0 to 1.1 V at these lengths, so a PMOS switch
passing 0.6 V at ss_cold has almost no overdrive. The source steering uses
NMOS switches, driven by cross-coupled NAND gates that make them overlap.

1.5 Input pair headroom
-----------------------

The same PMOS threshold leaves the input pair at Vsg of 1.005 V at ss_cold
with 0.3 V at the input, above the planned 0.95 V. The pair uses L = 0.5 um
to keep Vsg down. At 0.42 V in, about 0.24 V remains for the tail, whose
saturation voltage is 0.13 V. This is an estimate from the 0.3 V operating
point.

1.6 Output resistance below the leak budget
-------------------------------------------

The first gm_fc gave 18 to 51 Mohm per output against the 100 Mohm of the
leak budget. The fold node sees only about 160 kohm, because the input pair
has L = 0.5 um and cannot be cascoded with a 1 V PMOS threshold and inputs
down to 0.11 V, and the NMOS cascode's own gain of about 150 could not make
up for it. Each NMOS cascode now has a booster, a five-transistor PMOS-input
amplifier that holds its fold node at the existing fold reference, with a
1.8 pF MIM capacitor on the cascode gate for compensation. The figures first
given here came from the schematic before the resize of 1.7 and are
superseded. In the clean-clone CI run of commit 221bd6c Rout is 325 to 787
Mohm (output_resistance) and the booster loops have 63.2 to 68.2 degrees of
phase margin (boost_phase_margin), both on the extracted core over the
three corners at -20, 27 and 85 C (``doc/records/signoff_run.csv``). The
boosters' share of the input noise is 1.41 nV/rtHz at tt and 3.76 nV/rtHz at
ff_hot (schematic core, ``doc/records/noise_shares.txt``). The cost is output
range. The sweep that measured it was removed from the booster bench (4.3),
so no current record holds the range, and the largest swing of the modulator
is 0.296 V at ff_hot (extracted core, ``doc/records/modulator.txt``).

The pair bulks of the boosters sit at VDD. The body effect then raises
their Vsg, which keeps the sensing device saturated at ff_hot, where it
otherwise fell into triode with 0.09 V across it. The booster's NMOS mirror
is 8/16 um, because at 4/2 um its flicker noise raised the input noise to
22.2 nV/rtHz at ff_hot and 85 C in an earlier schematic run that was not
recorded.

1.7 Transconductor offset set by poly matching
----------------------------------------------

The first gm_fc gave 0.11 to 2.48 mV of input offset over eight mismatch
samples at tt (sigma 1.17 mV), against the 1 mV of the swing budget. Each
device was moved by its own 1 sigma of the kit's mismatch model in turn, and
two thirds of the variance came from the fold-sink resistors: res_generic_po
matches to about 12 %um in this kit, and 174 um2 of poly moved each 30 uA sink
by 0.9%. The pair and its degeneration gave the rest. Each sink resistor is
now four parallel 1/696 um units at the width of the replica resistor, which
also holds the sink-to-replica ratio at the resistor corners. The degeneration
is 0.3 kohm in 8.5/53 um, and the pair is 2700/0.5 um in three rows. A single
3 um wide sink resistor was tried first and moved the sink current by 3.5 uA,
so Rout fell to 1 to 2 Mohm at ss_cold. The offset is now 0.05 to 0.46 mV on
the schematic and 0.002 to 0.92 mV on the extracted core (offset bench, eight
samples, tt), the input noise falls to 10.6 to 12.9 nV/rtHz, Gm rises to 186
to 211 uS, and the core grows from 192 x 289 um to 211 x 403 um.

1.8 Coarse baseline taps
------------------------

At ss_cold and ff_hot one of the four signs of 10% transducer and poly
mismatch needed a sense code beyond the +-12% DACs (1.2). Taps inside the
110 ohm resistor cannot serve, because a tap can only shorten the sensed
part and the ff_hot sign needs it about 15% longer. Each poly resistor is now
one 5 um strip about 1.2 times 110 ohm long, fed at its far end (FL, FR), with
seven Kelvin taps at 0.85 to 1.15 of 110 ohm in 5.5 ohm steps. One NMOS switch
(8/0.15 um, about 90 ohm) joins the chosen tap to TL or TR, and it carries no
current because the chopper and the Kelvin pin draw none. The contact arrays
were first the kit's mrcp1 contact resistor, which the drawn cell replaced
(note 4.5): 28 licons at each end (5.2 ohm at tt, 7.6 ohm with the resistors
high, 2.2 ohm low) and two at each tap. The
near-end array lies in the sensed part, so the taps are placed from the near
end's terminal with 5.2 ohm counted in. A bridge model of the trim with these
arrays gives taps at both ends of the range in the twelve corner and sign
cases and sense codes no closer than 50 codes to either end
(``tests/test_trim.py``). The sense sources Is1 and Is3 now enter at FL and
FR, and poly_res has the ports FL TL XL FR TR XR VSS and the one-hot tap pins
KL0 to KL6 and KR0 to KR6, which readout brings out.

1.9 Drive trim split across both DACs
-------------------------------------

The trim held TDL at 128 and put the whole transducer ratio on TDR, code 246
of 255 at 10% mismatch. TDR and TDL now move together, TDL = 256 - TDR, so
each DAC carries half the correction (TDR 77 and 184 at +-10%). A step of
TDR then moves the current ratio by two LSB, and the phase sum that the trim
nulls is left within about 0.5 mV, against 0.26 mV with TDR alone. The phase
sum does not reach the integrator at f_drive (the chopper moves it to
f_sense), and the residual_fdrive figures stay under 0.01 mV.

1.10 CMFB diode current and exact mirrors
-----------------------------------------

The CMFB output diode carried 2 x 2.75 uA against the 5 uA output branch it
copies, so the integrator settled 43 mV above VCM at tt and 78 mV at ff_hot
(cmloop, extracted core). The CMFB tails now carry 2.5 uA each. Sizing alone
left 15 to 25 mV across corners, because the mirrors ran at different drain
voltages, so the tail reference now closes around a copy of a sensing
device, the diode around a copy of the load cascode, and the gm_fc bias
mirrors all sit under cascodes. The outputs then settle within 8 mV of VCM
at every corner: -4.0, -7.9 and +0.4 mV at tt, ss_cold and ff_hot (cmloop
operating point, extracted core, working tree of the stage).

1.11 NMOS dummies in the chopper
--------------------------------

The chopper's inputs sit at 0.11 to 0.49 V, below the 1.0 to 1.1 V threshold
of pfet_01v8, so its PMOS switches never conducted and cancelled none of the
NMOS channel charge. Each switch now has a half-width NMOS dummy on the
transconductor side, shorted and clocked in antiphase, drawn mirrored about
the signal axis. The charge left on INP at a phase-a edge fell from -5.47 fC
to +0.04 fC at a 0.114 V input and from -4.37 fC to +0.18 fC at 0.39 V (tt,
1 pF load). A VSS track now separates the chopper clocks from INP and INN in
the layout, where INP had seen 1.4 fF to one clock against 0.2 fF on INN; the
two now match within 0.05 fF. The drift bench's chopper term did not fall
with the dummies alone (extracted core, ss_cold, -0.143 to -0.187 mV) and
is -0.118 mV on the final layout (-0.113 and -0.096 mV at tt and ff_hot,
``make drift``), so it follows the coupling around the pair rather than
the switches' charge.

1.12 Tail cascode after all
---------------------------

Note 2.3 kept the plain PMOS tail because a cascode seemed to leave no
headroom. The extracted core showed the drift of 2.3 at 0.586 mV a period at
ss_cold, over the +-0.5 mV of model_drift. The tail, the sink reference and
the cascode reference now each sit under a wide PMOS cascode (80/0.35 um per
10 uA) whose gate is IBGM, so all three see the same 0.2 to 0.3 V of drain
voltage. At ss_cold with the sense nodes at 0.42 V the tail keeps 0.051 V
above its saturation voltage and the cascode 0.106 V. Gm now moves by +0.11%
between input common modes of 0.114 and 0.39 V at tt (-0.19% before), -0.08%
at ss_cold to 0.42 V (-0.64%) and +0.23% at ff_hot to 0.49 V (-0.11%); the
rest comes from the input pair itself. The tail current moves by under
0.2%.

1.13 Integrator window under mismatch
-------------------------------------

The window where each output's Rout holds 100 Mohm is swept on the extracted
core fed by the bias block, with the CM loop opened at CMC after it has
settled and both outputs forced together (benches/window.py, 3.17). The
outputs' common mode comes from the closed-loop operating point of the same
sample, and the swing allowance of each corner (0.12, 0.13 and 0.26 V at tt,
ss_cold and ff_hot, a fifth above the modulator's largest excursion) is set
against both edges. With the repairs of 1.10 to 1.12 alone, ss_cold failed
its low side: 3 sigma below the mean the outputs came within 10.8 mV of the
edge at 0.566 to 0.582 V, against 50 mV, with a common-mode sigma of 38 mV
(eight samples, extracted core, -20 C). Growing the CMFB pair, the remedy
that the review named, would not have helped. A linear sensitivity of the
output common mode to each device's mismatch (extracted core, ss_cold) put
36 mV on the 10 uA PMOS feed to the sink replica, 17 mV on the replica
resistor and 15 mV on the tail, against 0.2 mV on the CMFB's sensing pairs:
each 1% of error in the 5 uA fold branch moves the common mode by about
6 mV, and a higher CMFB gain over the same linear range does not lower that.
The gm_fc bias mirrors (reference, sink feed, cascode feed and tail) grew
from 24/2 to 72/6 um units, the replica resistor became two 1/1044 um units,
and the CMFB's IBCM mirror grew the same way under its own cascodes. The
common-mode sigma fell to 11.2, 13.8 and 9.3 mV at tt, ss_cold and ff_hot
(eight samples; the linear estimate, which no draw moves, is 14.3, 17.9 and
11.9 mV), and the core grew from 212 x 405 um to 246 x 430 um.


1.14 Self-heating in the sense codes
------------------------------------

The trim first ran its static states with the bench transducers at
heat = 0, a state that no tester reaches. A tester finds the wires heated by
their own currents, and the heavier-loaded wire of each sense state runs
warmer: with SNS = 1 the left wire carries 1 mA and the right one 0.5 mA,
and the reverse with SNS = 0. Each static TL - TR then holds about 0.27 mV
of self-heating, of opposite sign in the two states, and the sense codes
cancelled it. In operation SNS changes every 3.5 us, well inside tau, each
wire settles at the mean of both states, and the term is gone, so what the
codes had added stayed as DC at the transconductor input. With the heated
trim the baseline bench read 0.285, 0.282 and 0.256 mV of DC at tt, ss_cold
and ff_hot against 0.2 mV (``signoff sim signoff/thorel.toml
baseline_heated`` at each corner on the tree of commit a4e5003, extracted
blocks with the bias schematic).

Zero-power readings were tried first, on eight mismatch samples at tt with
both mismatches 10% high (static trim decks of ``thorel/trim.py`` on the
extracted blocks with the bias schematic, run by a script kept outside the
project, as were the two comparisons below). The
heating grows with the cube of the current and the bridge voltage with the
current, so readings at IBIAS of 10 and 5 uA give the heat-free value as
(8 V5 - V10) / 3. The sources' ratios move with their overdrive between the
two bias currents, and the estimate of the phase difference missed its
heat-free value by up to 77 uV (57 uV from 7 uA), 38 uV of DC, as much as
the whole residual then in use, while the static states doubled. It is not
used.

The trim now takes the heating from its drive states. The drive adds the
same voltage to both sense states, so the change of the phase difference
(TL - TR)A - (TL - TR)B between DRV = 1 and DRV = 0 is heating alone, about
9 mV at tt, 17 times the sense states' own, and an error of the sources'
ratios reaches the estimate only through that lever. Both states are
measured at the same codes already, so the coefficient costs no simulation.
A cubic law k i^3 read the heating of the phase difference 4.5% and 3.9%
high with the right transducer 10% high and 10% low (tt), because a drive
state heats a wire by about 20 K and its resistance by 3.4%. The
steady-state law of a self-heated wire (datasheet, Section 4.4) brought it
within 1.0 and 0.6%: 0.5686 mV estimated against 0.5741 mV between a heated
and an unheated run at the same codes, and 0.4837 against 0.4868 mV. A
difference of k between wires of 10% different resistance moves only the
phase sum, by about 55 uV, which the sense codes leave at f_sense.

With the correction the taps at tt match the heat-free trim's and the
sense codes lie within two codes of them. The DC residual is 0.0361, 0.0112
and 0.0195 mV at tt, ss_cold and ff_hot, and 0.0205 to 0.0372 mV over the
eight samples at tt (clean-clone CI run of commit 0351b32). The same bench
with eight samples at each corner (``signoff sim signoff/thorel.toml
baseline`` on that tree) gives 0.0161 to 0.0445 mV. The drive code
sits one step from the heat-free trim's with 10% wire mismatch (TDR 78
against 77 at tt), because the phase sum of unequal wires holds their
unequal drive heating. The f_sense component of the unheated residual
rose as well: over the eight samples at tt it was 0.07 to 0.21 mV with the
heat-free trim (the same bench on the tree of commit e398d15) and is 0.25
to 0.31 mV now, and it reaches 0.53 mV at ff_hot. No row judges it, and
the sense inversion of alternate periods cancels the residual that reaches
the integrator at f_sense (2.1).

The static runs give the wires a 0.34 us thermal time constant, so that a
10 us state settles as a tester's 0.2 ms one does. Four static states at
the real 17 us held for 250 us read TL - TR within 1.2 uV of them (tt, both
mismatches 10% high).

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
either sign of mismatch. The first transistor run still failed (0.75, 0.56
and 1.00 with the right transducer 10% high), because the logic counted two
edges a clock edge and the inversion undid itself (2.4). With that repaired,
the mismatch bench at tt gives means of 0.438 and 0.906 at tau x0.9 and x1.1
with the right transducer 10% high and 0.500 and 0.906 with it 10% low
(extracted core, doc/records/modulator.txt).

2.2 Comparator decisions followed the old state
-----------------------------------------------

With the NAND latch loading the StrongARM outputs directly, the load depended
on the stored state and 1 mV decisions followed the previous BS. Two
inverters per side now isolate the latch.

2.3 Gm follows the drive's common mode
--------------------------------------

The integrator gained about 0.4 mV a period that no input charge explained.
The drift bench (benches/drift.sp, schematic, tt) puts the cause in the
transconductor. The drive current moves the sense nodes between 0.11 and
0.39 V, and the plain PMOS tail of the input pair loses that much Vsd, so Gm
is 0.35% lower while DRV is high (0.68% at ss_cold, 0.13% at ff_hot). REF
lags DRV, so the DC at the transconductor input (0.87 mV of mean heating,
plus the pair offset) integrates to +0.20 mV a period with REF0 and +0.29 mV
with REF1. Comparator kickback, the chopper and the relaxed simulator options
add under 0.015 mV. There is no headroom for a tail cascode, and 4 um mirrors
only halve the term, so it is left in the circuit and the model takes Gm per
drive state from the drift bench (gm_drv_pct). With the resized pair of 1.7
the drift bench gives 0.16% and +0.16 mV a period at tt, 0.48% and +0.36 mV
at ss_cold, and 0.01% and +0.05 mV at ff_hot (schematic, REF0, in a
record since rerun on the extracted core), which moves the bitstream mean
by 0.01 or less.

The extracted core later gave 0.586 mV a period at ss_cold, over the
+-0.5 mV of model_drift, and the tail did have room for a cascode (1.12).
The model now takes the term from the extracted core (3.18).

2.4 The logic saw two edges a clock edge
----------------------------------------

The whole-circuit decks fed phase_select through an adc_bridge with
thresholds of 0.3 and 0.7 VDD. Every input edge then passed through an
unknown state, and Verilog counts 1 to x and x to 0 as two negative edges, so
the sense inversion toggled twice a period and undid itself. RST_N was also
low from time zero, so the asynchronous reset never saw an edge. The decks now
use one threshold at VDD/2 and hold RST_N low until count 200, across the
first falling edge of CMPCLK. An Icarus test (tests/rtl/phase_select_reset.sv)
starts every signal without an edge at time zero, fails on any unknown output
and on a missing inversion, and shows the unknown outputs when RST_N is
released before that edge. Icarus 13 returned true from $isunknown on a
concatenation of known bits, so the test reduces the bits with XOR instead.
That test left with phase_select. The controller, which carries the same
selection, has its own reset test (tests/rtl/thorel_ctrl_reset.sv, row
ctrl_reset) and the phase bench in d_cosim.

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
a charge tolerance of 1 pC take 2.3 times fewer steps and move the
integrator outputs by under 0.3 mV over a drive period. A looser relative
tolerance (3e-3) moved them by 13 mV and was not used.

3.3 Comparator decisions lost between time steps
------------------------------------------------

The first whole-modulator runs came out at random: at ff_hot the bitstream
stayed at 0 with the integrator 20 to 50 mV positive. The comparator alone,
with the transient options of the modulator and a 105 us clock period, gave
0 for inputs of +20 mV and +30 mV. The StrongARM decides in about 0.3 ns at
tt, and with the relaxed charge tolerance the step control does not see its
small nodes, so one step of 0.4 ns crossed the whole regeneration and left
both outputs near 0.9 V. At default tolerances it still failed at 2 to 3 mV,
and only a relative tolerance of 1e-4 decided correctly, at 1.5 to 2 times
the run time. The modulator and baseline decks now place time points every
20 ps from 0.5 to 2 ns, every 100 ps to 10 ns and every 1 ns to 80 ns after each
CMPCLK rising edge, with a source that loads nothing. The comparator then
decides +-0.3 mV correctly at every corner, at common modes of 0.7 to 1.2 V,
with the fast options. The
comparator bench itself runs at reltol 1e-5. The results of the modulator
runs made before this fix were discarded.

3.4 Trim by operating points
----------------------------

An operating point of the whole readout with the open-loop integrator needs
gmin stepping and took 1.5 s a state. The trim now steps through its states
in one transient, 10 us a state.

3.5 BS lost at the falling edge of CMPCLK
-----------------------------------------

With the guide points only through the rising edge of CMPCLK, the modulator
at tt changed BS after CMPCLK fell in 2 to 4 of 32 periods, and the logic
took that value. The time points after the falling edge sat at 0.2, 0.6 and
1.4 ns, so one step ran from 0.6 to 1.4 ns while SETB rose and the StrongARM
outputs overshot to 1.86 V. Gear with a step longer than the latch's
regeneration makes its metastable point attractive, so the SR latch either
flipped or sat at 0.8 V. The decks now place points at 0.5, 1 and 1.5 ns
after each falling edge, which keeps every step through it under 0.3 ns.

3.6 A false negative-resistance state of the bench transducer
-------------------------------------------------------------

On the extracted core the runs at tau x1.0 and x1.1 took 1,780 time points a
period against 1,000 at x0.9. During the supply ramp one 20 ns step carried
the thermal node of the left wire to -1,330 K, where the resistance
r0 (1 + alpha dT) is negative, and nothing pulled it back: XL sat near 12 V
and VDD sank current. The bench transducer now holds R at half of r0 or more,
which never acts in operation (R stays above 0.9 r0 from -20 to 85 C), and
the runs that had hit the state were discarded.

3.7 trtol lowered by the XSPICE bridges
---------------------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices
are present, which cost about 80 time points a period. xtrtol=7 restores the
default. With it, a chgtol of 10 pC, a 2 us step limit and 25 guide points a
period, the modulator takes about 920 time points a period.

3.8 Runs killed for memory
--------------------------

A clean-clone CI run beside the four-seed modulator runs lost three of those
runs to the kernel's out-of-memory killer, and the bench reported only
"ngspice failed ... exit status". Each readout run holds about 0.7 GB, most of
it the kit's model library, and the sign-off runs the eight residual samples
at once, each with its four mismatch signs in parallel: 32 runs, 22 GB of the
machine's 24 GB. Every run started by thorel/deck.py now first takes one of a
fixed number of slots, shared by all runs on the machine through lock files
in the system's temporary folder, so that together they use at most 80% of
the memory (26 runs here). A run that is killed is reported with its signal.
The total CPU time is unchanged, since the runs beyond eight only shared the
cores. The slots were removed once the runs inside a bench went one at a
time (3.15), which holds the sign-off to about one run a core, 7 GB on
eight cores.

3.9 Step limit of the residual transient
----------------------------------------

The residual bench's three-period transient had a 100 ns step limit, 5,650
time points and about 820 s a run in CI, and its 32 runs (eight samples,
four signs) were the largest share of CI. A trial with a 2 us limit at tt on
samples 1 and 2 (``signoff sim signoff/thorel.toml baseline --corner tt
--samples 2``, extracted core) took 3,006 points and gave DC and f_drive
residuals within 0.0001 mV of the CI run's in all eight cases, but the
f_sense amplitude, which no row holds, read 7 to 10% low: the trapezoid
weights of its 7 us cycle need more than the 3.5 points that a 2 us step
gives. The limit is now 500 ns, 14 points a cycle of f_sense. The CI run at
500 ns took 3,256 to 3,286 points a run; six of the eight samples gave the
same DC and f_drive as at 100 ns, and two moved by up to 0.0034 mV of DC
(sample 8, 0.0241 to 0.0207 mV) and 0.0023 mV of f_drive (sample 8, 0.0035
to 0.0058 mV), far inside the 0.2 mV of the rows.

3.10 A transient stopped by its own time-out
--------------------------------------------

The modulator script stopped each 40-period transient after 60 minutes,
inside the bench's 90. A clean-clone CI run of the 500 ns residual commit,
with the tight and four-seed records sharing the eight cores, lost the tt
run at tau x1.1 to that limit; the run before it had taken up to 3,523 s,
just under it. The inner limit is now 115 minutes inside the bench's own
120, which also hold the trim. The benches were at 90 minutes until the
agreement bench added three more 40-period transients to CI.

3.11 Extracted fingers and the sparse solver
--------------------------------------------

One 40-period transient on the extracted core took 937 to 1,070 s of CPU,
twice the schematic's cost. Magic extracts each drawn finger as its own
device, 460 transistor instances where the schematic has 123, and with
them the readout had 4,687 equations, against 2,922 with the fingers
merged. ``layout/merge.py`` now writes Magic's extraction again with every
set of parallel fingers as one device of the summed width and finger count
(107 devices), keeping every capacitor, resistor and net, and both
configurations sign off on that netlist through their ``extracted`` key.
Each merged device keeps its own mismatch draw over its whole area, as the
drawn fingers do together. In an eight-period trial at tt the merged
netlist took 181 s against 361 s, and KLU, which ngspice has but does not
use by default, cut it to 126 s: 11.5 s of factoring against 35.5 s for
the same 27,000 Newton iterations. The integrator steps of the three runs
agreed within 0.012 mV. KLU stays out of every .noise deck, which it
breaks. The modulator bench at tt then gave the same 120 bits as before,
with charge-balance means within 0.0002 and 550 to 564 s a transient
against 1,540 to 1,562 s, both runs sharing the eight cores with others
(``doc/records/levers.txt``).

Of Magic's 1,398 capacitors, 1,063 were couplings under 1 fF, 173 fF of the
core's 6,006 fF. ``layout/merge.py`` moves each of them to ground at both of
its nets and joins each net's capacitors to ground, 440 capacitors in all.
An eight-period trial beside the merged netlist took 93.5 s against 104.6 s,
with the same bits and integrator steps within 0.015 mV.

Device bypass cut another 15% but moved the integrator steps by 0.3 mV, a
charge tolerance of 100 pC took 5% fewer points but moved them by 0.9 mV,
and a relative tolerance of 2e-3 or a voltage tolerance of 10 uV saved
nothing, so none of them is used. The time points are where the circuit needs
them: about 10 after each of the 30 sense edges of a period and about 140
through the comparator's decision and reset.

3.12 Trim states
----------------

The trim stepped through 74 static states in four runs and took about
200 s of CPU on the extracted core, and the sign-off ran 40 trims. Each
source's current depends on its own code alone and the bridge is a
resistor network, so the residual of any set of codes is the residual at
the centre plus each code's own move. The neighbour check now measures one
code step either way on each sense code and adds the moves, where it took
every one of the 27 combinations. The drive probes run in the first run
beside the sense probes, because the phase sum holds no sense
term, and the drive line runs beside the neighbours. The trim is two runs
of 32 states, and static states take a 100 pC charge tolerance, which read
TL - TR within 0.1 uV of 10 pC in a fifth less time. A trim takes about
45 s, and the trapezoidal rule, which halved its time, misread TL - TR by
up to 3.6 mV and is not used.

3.13 Residual read in the first period
--------------------------------------

With heat = 0 the bridge holds no memory, and the residual over the first
whole period after reset (from count 140) read within 0.01 uV of DC and
f_drive of the third, which has the same SNS polarity (tt, right transducer
and poly 10% high). The second period reads the same magnitudes with the
DC sign turned, because SNS is inverted on alternate uses. The residual
transient is now two periods long, half its former length.

3.14 Model conversions in Verilator
-----------------------------------

The model bench runs 63 conversions a corner: the 20 of the row, 40 more
with other named seeds, two for the slope and a traced one. With Verilator's
timing scheduler each took 15.5 s of CPU. The model is now built with a C++
main that clocks the design itself, 3.4 s a conversion through the public
eval(), and about 2 s through the root's own eval, which skips a mutex and a
message flush on every clock edge. That function is internal to the code
that Verilator generates, so a Verilator that renames it fails at the link.

3.15 CPU under contention
-------------------------

The first two sign-off runs with merged fingers and KLU took 13,763 and
13,990 s of CPU, above the 12,000 s of 200 core-minutes, although the
work had shrunk. One 40-period transient took 412 s of CPU alone, 550 s
beside about eight other runs, and about 590 s in the sign-off, where
signoff started one bench a core and the benches ran up to four ngspice
processes each, sixteen at a time on eight cores. Each run's cache was
shared with the others and lost at every switch. The runs inside a bench now
go one at a time (``deck.WORKERS``), except the mismatch bench's four
transients, which go two at a time so that the longest bench does not end
the sign-off alone.

3.16 Loop bits read from the waveforms
--------------------------------------

In the clean-clone CI run of commit e249714 (modulator bench, tt, tau x1.0,
extracted core) the saved CMPCLK, BS, REF, SNS and IP - IN were read over
all 40 periods. The bit that the bench printed, the comparator's decision
before CMPCLK fell, BS at count 139.5 and the reference that REF followed at
count 400 (low until REF1 rises at 414, high from REF0's rise at 371) gave
the same 40 bits. REF rose at count 371 after every zero and at 414 after
every one, and IP - IN fell through each REF-high half and peaked at each
REF rise.

3.17 Window sweep from DC slopes
--------------------------------

The first window bench moved the CMFB's reference and took Rout from an AC
run at 0.01 Hz at each step. On the extracted core each step's operating
point needed gmin stepping from zero, and an AC run computes its own, so a
sample of 66 levels took 80 to 110 s of CPU, about 2,000 s for the 24
samples of the rows. The bench now sweeps the forced outputs with one DC
analysis, which continues from point to point, and takes each output's
conductance from the difference of its current between neighbouring
levels, placed midway between them. A central difference spreads the fall
of Rout, several decades in 40 mV, over two steps: at 40 mV steps it put the
low edge at ss_cold 22 mV higher than at 20 mV steps. With the midway
difference the 40 mV sweep puts the edges within 6 mV of the 20 mV central
one, on the narrow side (eight samples, ss_cold), at about 15 s a sample.
Moving the reference also stopped at the CMFB's own range near 1.3 V
before Rout fell, which forcing the outputs avoids.

3.18 Drift on the extracted core
--------------------------------

The drift bench on the finger-by-finger extracted core timed out at 30
minutes at tt and ff_hot. Its time points did not change with the netlist
(4,286 against 4,292 a run); the 3.8 times more devices and 1.6 times more
couplings set the cost, 52 s a run against 8.5 s on the merged netlist with
small couplings grounded. Its nine runs came to 590 to 780 s a corner on a
quiet machine. The model bench now takes the term from the extracted core
fed by the bias block, in two runs of about 18 s each. Two faults of the
old measurement were found. A periodic pulse source lost some edge ends to
rounding, and ngspice stepped over the REF edge at 142.1 us in one 20 ns
step, which moved the term by 0.035 mV; every clock is now a PWL with each
corner written out. The term also falls by about 0.95% of the integrator's
mean each period, mostly charge that the commutator's output capacitance
swaps at each REF edge, so a run preset to -16 mV and one to +11 mV gave
0.48 and 0.22 mV at tt. The bench now runs both and takes the term at zero
mean; the model adds its own leak. At reltol 1e-4 the term is within
0.005 mV of a run at chgtol 1e-14 and the trapezoidal rule.

3.19 CPU of the sign-off with the taps and the window
------------------------------------------------------

The first clean-clone CI run with the repairs of 1.8 to 1.13 (commit
bfa6659) passed, but took 13,731 s of CPU (228.9 core-minutes) and 2,588 s
on eight cores, over the 12,000 s of 200 core-minutes. The residual bench
grew from 1,358 to 3,241 s: its trim had a third static run for the taps,
and the corner rows add three runs of the four signs to the eight samples.
The window bench added 773 s. Each transient took 476 to 590 s of analysis
time, against 330 s for the same deck alone on the machine. The trim now
reads all seven taps of each side in every static state, which gives the
tap choice from the first run, as the taps carry no current; the codes and
residuals were the same as with the separate run at tt (four signs). The
window bench sweeps at 40 mV (3.17). The sign-off leaves two cores free on
machines with more than four.

3.20 Scaled sizes in Magic's netlist
------------------------------------

A first sizing of the tail cascode gave a lumped perimeter over 1,000 um,
which Magic writes with a scale suffix (ps=1.19136k), and layout/merge.py
stopped on it. The merger now reads SPICE scale suffixes
(``tests/test_merge.py``).


4. Drawn blocks
===============

4.1 Loops opened on the extracted core
--------------------------------------

The CM loop and booster benches opened their loops inside the core's
children with a choke and a copy of a booster, which cannot reach into an
extracted netlist. The core now brings each loop out as a port pair that
readout joins, and the benches take the loaded loop gain by Tian's double
injection: a voltage source in series and a current source into the load
side, one AC run each, T = (Tv Ti - 1) / (Tv + Ti + 2). On the schematic at
tt it gives the margins of the old method within 0.1 degree for the CM loop
and 0.8 degrees for the boosters, whose old bench replaced the booster under
test by a copy. Under mismatch the
core's offset railed the open integrator and one booster lost its gain, so
the loop benches hold IP - IN at zero at DC with a 1 MH choke between them,
in place of the modulator's own loop.

4.2 Input pair against the latch-up rule
----------------------------------------

The resized pair first used 45 um fingers, which left p diffusion more than
15 um from an n tap (Magic's LU.3). It is now drawn with 22.5 um fingers in
three rows, ABBA, BAAB and ABBA, with tap rings around every MOS row. The
dummies at the ends of each row are tied to tail, the pair's own well,
because dummies tied to VDD would forward-bias their junctions into it.

4.3 Output swing sweep on the extracted core
--------------------------------------------

The booster bench also swept the output of a second core over 2.4 V to find
the swing at 100 Mohm. On the extracted core every point of that sweep needed
gmin stepping, and the bench took more than 10 minutes a run. The sweep was
removed, and the swing is read from the modulator's swing_v figure instead.

4.4 Bias block in the drawn core's bench
----------------------------------------

With VCM and the currents taken from the bias block, core_ac first listed
bias as a cell of signoff/core.toml, whose kind judges rows on drawn cells
only, and core_output_resistance failed as "met on the schematic". The
bench now includes the bias block, cint and the comparator as plain
subcircuits, as it already included cint, and signoff notes their devices
as in no layout. The noise, boost and core_ac benches also gained the
comparator as the integrator's load; their figures moved by under 0.1%.

4.5 Contact resistors that cannot be drawn
------------------------------------------

The tapped poly_res of 1.8 modelled each contact array as the kit's mrcp1
resistor. Drawn, that schematic fails LVS: signoff counts a model-card
resistor as an ideal element, because no layer draws it. The schematic now
holds the marked poly alone, and poly_res is extracted with resistance
(parasitics "rc"), which gives every contact (152 ohm a licon in Magic's
rules), the heads, the tap bands and the metal from the drawn geometry. The
sensed part is set on that netlist. Magic's contact and metal resistances
are fixed values, so the extracted arrays do not follow the resistor corners
as mrcp1 did: the 2.7 ohm of each near-end array (56 licons) would move by
about +-1.4 ohm there, 1.3% of 110 ohm, inside the trim range and the same
for both strips. The schematic alone, which the --schematic runs take, now
lacks the arrays, so its taps sit about 3 ohm low.

4.6 Tap bands and the ratio of the drawn pair
---------------------------------------------

A tap cannot sit inside the marker, and a contact must stay 0.48 um from
it (poly.9), so an in-line contact band would add about 11 ohm a tap in
unmarked poly. Each tap is a 0.2 um band across the strip with the contact
on a side tab 0.5 um out, and the band adds about 1 ohm, which the marked
step of 0.95 um allows for: an operating point of the rc extraction at tt
with 1 mA into FL and FR puts taps 0, 3 and 6 at 93.5, 110.0 and 126.5 ohm. Each resistor is two 5 um strips in
parallel, drawn D A B B A D. A first cut joined A's near ends on met2 over B
and labelled XL off the axis, and the ratio came out 1.05% off, then 0.5%
with the label on the axis, from the via array and the longer metal in A's
path. Both near ends now reach their labels on wide met1 alone, and the
ratio error is 0.021 to 0.026% over the corners (poly_res_ratio in
``signoff/poly_res.toml``, clean-clone CI run of commit c8f3bb8). The kit's
res_generic_po carries no mismatch model, so that row judges the drawn
asymmetry at each corner and runs no samples.

4.7 Integrating capacitor array
-------------------------------

The two 25 pF halves are 28 MIM units of 30 um in a 4 by 7 common-centroid
array, inside a ring of 26 units: the common-mode capacitors xcp and xcn in
the middle of the bottom and top rows, and 24 dummies with both plates on
VSS, which LVS drops. A turn of 180 degrees maps every A unit onto a B unit
and IP onto IN, routing included, so both outputs see the same plates and
wires. Extracted, the floating capacitance is 53.3 pF at tt, 2.4 pF of it
the IP and IN tracks beside each other, and each output has 2.29 pF to VSS
against 1.82 pF in the schematic (``signoff sim signoff/cint.toml
cint_pair --corner tt``). The extra load on each output raised the CM loop's
margin to at least 69.3 degrees, from 64.8 with the schematic capacitor
(cm_phase_margin, clean-clone CI run of commit c8f3bb8). merge.py first refused a netlist with no MOS device; it
now refuses only one with no device at all, and keeps every MIM unit as
its own instance, so each draws its own mismatch. The planted
cint_no_cm_compensation fault now leaves the common-mode capacitors out of
the schematic and the layout alike, so LVS still matches and
cm_phase_margin must catch it.

4.8 Comparator input pair
-------------------------

The 8/0.5 um input pair gave a 3-sigma offset bound of 11.85 mV at ff_hot
on the schematic, over the 10 mV that the comparator_offset row allows, and
16/0.5 um passed extracted by only 5%, less than the spread of a sigma taken
from 8 samples. The pair is now 32/0.5 um in 4 um fingers, drawn ABBAABBA
with dummies, and the bound is 7.37 mV at ff_hot (comparator_offset,
clean-clone CI run of commit c8f3bb8). The decision delay fell
from 65.8 to 34.1 ns at ss_cold on the schematic, and the kickback onto the
50 pF rose from 21 to 41 uV. A first routing of the latch left 2.5 fF more
on xp than on xn and 7.7 mV of systematic offset. Mirrored nets now run in
adjacent tracks, and the extracted cell's offset without mismatch is
-0.06 mV at tt. The figures of these sizing steps come from signoff sim runs
of comparator_offset and of the comparator bench made while sizing, which
are not recorded.

4.9 Source arrays
-----------------

Every unit of a source, the fixed part, the DAC bits and the series units
of T2 to T0, is one 8/4 um PMOS finger (five for the drive) in one array,
each bit's units in pairs mirrored through the centre, with a dummy at each
row end. The sense array is 9 by 18 units and the drive's 18 by 9 units of
five fingers. The cascodes sit in rows below the array, the fixed part's
split round the DAC's, then the select logic, the switches and their
drivers. Met3 VDD straps cross the array every 20 um, and the tracks of
the output current (drn and both steering outputs) are widened, 2 um in the
drive. Merged, each source is 68 devices against the schematic's 67, the
extra one being the shorted dummies. The mismatch draws follow the order of
the devices in the extracted netlist, so a new extraction reshuffles the
samples: the sense source's mean step at tt moved from 0.90 to 0.99 LSB
between two layouts (signoff run signoff/isrc_sense.toml on each).

4.10 Wire loads of the readout
------------------------------

The readout's estimated wire loads stood for the blocks' own wiring, the
tap switches, the clock and bias gates and the poly far ends. With every
analog block but the bias drawn, those come from the extractions, and the
estimates are gone. The routes between the blocks of the placement sketch
(datasheet, Section 7.2) are not drawn, so no netlist holds them. What stays
is the pads' 200 fF on XL and XR.

4.11 Sense settling with the drawn sources
------------------------------------------

With the drawn sources, sense_settling reached 752.39 ns at ss_cold
against 300 ns (clean-clone CI run of commit 0f26008), where the schematic
sources settle in 164.5 ns. The bench steps DRV and SEL together. Each
drive edge moves the drive source's drain between the transducer (0.27 V
at tt) and the dump (0 V), and that swing kicks VPC by about 30 mV through
the drive cascode's gate-drain capacitance, twice the schematic's kick.
The extraction adds 0.19 pF from drn and 0.17 pF from sfix to VPC, and
0.43 pF from sfix to VPS, in the drive source's wiring. With DRV held, the
sense current settles in 31 ns. Three changes to the bias block were tried
and reverted (``signoff sim signoff/thorel.toml sources --corner ss_cold``):

* VPC decoupling from 1.8 to 7.2 pF: 1,788 ns, because VPC then recovers
  more slowly through its 5 uA diode.
* Four times the VPC diode's current and width: 714 ns, with VPC 26 mV
  lower and the drive settling in 3.5 us.
* The drive sources on their own VPSD and VPCD from a copy of the
  reference: 449 ns at ss_cold, and the sense current rang by 0.26% near
  7.6 MHz at tt, because the sense rails lost the drive sources' gate
  capacitance that held the reference's cascode loop stable.

The row stays in the pending list. The next step is in the sources'
layout. Putting VDD and VSS between VPS, VPC and drn in the track and strap
order alone (``net_order`` in ``layout/isrc_sense.py``, tried on a copy)
took the drive's VPC to drn coupling from 0.19 to 0.17 pF and left VPS to
sfix at 0.43 pF, so most of the coupling lies in the unit array's own
wiring, where the gate and drain columns of every unit meet.

5. Model and controller
=======================

5.1 REF weighting of the model's steps
--------------------------------------

The model steps once per sense half-period, and the REF edges fall inside
its steps. Weighting a step's input by the plain share of it during which
REF is high gave a mean of 0.638 at tt and nominal tau, 0.062 under the
transistors' 0.695 of the review trial, because sense heating makes a
sawtooth inside the step that the plain share averages wrongly. The model
now counts the REF-high cycles of a step and where they fall, and integrates
the thermal exponential over that part alone. Its mean is then 0.676 at tt
(``signoff sim signoff/thorel.toml model --corner tt``), within 0.002 of a
fine-grid computation of the same loop. The plan expected one count of REF0
to move the mean by about 0.027. One count is 1/43 of the 43 counts between
REF0 and REF1, so the mean moves by about (1 - mu)/43, 0.0067 at mu = 0.71,
and the model gives -0.0067 with linear heating and -0.0088 with
everything on. tests/test_model.py holds the model to that value.

5.2 Controller clock in the whole-circuit decks
-----------------------------------------------

The modulator, mismatch and agreement benches run rtl/thorel_ctrl.sv in
d_cosim. Its 10 MHz clock is a digital NAND gate fed back through 50 ns
delays, which sets no analog time point: a trial deck of the controller
alone took 2,178 time points over two periods, where an analog clock
through an adc_bridge sets at least four a count. The clock starts at 1 us
and RST_N is released at 3 us, so the first count starts at 3.1017 us, and
the decision time points are placed from there. The bench stops if
CMPCLK's first edge does not cross mid-supply 1.05 ns after that count,
within 0.3 ns. A 3.2-period trial on the extracted core took 128 s, against
134 s for the same span with bench-made clocks and phase_select. The run
with an analog 10 MHz clock is recorded by ``make clocks``, with a
240-minute limit since the first attempt stopped at 85 minutes.

5.3 Sense edges up to two counts late with bench-made clocks
------------------------------------------------------------

Reading SNS in the clean-clone CI run of commit 0f36c41 (modulator at tt,
tau x1.0, extracted core, bench-made clocks and phase_select) showed
edges at counts 72.04, 212.04, 420.48, 561.89, 702.04 and 911.35 of period
5, where they belong at 70, 210, 420, 560, 700 and 910, and REF1 rising at
414.64. The bench's own SNSIN source had been stepped over: the solver
took one 200 ns step across its 2 ns edge, and the adc_bridge saw the new
level only at the next time point. With the controller, every output edge
comes from a digital event, and every edge of the 40 periods now lies
within 0.3 ns of its count (controller_edges). The residual at f_drive
fell from 0.0033 to 0.0043 mV to 0.0005 to 0.0006 mV (``signoff sim
signoff/thorel.toml baseline --corner tt --samples 2``), and the means at
tt came back within one bit of the earlier run (0.469, 0.6875 and 0.875,
``signoff sim signoff/thorel.toml modulator --corner tt``).

5.4 Controller edges without time points ahead of them
------------------------------------------------------

The first decks with the controller had no time point between a clock edge
and the output it moves. On the schematic core, once a period at count 35,
a step crossed the clock edge, ngspice backed up after Icarus had moved on
("time reversal in Icarus Shim VPI", 449 messages in 40 periods), and SNS
fell at count 37. A trial placing the time points exactly at the output
edges ran without those messages, but started 58 sense edges of two periods
late, by up to two counts. The edge guide now places a time point 0.35 ns
ahead of every output edge, between the clock edge and the dac_bridge
event, and the same two periods then ran with every edge on its count. On
the extracted core at tt the run without the guide had every edge on its
count as well, but its integrator steps were 2.5 mV lower for REF0 (25.8
against 28.3 mV) and 3 mV lower for REF1 (-15.8 against -12.8 mV), and its
mean 0.625 against 0.6875 with the guide. The cause of that shift was not
found. On the schematic core the guided deck gave the same bits as the run
with an analog 10 MHz clock, which sets about 26,000 time points a period,
in periods 0 to 19, and the two swapped one bit in periods 20 and 21, with
the same count of ones (``doc/records/clocks.txt``). The analog run stopped
at its 85-minute limit after 22 of its 40 periods, so the whole comparison
stays open.

5.5 Integrator preset by a long reset
-------------------------------------

The first CI run with the controller held RST_N low for 20 us, as the decks
with phase_select had. At ss_cold the integrator then stood at +149 mV at
count 130 of period 0 and came down by 4 to 5 mV a period, so at tau x1.1
the first 34 bits were ones, and the mean of the last 32 bits (0.969) and
the charge balance (0.872) were 0.097 apart. While RST_N is low, SNS stays
put, and the residual that the 27 C codes leave at -20 C is no longer
chopped: about 2 mV into Gm/C of 3.9e6 /s for 20 us. RST_N is now released
at 3 us, 1 us after the supply ramp ends. In the next clean-clone CI run
(commit 221bd6c) the integrator at ss_cold and tau x1.1 stood at 32 mV in
period 0 and 50 mV in period 1, since the first drive period heats the
wires from cold, and fell by about 4 mV a period until period 13. From
there one bit in eight was a zero. The mean of the last 32 bits was 0.875
and the charge balance 0.880, and the largest gap between the two over the
three corners was 0.018.

6. Recorded runs
================

6.1 Records made before the controller
--------------------------------------

The records of the supply power with every trim code at 255, of the fast
options against ngspice's own tolerances and of four mismatch seeds at tt
were removed with their make targets, because they were made with
bench-made clocks and phase_select before the controller ran in the decks.
The comparison of the fast options with tight tolerances therefore has no
current record.
