Thorel common-mode loop gain
* ============================================================================
* cmloop.sp  --  common-mode loop gain, integrator as load
* ============================================================================
* The loop is opened at the core's CMFB and CMC ports, which readout joins.
* Tian's double injection (a voltage source in series and a current source
* into CMC, one AC run each) gives the loaded loop gain with no choke, so the
* extracted core is judged exactly as drawn.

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

* ---- Core, opened at CMC ----------------------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMFB CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
vclk    CMPCLK 0      0
cbs     BS     0      5f

* double injection
vinj    CMC    CMFB   dc 0 ac 1
iinj    0      CMC    dc 0 ac 0

* readout wires between core, integrator and comparator
cwip    IP     0      30f
cwin    IN     0      30f

* DC servo in place of the modulator's loop: holds IP - IN at zero against
* the core's offset, so that no output rails under mismatch, and loads the
* common mode not at all
lservo  IP     IN     1e6

.control
op
echo ip_v = $&v(IP)
echo in_v = $&v(IN)
echo cmc_v = $&v(CMC)
echo vcm_v = $&v(VCM)

* voltage injection
ac dec 20 1 1g
let tv = -v(CMFB) / v(CMC)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let ti = i(vinj) / (1 - i(vinj))

* loop gain (Tv Ti - 1) / (Tv + Ti + 2)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let ldb  = db(loop)
let lph  = cph(loop) * 180 / pi
meas ac gain_low   find ldb at=1
meas ac crossing   when ldb=0 fall=1
meas ac phase_unit find lph at=crossing
let dc_gain_db = gain_low
let ugf_mhz    = crossing / 1e6
let pm_deg     = 180 + phase_unit
echo dc_gain_db = $&dc_gain_db
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
wrdata loop_gain.txt ldb lph
.endc
.end
