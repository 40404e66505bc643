* boost.sp  --  cascode booster loop gain, step settling and output swing
* ============================================================================
* boost.sp  --  cascode booster loop gain, settling and swing
* ============================================================================
* Loop gain: the core runs as in noise.sp, but the inner booster of the OUTN
* side is switched off by grounding its pair sources, and a second copy of
* gm_fc_booster takes its place. That copy's sensing gate is the break: a
* 1 MH choke closes it at DC and a 1 F capacitor injects the test signal.
* A gate draws no current, so the break loads nothing; the switched-off
* booster leaves its parasitics on the fold node and the cascode gate, which
* makes the figure slightly pessimistic.
* Settling and swing: a second gm_fc with its outputs on voltage sources,
* its CMC from a cmfb whose inputs sit at VCM.

.include blocks/core.spice

* ---- Supplies and bias ------------------------------------------------------
vdd     VDD    0      {vdd}
vcm     VCM    0      0.9
ibgm    IBGM   0      10u
ibcm    IBCM   0      10u
ibgms   IBGMS  0      10u
ibcms   IBCMS  0      10u

* ---- Clocks held ------------------------------------------------------------
vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

* ---- Sense nodes ------------------------------------------------------------
vtl     TL     0      0.3
vtr     TR     0      0.3

* ---- Core, OUTN booster loop opened -----------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM core
xcint   IP IN 0 cint

* inner booster off
voff    xcore.xgm.xboostn.common 0 0

* booster under test
xbtest  VDD 0 sensed xcore.xgm.fcrep xcore.xgm.gaten xcore.xgm.boostbias
+ gm_fc_booster

* loop break
lbreak  xcore.xgm.foldn sensed 1e6
cinj    inj    sensed 1
vinj    inj    0      dc 0 ac 1

* estimated wire loads
cwtl    TL     0      20f
cwtr    TR     0      20f
cwip    IP     0      30f
cwin    IN     0      30f

* ---- Outputs on sources -----------------------------------------------------
vinps   INPS   0      0.3
vinns   INNS   0      0.3
xgms    VDD 0 INPS INNS OUTPS OUTNS CMCS IBGMS gm_fc
xcmfbs  VDD 0 VCM VCM VCM CMCS IBCMS cmfb
vops    OUTPS  0      dc 0.9 pwl(0 0.9 1u 0.9 1.001u 0.91)
vons    OUTNS  0      0.9
cwcmcs  CMCS   0      20f

.control
op
echo fold_v = $&v(xcore.xgm.foldn)
echo gate_v = $&v(xcore.xgm.gaten)
echo common_v = $&v(xbtest.common)

* booster loop gain
ac dec 20 100 1g
let loop  = -v(xcore.xgm.foldn) / v(sensed)
let ldb   = db(loop)
let lph   = cph(loop) * 180 / pi
meas ac gain_low   find ldb at=100
meas ac crossing   when ldb=0 fall=1
meas ac phase_unit find lph at=crossing
let boost_dc_gain_db = gain_low
let boost_ugf_mhz    = crossing / 1e6
let boost_pm_deg     = 180 + phase_unit
echo boost_dc_gain_db = $&boost_dc_gain_db
echo boost_ugf_mhz = $&boost_ugf_mhz
echo boost_pm_deg = $&boost_pm_deg

* 10 mV output step, fold node recovery
* The 1 MH choke stalls the time step at -20 C; the break plays no part here.
alter lbreak = 1e-3
alter cinj = 1e-12
option reltol=1e-5 abstol=1e-14 vntol=1e-8
tran 2n 6u 0.5u
let dev   = v(xgms.foldp) - v(xgms.foldp)[0]
meas tran dev_peak max dev from=1u to=6u
meas tran dev_end  find dev at=6u
let err   = abs(dev - dev_end) / abs(dev_peak)
meas tran settle_at when err=0.01 fall=last
let boost_settle_us = settle_at - 1.001e-6
let boost_peak_uv   = dev_peak * 1e6
let boost_end_uv    = dev_end * 1e6
echo boost_peak_uv = $&boost_peak_uv
echo boost_end_uv = $&boost_end_uv
echo boost_settle_us = $&boost_settle_us

* output swing, Rout of OUTPS against its voltage
dc vops 0.3 1.6 0.01
let rout_mohm_v = 1 / deriv(-i(vops)) / 1e6
meas dc swing_low_v  when rout_mohm_v=100 rise=1
meas dc swing_high_v when rout_mohm_v=100 fall=last
meas dc rout_at_mid  find rout_mohm_v at=0.9
echo swing_low_v = $&swing_low_v
echo swing_high_v = $&swing_high_v
echo rout_mid_mohm = $&rout_at_mid
.endc
.end
