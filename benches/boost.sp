Thorel cascode booster loop gain
* ============================================================================
* boost.sp  --  cascode booster loop gain
* ============================================================================
* Each booster loop is opened at its port pair (BOOSTN to GATEN, BOOSTP to
* GATEP), which readout joins, by Tian's double injection.

* ---- Supplies and bias ------------------------------------------------------
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

* ---- Clocks held ------------------------------------------------------------
vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

* ---- Sense nodes ------------------------------------------------------------
vtl     TL     0      0.3
vtr     TR     0      0.3

* ---- Core, both booster loops opened ----------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC BOOSTN GATEN BOOSTP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
vclk    CMPCLK 0      0
cbs     BS     0      5f

* double injection, OUTN side
vinjn   GATEN  BOOSTN dc 0 ac 1
iinjn   0      GATEN  dc 0 ac 0

* double injection, OUTP side
vinjp   GATEP  BOOSTP dc 0 ac 0
iinjp   0      GATEP  dc 0 ac 0

* readout wires
cwip    IP     0      30f
cwin    IN     0      30f

* DC servo in place of the modulator's loop: holds IP - IN at zero against
* the core's offset, so that no output rails under mismatch, and loads the
* common mode not at all
lservo  IP     IN     1e6

.control
op
echo boostn_v = $&v(BOOSTN)
echo boostp_v = $&v(BOOSTP)

* OUTN booster, voltage then current injection
ac dec 20 100 1g
let tv = -v(BOOSTN) / v(GATEN)
alter @vinjn[acmag] = 0
alter @iinjn[acmag] = 1
ac dec 20 100 1g
let ti = i(vinjn) / (1 - i(vinjn))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let ldb  = db(loop)
let lph  = cph(loop) * 180 / pi
meas ac gain_n  find ldb at=100
meas ac cross_n when ldb=0 fall=1
meas ac phase_n find lph at=cross_n

* OUTP booster
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
ac dec 20 100 1g
let tv = -v(BOOSTP) / v(GATEP)
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 20 100 1g
let ti = i(vinjp) / (1 - i(vinjp))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let ldb  = db(loop)
let lph  = cph(loop) * 180 / pi
meas ac gain_p  find ldb at=100
meas ac cross_p when ldb=0 fall=1
meas ac phase_p find lph at=cross_p

* smaller margin, lower gain and higher crossing of the two
let boostn_pm_deg = 180 + ac2.phase_n
let boostp_pm_deg = 180 + phase_p
let boost_pm_deg  = (boostn_pm_deg + boostp_pm_deg - abs(boostn_pm_deg - boostp_pm_deg)) / 2
let boost_dc_gain_db = (ac2.gain_n + gain_p - abs(ac2.gain_n - gain_p)) / 2
let boost_ugf_mhz    = (ac2.cross_n + cross_p + abs(ac2.cross_n - cross_p)) / 2e6
echo boostn_pm_deg = $&boostn_pm_deg
echo boostp_pm_deg = $&boostp_pm_deg
echo boost_pm_deg = $&boost_pm_deg
echo boost_dc_gain_db = $&boost_dc_gain_db
echo boost_ugf_mhz = $&boost_ugf_mhz

.endc
.end
