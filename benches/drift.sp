Thorel integrator drift of one drive period
* ============================================================================
* drift.sp  --  integrator drift a drive period, by cause
* ============================================================================
* The core, cint and comparator are joined as readout joins them, with the
* bias block fed from a 10 uA IBIAS current, and run without the loop. TL and
* TR sit behind 220 ohm and carry a common mode that steps with DRV (0.114 V
* off, 0.39 V on, as in the modulator at tt) and a difference vin whose sign
* follows SNS, so the transconductor sees a DC of vin (0.87 mV, the mean
* heating). The drift is the change of V(IP) - V(IN) a period, from count 100
* of period 1 to count 100 of period 4. Each run changes one thing against
* the base run. An ideal current ipre presets the integrator from 3 to 8 us.
* Note that with TL = TR and the integrator at zero the circuit is symmetric
* in every clock state, so each mechanism needs a difference to act on.
*
* Figures, in mV a drive period unless named otherwise:
*   drift_mv         base: all clocks, REF0, drive common mode, vin 0.87 mV
*   drift_ref1_mv    base with REF1
*   drift_double_mv  base with vin 1.74 mV
*   cm_mv            base less the run with the common mode held at 0.252 V
*   kick_mv          base less the run with CMPCLK held low
*   chop_mv          base less the run with SNS held low
*   artefact_mv      base less the run at method=trap, chgtol=1e-14, reltol=1e-4
*   leak_mv          vin 0, common mode held, +49 mV, SNS and REF held low
*   inject_mv        the same with REF0 toggling, less leak_mv
*   zero_mv          base taken linearly to a zero integrator mean
*   mean_mv          integrator mean of the base run
*   loss_pct         share of the integrator mean lost a period
*   gm_drv_pct       Gm with DRV high over Gm with DRV low, less 1, in percent
*
* The drift falls as the integrator mean rises, mostly because each REF edge
* swaps the commutator's output capacitance between IP and IN. The model
* carries that as leak, so zero_mv comes from the base run and a run without
* the preset (about 28 mV lower at tt). The leak and inject runs hold SNS low,
* because with REF held low the chopper's edges integrate without
* commutation, and that part moved by 0.2 mV between tolerances.

.param vin=0.87m cmlo=0.114 cmhi=0.39 refon=1 refat=371 cmpon=1 snson=1
.param ipre=0.3u
.param refup={refat*100n}
.param refdown={refat*100n+52.5u}

* ---- Supply ramp and bias block ---------------------------------------------
vdd     VDD    0      pwl(0 0 2u {vdd})
ibias   0      IBIAS  pwl(0 0 2u 10u)
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

* ---- Sense nodes ----------------------------------------------------------
* DRV, REF and CMPCLK are written out corner by corner, because a periodic
* pulse loses some edge ends to rounding and ngspice then steps over the edge
* (REF at 142.1 us, 0.015 mV of step). SNS keeps its pulse. Its lost edge
* ends fall before count 100 of period 1 and move the integrator by 1 uV.
vdrvcm  CMD    0      pwl(0 {cmlo} 2n {cmhi} 52.5u {cmhi} 52.502u {cmlo}
+                         105u {cmlo} 105.002u {cmhi} 157.5u {cmhi} 157.502u {cmlo}
+                         210u {cmlo} 210.002u {cmhi} 262.5u {cmhi} 262.502u {cmlo}
+                         315u {cmlo} 315.002u {cmhi} 367.5u {cmhi} 367.502u {cmlo}
+                         420u {cmlo} 420.002u {cmhi})
vtl     TLS    CMD    pulse({-vin/2} {-vin/2+vin*snson} 0 2n 2n 3.498u 7u)
vtr     TRS    CMD    pulse({vin/2} {vin/2-vin*snson} 0 2n 2n 3.498u 7u)
rtl     TLS    TL     220     $ poly resistor and transducer in series
rtr     TRS    TR     220     $ as rtl

* ---- Clocks through 1 kohm, 2 ns edges (counts of 100 ns) ------------------
vsns    sns_s  0      pulse(0 {vdd*snson} 0 2n 2n 3.498u 7u)
rsns    sns_s  SNS    1k      $ dac_bridge output of the controller decks
vref    ref_s  0      pwl(0 0
+                         {refup} 0 {refup+2n} {vdd*refon} {refdown} {vdd*refon} {refdown+2n} 0
+                         {refup+105u} 0 {refup+105.002u} {vdd*refon} {refdown+105u} {vdd*refon} {refdown+105.002u} 0
+                         {refup+210u} 0 {refup+210.002u} {vdd*refon} {refdown+210u} {vdd*refon} {refdown+210.002u} 0
+                         {refup+315u} 0 {refup+315.002u} {vdd*refon} {refdown+315u} {vdd*refon} {refdown+315.002u} 0)
rref    ref_s  REF    1k      $ as rsns
vcmp    cmp_s  0      pwl(0 0
+                         13u 0 13.002u {vdd*cmpon} 14u {vdd*cmpon} 14.002u 0
+                         118u 0 118.002u {vdd*cmpon} 119u {vdd*cmpon} 119.002u 0
+                         223u 0 223.002u {vdd*cmpon} 224u {vdd*cmpon} 224.002u 0
+                         328u 0 328.002u {vdd*cmpon} 329u {vdd*cmpon} 329.002u 0)
rcmp    cmp_s  CMPCLK 1k      $ as rsns

