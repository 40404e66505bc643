Thorel integrator drift of one drive period
* ============================================================================
* drift.sp  --  integrator drift a drive period, by cause
* ============================================================================
* Core, cint and comparator with bench sources and no loop. TL and TR sit
* behind 220 ohm and carry a common mode that steps with DRV (0.114 V off,
* 0.39 V on, as in the modulator at tt) and a difference vin whose sign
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
*   leak_mv          vin 0, common mode held, +49 mV, REF held low
*   inject_mv        the same with REF0 toggling, less leak_mv
*   gm_drv_pct       Gm with DRV high over Gm with DRV low, less 1, in percent

.param vin=0.87m cmlo=0.114 cmhi=0.39 refon=1 refat=371 cmpon=1 snson=1
.param ipre=0.3u

* ---- Supply ramp, bias, common-mode reference ------------------------------
vdd     VDD    0      pwl(0 0 2u {vdd})
vcm     VCM    0      pwl(0 0 2u 0.9)
ibgm    IBGM   0      pwl(0 0 2u 10u)
ibcm    IBCM   0      pwl(0 0 2u 10u)

* ---- Sense nodes ----------------------------------------------------------
vdrvcm  CMD    0      pulse({cmlo} {cmhi} 0 2n 2n 52.498u 105u)
vtl     TLS    CMD    pulse({-vin/2} {-vin/2+vin*snson} 0 2n 2n 3.498u 7u)
vtr     TRS    CMD    pulse({vin/2} {vin/2-vin*snson} 0 2n 2n 3.498u 7u)
rtl     TLS    TL     220
rtr     TRS    TR     220

* ---- Clocks through 1 kohm, 2 ns edges (counts of 100 ns) ------------------
vsns    sns_s  0      pulse(0 {vdd*snson} 0 2n 2n 3.498u 7u)
rsns    sns_s  SNS    1k
vref    ref_s  0      pulse(0 {vdd*refon} {refat*100n} 2n 2n 52.498u 105u)
rref    ref_s  REF    1k
vcmp    cmp_s  0      pulse(0 {vdd*cmpon} 13u 2n 2n 0.998u 105u)
rcmp    cmp_s  CMPCLK 1k

* ---- Integrator preset, 3 to 8 us -------------------------------------------
ipre    IN     IP     pwl(0 0 3u 0 3.01u {ipre} 8u {ipre} 8.01u 0)

* ---- Circuit, joined as readout joins it, with its wire loads ----------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
cwtl    TL     0      50f
cwtr    TR     0      50f
cwip    IP     0      30f
cwin    IN     0      30f
cwsns   SNS    0      100f
cwref   REF    0      50f
cbs     BS     0      25f

.control
* runs 0 base, 1 ref1, 2 double, 3 flat, 4 nocmp, 5 nosns, 6 tight, 7 leak, 8 inject
save v(IP) v(IN)
let drift = vector(10)
let state = vector(9)
foreach i 0 1 2 3 4 5 6 7 8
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
  if $i >= 7
    alterparam vin=0
    alterparam cmlo=0.252
    alterparam cmhi=0.252
    alterparam ipre=0.51u
  end
  if $i = 7
    alterparam refon=0
  end
  reset
  if $i = 6
    option method=trap chgtol=1e-14 reltol=1e-4
  else
    option rshunt=1e12 method=gear maxord=2 chgtol=1e-12 reltol=1e-3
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
    let const.drift[9] = ((vd[12800] - vd[12450]) / (vd[13850] - vd[13500]) - 1) * 100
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
let x = drift[7]
echo leak_mv = $&x
let x = drift[8] - drift[7]
echo inject_mv = $&x
let x = drift[9]
echo gm_drv_pct = $&x
.endc
.end
