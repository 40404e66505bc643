* cmloop.sp  --  common-mode loop gain with the integrator as load
* ============================================================================
* cmloop.sp  --  common-mode loop gain with the integrator as load
* ============================================================================
* The loop is broken at the cmfb output. A 1 MH choke keeps it closed at DC
* and a 1 F capacitor injects the test signal. A second gm_fc, biased like the
* first, hangs on the cmfb side so that node keeps the load-gate capacitance.

* ---- Supplies and bias ------------------------------------------------------
vdd     VDD    0      {vdd}
vcm     VCM    0      0.9
ibgm    IBGM   0      10u
ibcm    IBCM   0      10u
ibgmr   IBGMR  0      10u

* ---- Clocks held --------------------------------------------------------------
vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

* ---- Sense nodes ----------------------------------------------------------------
vtl     TL     0      0.3
vtr     TR     0      0.3

* ---- Core, opened at CMC ---------------------------------------------------------
xchopper    VDD 0 TL   TR   INP  INN  SNS              chopper
xgm         VDD 0 INP  INN  OUTP OUTN cmcin IBGM       gm_fc
xcommutator VDD 0 OUTP OUTN IP   IN   REF              commutator
xcmfb       VDD 0 IP   IN   VCM  cmcout IBCM           cmfb
xcint       IP IN 0 cint

* loop break
lbreak  cmcout cmcin  1e6
cinj    inj    cmcin  1
vinj    inj    0      dc 0 ac 1

* replica of the gm_fc load gates on the cmfb side
xgmr        VDD 0 TL   TR   OUTPR OUTNR cmcout IBGMR   gm_fc
voutpr  OUTPR  0      0.9
voutnr  OUTNR  0      0.9

* estimated wire loads
cwinp   INP    0      20f
cwinn   INN    0      20f
cwoutp  OUTP   0      20f
cwoutn  OUTN   0      20f
cwip    IP     0      30f
cwin    IN     0      30f
cwcmc   cmcout 0      20f

.control
op
echo ip_v = $&v(IP)
echo in_v = $&v(IN)
echo cmc_v = $&v(cmcout)

ac dec 20 1 1g
let loop  = -v(cmcout) / v(cmcin)
let ldb   = db(loop)
let lph   = cph(loop) * 180 / pi
meas ac gain_low   find ldb at=1
meas ac crossing   when ldb=0 fall=1
meas ac phase_unit find lph at=crossing
let dc_gain_db = gain_low
let ugf_mhz    = crossing / 1e6
let pm_deg     = 180 + phase_unit
echo dc_gain_db = $&dc_gain_db
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc
.end