* ---- Integrator preset, 3 to 8 us -------------------------------------------
ipre    IN     IP     pwl(0 0 3u 0 3.01u {ipre} 8u {ipre} 8.01u 0)

* ---- Circuit, joined as readout joins it, with its wire loads ----------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
cwtl    TL     0      50f     $ Kelvin pin route and poly end, as readout
cwtr    TR     0      50f     $ as cwtl
cwip    IP     0      30f     $ core to cint and comparator, as readout
cwin    IN     0      30f     $ as cwip
cwsns   SNS    0      100f    $ clock to three sources and chopper, as readout
cwref   REF    0      50f     $ clock to the commutator, as readout
cwvps   VPS    0      100f    $ bias rail, as readout
cwvpc   VPC    0      100f    $ cascode rail, as readout
cbs     BS     0      25f     $ controller input and route

.control
* runs 0 base, 1 ref1, 2 double, 3 flat, 4 nocmp, 5 nosns, 6 tight,
* 7 base without the preset, 8 leak, 9 inject
save v(IP) v(IN)
let drift = vector(10)
let state = vector(10)
let gm_drv = 0
foreach i 0 1 2 3 4 5 6 7 8 9
  alterparam vin=0.87m
  alterparam cmlo=0.114
  alterparam cmhi=0.39
  alterparam refon=1
  alterparam refat=371
  alterparam cmpon=1
  alterparam snson=1
  alterparam ipre=0.3u
  if $i = 1
    alterparam refat=414
    alterparam ipre=0.42u
  end
  if $i = 2
    alterparam vin=1.74m
    alterparam ipre=0.6u
  end
  if $i = 3
    alterparam cmlo=0.252
    alterparam cmhi=0.252
  end
  if $i = 4
    alterparam cmpon=0
  end
  if $i = 5
    alterparam snson=0
  end
  if $i = 7
    alterparam ipre=0
  end
  if $i >= 8
    alterparam vin=0
    alterparam cmlo=0.252
    alterparam cmhi=0.252
    alterparam snson=0
    alterparam ipre=0.51u
  end
  if $i = 8
    alterparam refon=0
  end
  reset
  if $i = 6
    option method=trap chgtol=1e-14 reltol=1e-4
  else
    option rshunt=1e12 method=gear maxord=2 chgtol=1e-12 reltol=1e-4
  end
  tran 20n 431u 0 200n
  if $i = 0
    write drift_base.raw v(ip) v(in)
  end
* on a 20 ns grid: index 5750 is 115 us (count 100 of period 1), 21500 is 430 us
  linearize v(ip) v(in)
  let vd = (v(ip) - v(in)) * 1e3
  let const.drift[$i] = (vd[21500] - vd[5750]) / 3
  let const.state[$i] = mean(vd[5750,21500])
* Gm while DRV is high over Gm while it is low: the REF-high ramps of
* period 2, counts 390 to 460 (drive on) and 600 to 670 (drive off)
  if $i = 0
    let const.gm_drv = ((vd[12800] - vd[12450]) / (vd[13850] - vd[13500]) - 1) * 100
  end
  destroy all
end
setplot const
print drift state
let x = drift[0]
echo drift_mv = $&x
let x = drift[1]
echo drift_ref1_mv = $&x
let x = drift[2]
echo drift_double_mv = $&x
let x = drift[0] - drift[3]
echo cm_mv = $&x
let x = drift[0] - drift[4]
echo kick_mv = $&x
let x = drift[0] - drift[5]
echo chop_mv = $&x
let x = drift[0] - drift[6]
echo artefact_mv = $&x
let x = drift[8]
echo leak_mv = $&x
let x = drift[9] - drift[8]
echo inject_mv = $&x
let slope = (drift[0] - drift[7]) / (state[0] - state[7])
let x = drift[0] - slope * state[0]
echo zero_mv = $&x
let x = state[0]
echo mean_mv = $&x
let x = -slope * 100
echo loss_pct = $&x
let x = gm_drv
echo gm_drv_pct = $&x
.endc
.end
