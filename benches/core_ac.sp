Thorel core effective Gm and output resistance
* ============================================================================
* core_ac.sp  --  effective Gm and output resistance of the core
* ============================================================================
* Chopper in phase A and REF straight, the integrating capacitors as load.
* cint, the comparator and the bias block are included here because the
* drawn core is the only cell of its configuration; the bias block feeds it
* and the integrator and comparator load it, as in the readout.

.include blocks/cint.spice
.include blocks/bias.spice
.include blocks/comparator.spice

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
vtl     TL     0      dc 0.3 ac 1
vtr     TR     0      dc 0.3

* ---- Device under test ------------------------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
vclk    CMPCLK 0      0
cbs     BS     0      5f

* ---- Capacitance of the integrator alone ------------------------------------
xcref   CP     CN     0      cint
iref    CN     CP     dc 0 ac 1
rcp     CP     0      1e12
rcn     CN     0      1e12

.control
op
echo ip_v = $&v(IP)
echo in_v = $&v(IN)
let idd_ua = -i(vdd) * 1e6
echo idd_ua = $&idd_ua

* Gm at 10 kHz, Rout from the low-frequency gain
ac dec 10 0.01 100k
let hmag  = mag(v(IP) - v(IN))
let zmag  = mag(v(CP) - v(CN))
meas ac gain_low  find hmag at=0.01
meas ac gain_10k  find hmag at=10e3
meas ac zcap_10k  find zmag at=10e3
let gm_us     = gain_10k / zcap_10k * 1e6
let rout_mohm = gain_low / (gain_10k / zcap_10k) / 2 / 1e6
echo gm_us = $&gm_us
echo rout_mohm = $&rout_mohm
.endc
.end
