Thorel input-referred noise of chopper and transconductor
* ============================================================================
* noise.sp  --  input-referred noise of chopper and transconductor
* ============================================================================
* .noise estimate in one chopper phase (SNS and REF held high).

* ---- Supplies and bias ------------------------------------------------------
vdd     VDD    0      {vdd}
ibias   0      IBIAS  10u
xbias   VDD 0 IBIAS VCM VPS VPC IBGM IBCM bias

* ---- Clocks held --------------------------------------------------------------
vsns    sns0   0      {vdd}
rsns    sns0   SNS    1k
vref    ref0   0      {vdd}
rref    ref0   REF    1k

* ---- Sense nodes ----------------------------------------------------------------
vtl     TL     0      dc 0.3 ac 1
vtr     TR     0      dc 0.3

* ---- Device under test ----------------------------------------------------------
xcore   VDD 0 TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP core
xcint   IP IN 0 cint
xcmp    VDD 0 IP IN CMPCLK BS comparator
vclk    CMPCLK 0      0
cbs     BS     0      5f

* estimated wire loads
cwtl    TL     0      20f
cwtr    TR     0      20f
cwip    IP     0      30f
cwin    IN     0      30f

* ---- Capacitance of the integrator alone ----------------------------------------
xcref   CP     CN     0      cint
iref    CN     CP     dc 0 ac 1
rcp     CP     0      1e12
rcn     CN     0      1e12

.control
option noopiter
op
echo ip_v = $&v(IP)
echo in_v = $&v(IN)
let idd_ua = -i(vdd)*1e6
echo idd_ua = $&idd_ua

* effective Gm and output resistance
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

* noise, power average over 5 to 15 kHz
noise v(IP,IN) vtl lin 101 5k 15k 1
setplot noise1

* input-referred density
let gain2     = (onoise_spectrum / inoise_spectrum)^2
let vn_avg_nv = sqrt(mean(inoise_spectrum^2)) * 1e9
echo vn_avg_nv = $&vn_avg_nv
wrdata noise_spectrum.txt inoise_spectrum

.endc
.end
